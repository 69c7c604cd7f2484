# ============================================================================
# test_macro_benches.py
# Tests of the whole-macro bench script
# ============================================================================
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import make_macro_benches as benches  # noqa: E402


def level_at(pwl_text, time_ns):
    """The level (0 or 1) of a generated PWL source at a time, by its points."""
    numbers = re.findall(r"([\d.]+)n? (\{vdd\}|0)", pwl_text)
    points = [(float(time), value != "0") for time, value in numbers]
    level = points[0][1]
    for time, value in points:
        if time <= time_ns:
            level = value
    return int(level)


def test_checkerboard_words():
    accesses = benches.checkerboard_accesses()
    assert len(accesses) == 64
    assert accesses[0] == (True, 0, 0x55) and accesses[1] == (True, 1, 0xAA)
    assert accesses[16] == (False, 0, 0x55)
    assert accesses[32] == (True, 0, 0xAA) and accesses[49] == (False, 1, 0x55)


def test_inputs_set_up_and_held_at_their_edge():
    accesses = [(True, 5, 0x81), (False, 10, 0x00)]
    pins = benches.schedule(accesses)
    first = benches.first_access()
    for cycle, (write, address, data) in enumerate(accesses, start=first):
        # set up before the rising edge and held for a while after it
        for time in (benches.edge(cycle) - 0.5, benches.edge(cycle) + 1.0):
            assert level_at(benches.pwl(pins["we"]), time) == int(write)
            for bit in range(4):
                assert level_at(benches.pwl(pins[f"addr{bit}"]), time) == (address >> bit) & 1
        if write:
            for bit in range(8):
                assert level_at(benches.pwl(pins[f"din{bit}"]), benches.edge(cycle)) == (data >> bit) & 1


def test_read_checks_expect_written_data():
    accesses = [(True, 3, 0xA5), (False, 3, 0xA5)]
    checks = benches.read_checks(accesses)
    assert [expected for _, _, expected in checks] == [1, 0, 1, 0, 0, 1, 0, 1]
    assert {cycle for cycle, _, _ in checks} == {benches.first_access() + 1}


def test_errors_count_planned_less_confirmed():
    text = benches.macro()
    assert "let errors = 256 - confirmed" in text
    assert len(re.findall(r"(?m)^let confirmed = confirmed \+", text)) == 256


def worst_of(values):
    """Runs the generated ngspice lines that pick the worst access, in Python."""
    lines = [line for line in benches.access().split("\n") if line.startswith("let worst")]
    scope = {f"acc_{bit}_{number}": 0.0 for bit in range(8) for number in range(3)}
    scope.update(values)
    for line in lines:
        expression = line.split("=", 1)[1].replace(" gt ", " > ").replace(" le ", " <= ")
        scope["worst"] = eval(expression, {}, scope)
    return scope["worst"]


def test_worst_access_in_both_orders():
    assert worst_of({"acc_0_0": 2.0e-9, "acc_7_2": 3.0e-9}) == 3.0e-9
    assert worst_of({"acc_0_0": 3.0e-9, "acc_7_2": 2.0e-9}) == 3.0e-9


def test_calibration_cycles_count_from_first_edge_after_release():
    _, _, release = benches.stimulus([])
    line = next(line for line in benches.calibration_measures(release) if line.startswith("let cal_cycles"))
    first_edge = float(re.search(r"t_cal_done - ([\d.e-]+)", line)[1])
    assert first_edge > release * 1e-9
    assert first_edge - release * 1e-9 < benches.PERIOD * 1e-9


def test_garbled_access_list_fails():
    with pytest.raises((TypeError, ValueError)):
        benches.read_checks([(False, 3)])


def test_false_alarms_count_every_write():
    accesses = benches.checkerboard_accesses()
    lines = benches.quiet_writes(accesses)
    writes = sum(write for write, _, _ in accesses)
    assert f"let false_alarms = {writes} - quiet" in lines
    assert sum(line.startswith("let quiet = quiet +") for line in lines) == writes
    # the hold window of a write is its own high phase
    first = next(line for line in lines if line.startswith("meas tran hold_"))
    start, stop = (float(value) for value in re.findall(r"(?:from|to)=([\d.]+)n", first))
    assert start == benches.edge(benches.first_access()) and stop - start == benches.HIGH


# ----------------------------------------------------------------------------
# Start-up counts on made-up waveforms
# ----------------------------------------------------------------------------
def startup_counts(tmp_path, shapes):
    """Runs the macro bench's start-up counts on sources that stand for its nodes.

    shapes maps a node to a list of (time_ns, volts); every other saved node
    sits at 0 V, and the supply at 1.2 V.
    """
    _, stop, release = benches.stimulus([])
    windows, states, measures = benches.startup_measures(release)
    control = "\n".join(benches.control_start(["supply"] + windows + states) + measures + ["quit", ".endc"])
    saved = re.search(r"^save (.*)$", control, re.MULTILINE).group(1).split()
    lines = ["Start-up counts on made-up waveforms"]
    for number, node in enumerate(saved):
        points = shapes.get(node, [(0, 1.2 if node == "supply" else 0.0)])
        pwl = " ".join(f"{time:g}n {volts:g}" for time, volts in points)
        lines += [f"V{number} {node} 0 pwl({pwl})", f"R{number} {node} 0 1k"]
    lines += [f".tran 0.1n {stop:g}n", control, ".end", ""]
    (tmp_path / "startup_counts.sp").write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", "startup_counts.sp"], cwd=tmp_path, capture_output=True, text=True)
    counts = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return {name: float(counts[name]) for name in ("early_enables", "runt_pulses", "mid_rail_nodes", "stray_enables")}


