# ============================================================================
# test_flow.py
# Tests of the flow script's report parsing
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))

import run_flow as rf  # noqa: E402

ROUTE_LOG = """\
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 38 violations.
[INFO DRT-0199]   Number of violations = 38.
[INFO DRT-0195] Start 2nd optimization iteration.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO GRT-0012] Found 0 antenna violations.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
"""

DRC_REPORT = """\
violation type: Short
\tsrcs: net:_123_ net:_456_
\tbbox = ( 10.2, 3.4 ) - ( 10.5, 3.6 ) on Layer Metal2
violation type: Metal2 EOL spacing
\tsrcs: net:clk
\tbbox = ( 1.0, 2.0 ) - ( 1.2, 2.2 ) on Layer Metal2
"""

TIMING = """\
[INFO ODB-0227] LEF file: sg13g2_tech.lef, created 19 layers, 70 vias
timing setup 1.8341
timing hold 0.1152
timing core_area 23442.048
"""


# ----------------------------------------------------------------------------
# Routing reports
# ----------------------------------------------------------------------------
def test_drc_report_counts_each_violation():
    assert rf.drc_report_count(DRC_REPORT) == 2


def test_clean_drc_report_is_empty():
    assert rf.drc_report_count("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(rf.FlowError):
        rf.drc_report_count("Segmentation fault\n")
    with pytest.raises(rf.FlowError):
        rf.drc_report_count("\tsrcs: net:a\n")


def test_route_log_takes_the_last_count():
    assert rf.route_log_count(ROUTE_LOG) == 0


def test_route_log_without_count_fails():
    with pytest.raises(rf.FlowError):
        rf.route_log_count("[INFO DRT-0195] Start 1st optimization iteration.\n")


def test_antenna_check_takes_the_last_count():
    assert rf.antenna_count(ROUTE_LOG) == 1


def test_missing_antenna_check_fails():
    with pytest.raises(rf.FlowError):
        rf.antenna_count("[INFO DRT-0199]   Number of violations = 0.\n")


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------
def test_corner_figures_known_answer():
    figures = rf.corner_figures(TIMING)
    assert figures == {"setup": 1.8341, "hold": 0.1152, "core_area": 23442.048}


@pytest.mark.parametrize("text", [
    TIMING.replace("timing hold 0.1152\n", ""),
    TIMING.replace("0.1152", "INF"),
    TIMING.replace("0.1152", "1e+30"),
    TIMING.replace("0.1152", "-"),
    "",
])
def test_unreadable_timing_fails(text):
    with pytest.raises(rf.FlowError):
        rf.corner_figures(text)


# ----------------------------------------------------------------------------
# Figures from a run folder
# ----------------------------------------------------------------------------
def fake_run(folder, monkeypatch, report=DRC_REPORT, log=ROUTE_LOG):
    monkeypatch.setattr(rf, "WORK", folder)
    paths = rf.orfs_paths("test")
    for path in paths.values():
        path.mkdir(parents=True)
    if log is not None:
        (paths["logs"] / "5_2_route.log").write_text(log)
    if report is not None:
        (paths["reports"] / "5_route_drc.rpt").write_text(report)
    monkeypatch.setattr(rf, "corner_timing", lambda corner, results: rf.corner_figures(
        TIMING.replace("1.8341", "2.5") if corner == "fast" else TIMING))


def test_figures_take_the_worse_corner_and_add_antennas(tmp_path, monkeypatch):
    fake_run(tmp_path, monkeypatch, log=ROUTE_LOG.replace("violations = 0.", "violations = 2."))
    figures = rf.figures("test")
    assert figures == {"setup_slack_ns": 1.8341, "hold_slack_ns": 0.1152,
                       "violations": 3, "area_um2": 23442.048}


def test_missing_drc_report_fails(tmp_path, monkeypatch):
    fake_run(tmp_path, monkeypatch, report=None)
    with pytest.raises(rf.FlowError):
        rf.figures("test")


def test_missing_route_log_fails(tmp_path, monkeypatch):
    fake_run(tmp_path, monkeypatch, log=None)
    with pytest.raises(rf.FlowError):
        rf.figures("test")


def test_report_and_log_that_disagree_fail(tmp_path, monkeypatch):
    fake_run(tmp_path, monkeypatch)
    with pytest.raises(rf.FlowError):
        rf.figures("test")
    fake_run(tmp_path / "second", monkeypatch, report="", log=ROUTE_LOG.replace("violations = 0.", "violations = 5."))
    with pytest.raises(rf.FlowError):
        rf.figures("test")
