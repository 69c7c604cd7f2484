# ============================================================================
# test_make_input_timing.py
# Tests of the input setup and hold bench script
# ============================================================================
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import make_input_timing as timing  # noqa: E402


def level_at(changes, start, time_ns):
    level = start
    for time, new in changes:
        if time <= time_ns:
            level = new
    return level


def test_offsets_cover_both_ends():
    offsets = timing.offsets()
    assert offsets[0] == timing.OFFSET_FIRST and offsets[-1] == timing.OFFSET_LAST
    assert all(later > earlier for earlier, later in zip(offsets, offsets[1:]))


def test_each_test_changes_its_input_once_at_its_offset():
    tests = timing.plan()
    start, changes = timing.levels(tests)
    for index, test in enumerate(tests):
        cycle = timing.FIRST_TEST + index
        edge = timing.edge(cycle)
        change = edge + test["offset"] - timing.EDGE / 2
        pin = test["input"]
        assert level_at(changes[pin], start[pin], change - 0.001) == 1 - test["new"]
        assert level_at(changes[pin], start[pin], change + timing.EDGE) == test["new"]
        near = [time for time, _ in changes[pin] if edge - 1.0 < time < edge + 1.0]
        assert near == [pytest.approx(change)]
        # the other pins are steady through the cycle
        for other in changes:
            if other != pin:
                assert not [time for time, _ in changes[other] if edge - 2.0 < time < edge + timing.HIGH]


def test_we_writes_flip_the_cell():
    # writes of successive offsets carry opposite data, so a missed write shows
    data = [test["data"] for test in timing.plan() if test["input"] == "we" and test["new"] == 1]
    assert all(first != second for first, second in zip(data, data[1:]))


def test_plan_covers_every_input_both_ways():
    tests = timing.plan()
    for pin in ("addr0", "we", "din0"):
        for new in (0, 1):
            assert [t["offset"] for t in tests if t["input"] == pin and t["new"] == new] == timing.offsets()


def run_boundaries(tmp_path, deltas_ps, new_ok, old_ok, name="pin_rise"):
    """The setup and hold that the deck's measures give for made-up cycle results."""
    cycles = list(range(10, 10 + len(deltas_ps)))
    # ngspice runs no deck whose measures are all constants, so each result
    # is scaled by a measured 1 V
    lines = ["Boundaries on made-up results", ".param vdd=1.2", "V1 a 0 1", "R1 a 0 1k", ".tran 1n 10n",
             ".meas tran one AVG v(a) from=1n to=5n"]
    for cycle, delta, new, old in zip(cycles, deltas_ps, new_ok, old_ok):
        lines += [f".meas tran delta{cycle} param='{delta * 1e-12:g}*one'",
                  f".meas tran new_ok{cycle} param='{new}*one'", f".meas tran old_ok{cycle} param='{old}*one'"]
    lines += timing.boundaries(name, cycles) + [".end", ""]
    (tmp_path / "boundaries.sp").write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", "boundaries.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.MULTILINE))
    return float(found[f"{name}_setup"]) * 1e12, float(found[f"{name}_hold"]) * 1e12


def test_boundaries_of_a_clean_sweep(tmp_path):
    deltas = [-40, -20, 0, 20, 40, 60, 80]
    setup, hold = run_boundaries(tmp_path, deltas, [1, 1, 1, 1, 0, 0, 0], [0, 0, 0, 0, 0, 1, 1])
    assert setup == pytest.approx(-20) and hold == pytest.approx(60)


def test_boundaries_stop_at_the_first_stray_failure(tmp_path):
    deltas = [-40, -20, 0, 20, 40, 60, 80]
    setup, hold = run_boundaries(tmp_path, deltas, [1, 0, 1, 1, 0, 0, 0], [0, 0, 0, 1, 0, 1, 1])
    assert setup == pytest.approx(40) and hold == pytest.approx(60)


def test_boundaries_without_a_right_end_are_absurd(tmp_path):
    deltas = [-40, -20, 0]
    setup, hold = run_boundaries(tmp_path, deltas, [0, 1, 1], [1, 1, 0])
    assert setup < -1e9 and hold > 1e9


def test_deck_takes_the_worse_direction():
    text = timing.deck()
    for pin in ("addr0", "we", "din0"):
        assert f".meas tran {pin}_setup_ps param='1e12*max({pin}_rise_setup,{pin}_fall_setup)'" in text
        assert f".meas tran {pin}_hold_ps param='1e12*max({pin}_rise_hold,{pin}_fall_hold)'" in text
    ends = re.search(r"sweep_ends_right param='0(.*?)'", text, re.DOTALL).group(1)
    assert ends.count("+new_ok") == 6 and ends.count("+old_ok") == 6


def test_buffer_checks_expect_the_launched_level():
    netlist, checks, _ = timing.buffer_tests(timing.FIRST_TEST)
    launches = re.search(r"pwl\((.*)\)", " ".join(netlist).replace("\n+", " ")).group(1).split()
    assert launches[:2] == ["0", "0"] and launches[3] == "0" and launches[5] == "{vdd}"
    first = [line for line in checks if line.startswith(f".meas tran qb1_1_{timing.FIRST_TEST} ")]
    at = float(re.search(r"AT=([\d.]+)n", first[0]).group(1))
    assert at == pytest.approx(timing.edge(timing.FIRST_TEST + 1) + 2.0)
    total = next(line for line in checks if "buf1_errors" in line)
    assert f"(qb1_1_{timing.FIRST_TEST}>0.9*vdd)" in total and f"(qb1_1_{timing.FIRST_TEST + 1}<0.1*vdd)" in total


def test_committed_deck_is_current():
    committed = Path(__file__).resolve().parent.parent / "benches" / "input_timing.sp"
    assert committed.read_text() == timing.deck()
