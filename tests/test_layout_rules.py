# ============================================================================
# test_layout_rules.py
# Tests of the latch-up and wide-metal rule script
# ============================================================================

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

LAYOUT = Path(__file__).resolve().parents[1] / "layout"
sys.path.insert(0, str(LAYOUT))

import rules  # noqa: E402

ACTIV  = (1, 0)
CONT   = (6, 0)
PSD    = (14, 0)
NWELL  = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
def draw(tmp_path, shapes, name="TOP"):
    """Writes boxes given as (layer, x1, y1, x2, y2) in um to a GDS file."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, *corners in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*corners))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def violations(tmp_path, shapes):
    return rules.check(*rules.load(draw(tmp_path, shapes)))


def substrate_tie(x=0.0, y=0.0):
    return [(ACTIV, x, y, x + 1, y + 1),
            (PSD, x - 0.5, y - 0.5, x + 1.5, y + 1.5),
            (CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def nplus(distance):
    """N+ box whose far edge lies distance um from the tie."""
    return [(ACTIV, distance, 0, 1 + distance, 1)]


def run_script(*args):
    command = [sys.executable, str(LAYOUT / "rules.py"), *map(str, args)]
    return subprocess.run(command, capture_output=True, text=True)


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("distance, failing", [(15, 0), (20, 0), (20.1, 1), (25, 1)])
def test_nplus_distance_to_tie(tmp_path, distance, failing):
    found = violations(tmp_path, substrate_tie() + nplus(distance))
    assert len(found["LU.b"]) == failing


def test_tie_in_nwell_does_not_count(tmp_path):
    shapes = substrate_tie() + nplus(15) + [(NWELL, -3, -3, 4, 4)]
    assert len(violations(tmp_path, shapes)["LU.b"]) == 1


def test_tie_without_contact_does_not_count(tmp_path):
    shapes = substrate_tie()[:2] + nplus(15)
    assert len(violations(tmp_path, shapes)["LU.b"]) == 1


def test_far_part_of_long_nplus_strip_is_reported(tmp_path):
    shapes = substrate_tie() + [(ACTIV, 11, 0, 41, 1)]
    (part,) = violations(tmp_path, shapes)["LU.b"]
    assert part.left == pytest.approx(21.0) and part.right == pytest.approx(41.0)


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------
def line_pair(layer, width, gap, run, second_width=None):
    second_width = width if second_width is None else second_width
    return [(layer, 0, 0, run, width),
            (layer, 0, width + gap, run, width + gap + second_width)]


@pytest.mark.parametrize("gap, failing", [(0.22, 1), (0.25, 0)])
def test_wide_metal2_pair(tmp_path, gap, failing):
    found = violations(tmp_path, line_pair(METAL2, 0.5, gap, 2))
    assert len(found["M2.e"]) == failing


def test_thin_metal2_lines_are_not_wide(tmp_path):
    found = violations(tmp_path, line_pair(METAL2, 0.39, 0.21, 2))
    assert not any(found.values())


def test_short_parallel_run_passes(tmp_path):
    found = violations(tmp_path, line_pair(METAL2, 0.5, 0.22, 1.0))
    assert not found["M2.e"]


@pytest.mark.parametrize("gap, failing", [(0.20, 1), (0.23, 0)])
def test_metal1_wide_line_with_thin_neighbour(tmp_path, gap, failing):
    found = violations(tmp_path, line_pair(METAL1, 0.5, gap, 2, 0.16))
    assert len(found["M1.e"]) == failing


def test_very_wide_metal3_pair_needs_0_6(tmp_path):
    found = violations(tmp_path, line_pair(METAL3, 12, 0.5, 12))
    assert len(found["M3.f"]) == 1
    assert not found["M3.e"]


@pytest.mark.parametrize("gap, run, failing", [(4.0, 60, 1), (5.0, 60, 0), (4.0, 40, 0)])
def test_wide_topmetal2_pair_needs_5(tmp_path, gap, run, failing):
    found = violations(tmp_path, line_pair(TOPMETAL2, 6, gap, run))
    assert len(found["TM2.bR"]) == failing


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def test_clean_cell_exits_0(tmp_path):
    result = run_script(draw(tmp_path, substrate_tie() + nplus(15)))
    assert result.returncode == 0
    assert "LU.b      0" in result.stdout


def test_violation_exits_1(tmp_path):
    result = run_script(draw(tmp_path, line_pair(METAL2, 0.5, 0.22, 2)))
    assert result.returncode == 1
    assert "M2.e      1  (0.000,0.500;2.000,0.720)" in result.stdout


def test_missing_file_exits_2(tmp_path):
    assert run_script(tmp_path / "absent.gds").returncode == 2


def test_empty_cell_exits_2(tmp_path):
    assert run_script(draw(tmp_path, [])).returncode == 2


def test_unknown_cell_exits_2(tmp_path):
    path = draw(tmp_path, substrate_tie())
    assert run_script(path, "--cell", "OTHER").returncode == 2