def test_macro_bench_carries_the_startup_counts():
    text = benches.macro()
    control = text[text.index(".control"):]
    saved = re.search(r"^save (.*)$", control, re.MULTILINE).group(1).split()
    _, _, release = benches.stimulus([])
    windows, states, measures = benches.startup_measures(release)
    assert set(windows + states) <= set(saved) and len(saved) == len(set(saved))
    assert "\n".join(measures) in control and "echo stray_enables = $&stray_enables" in control


def test_calibration_only_bench_stops_after_calibration():
    text = benches.macro(accesses=[])
    stop = float(re.search(r"^\.tran \S+ (\S+)n$", text, re.MULTILINE).group(1))
    assert stop == benches.edge(benches.first_access()) + 0.5
    assert "echo planned_reads = 0" in text and "echo stray_enables = $&stray_enables" in text


def pulse(start, volts, width=1.0):
    return [(0, 0), (start, 0), (start + 0.1, volts), (start + width, volts), (start + width + 0.1, 0)]


def test_startup_counts_each_fault(tmp_path):
    _, _, release = benches.stimulus([])
    first = next(cycle for cycle in range(100) if benches.edge(cycle) > release)
    shapes = {
        "cal": [(0, 1.2)],
        "xrf.wl0": pulse(benches.edge(first + 1) + 0.5, 1.2),      # a full read pulse, not counted
        "xrf.sae": pulse(benches.edge(first + 5) + 0.5, 0.5),      # runt inside calibration
        "xrf.hold": pulse(release - 6.0, 0.3),                     # opens in reset
        "dec3": [(0, 0.6)],                                        # latch left mid-rail
    }
    counts = startup_counts(tmp_path, shapes)
    assert counts == {"early_enables": 1, "runt_pulses": 1, "mid_rail_nodes": 1, "stray_enables": 3}


def test_startup_counts_cal_low_in_reset(tmp_path):
    counts = startup_counts(tmp_path, {"cal": [(0, 0.0)]})
    assert counts["stray_enables"] == 1 and counts["early_enables"] == 0


def test_startup_quiet_run_counts_nothing(tmp_path):
    _, _, release = benches.stimulus([])
    first = next(cycle for cycle in range(100) if benches.edge(cycle) > release)
    shapes = {"cal": [(0, 1.2)], "xrf.wen": pulse(benches.edge(first + 24) + 0.5, 1.2)}
    assert startup_counts(tmp_path, shapes)["stray_enables"] == 0


# ----------------------------------------------------------------------------
# Supply-current and leakage variants
# ----------------------------------------------------------------------------
def toggled_bits(accesses):
    data = [0] + [value for write, _, value in accesses if write]
    return [bin(first ^ second).count("1") for first, second in zip(data, data[1:])]


def test_power_pattern_toggles_49_of_80_data_bits():
    accesses = benches.power_accesses()
    assert sum(toggled_bits(accesses)) == 49 and len(toggled_bits(accesses)) == 10


def test_toggle_pattern_flips_every_data_bit_and_dout():
    accesses = benches.power_accesses(toggle=True)
    assert toggled_bits(accesses)[1:] == [benches.BITS] * 9
    reads = [value for write, _, value in accesses if not write]
    assert all(first ^ second == 0xFF for first, second in zip(reads, reads[1:]))
    assert [word for write, word, _ in accesses if write] == list(range(10))


def test_toggle_deck_differs_in_its_inputs_alone(tmp_path):
    mixed, toggled = benches.power(), benches.power(toggle=True, folder=tmp_path)
    kept = [line for line in mixed.splitlines() if not line.startswith(("VADDR", "VDIN", "* power", "* Supply", ".include"))
            and "bit_" not in line and "confirmed" not in line]
    assert all(line in toggled.splitlines() for line in kept)
    assert "Supply current at 100 MHz, every data bit toggling" in toggled


def test_clock_high_leakage_ties_clk_to_the_supply(tmp_path):
    low, high = benches.leakage(), benches.leakage(clock_high=True, folder=tmp_path)
    assert "RCLK clk 0 200" in low and "RCLK clk supply 200" not in low
    assert "RCLK clk supply 200" in high and "RCLK clk 0 200" not in high
    assert low.count("\n.ic ") == high.count("\n.ic ")


def test_only_the_function_deck_loosens_the_charge_tolerance():
    assert ".option chgtol=1e-13" in benches.macro().splitlines()
    assert ".option chgtol=1e-13" in benches.macro(accesses=[]).splitlines()
    for deck in (benches.access(), benches.power(), benches.leakage()):
        assert "chgtol" not in deck


def test_accesses_start_after_calibration():
    _, _, release = benches.stimulus([])
    first_after_release = next(cycle for cycle in range(10) if benches.edge(cycle) > release)
    assert benches.first_access() > first_after_release + benches.CALIBRATION
