# ============================================================================
# test_sa_cal.py
# Calibration logic in ngspice d_cosim and Icarus
# ============================================================================
"""The cosimulation needs build/sa_cal/sa_cal_cosim.so from `make cosim`."""

import importlib.util
import math
import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "sa_cal" / "sa_cal_cosim.so"
DECK = ROOT / "tests" / "cases" / "sa_cal_cosim.sp"
SUBCIRCUIT = ROOT / "benches" / "sa_cal_io.spice"
RESET_BENCH = ROOT / "tests" / "cases" / "sa_cal_reset_tb.sv"
RTL = ROOT / "rtl" / "sa_cal.sv"

DONE_EDGE = 23      # reset release to cal_done, in clock edges
CLOCK_EDGES = 30    # clk_last is this rising edge
LANES = 16

# Offset in LSB and the code it must end at, positive for trim_p
EXPECTED = {
    0:  (0.0, 0),
    1:  (0.3, 0),
    2:  (-0.7, -1),
    3:  (2.3, 2),
    4:  (-2.7, -3),
    5:  (5.7, 6),
    6:  (-6.3, -6),
    7:  (7.7, 8),
    8:  (-7.3, -7),
    9:  (10.3, 10),
    10: (-12.7, -13),
    11: (14.3, 14),
    12: (-14.7, -15),
    13: (17.0, 15),
    14: (-0.3, 0),
    15: (3.7, 4),
}

TIMES = ["clk_first", "clk_last", "t_release", "t_cal_fall", "t_done"]
LEVELS = ["cal_reset", "cal_end", "done_end"]
PER_LANE = ["overlap", "code_p", "code_n", "late_code_p", "late_code_n",
            "search_half_p", "search_half_n", "end_half_p", "end_half_n"]
NAMES = TIMES + LEVELS + [f"{name}{lane}" for lane in range(LANES) for name in PER_LANE]

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.MULTILINE)


# ----------------------------------------------------------------------------
# Log reading and checks
# ----------------------------------------------------------------------------
def read_figures(log):
    """Every figure that the deck prints, as floats; a missing or bad one fails."""
    figures = {}
    for name, text in FIGURE.findall(log):
        if name not in NAMES:
            continue
        if name in figures:
            raise AssertionError(f"{name} printed twice")
        value = float(text)
        if not math.isfinite(value):
            raise AssertionError(f"{name} = {text}")
        figures[name] = value
    missing = [name for name in NAMES if name not in figures]
    if missing:
        raise AssertionError(f"{len(missing)} figures missing, first {missing[:5]}")
    return figures


def level(value, name, tolerance=0.05):
    """A logic level or a code, read as a whole number."""
    whole = round(value)
    if abs(value - whole) > tolerance:
        raise AssertionError(f"{name} = {value:.4g} is between levels")
    return whole


def edges_between(figures, start, end):
    """Rising clk edges after start and up to end."""
    period = (figures["clk_last"] - figures["clk_first"]) / (CLOCK_EDGES - 1)
    edges = [figures["clk_first"] + k * period for k in range(4 * CLOCK_EDGES)]
    inside = [edge for edge in edges if start < edge <= end]
    return len(inside), end - inside[-1] if inside else math.inf, period


def check_run(figures):
    release = figures["t_release"]

    # cycles
    count, lag, period = edges_between(figures, release, figures["t_done"])
    assert count == DONE_EDGE, f"cal_done {count} edges after reset release"
    assert 0 < lag < period / 4, f"cal_done {lag * 1e9:.2f} ns after its edge"
    assert level(figures["cal_reset"], "cal_reset") == 1, "cal low in reset"

    # cal falls at the falling edge after cal_done, never while clk is high
    count, lag, period = edges_between(figures, release, figures["t_cal_fall"])
    assert count == DONE_EDGE, f"cal falls {count} edges after reset release"
    assert period / 2 < lag < 3 * period / 4, f"cal falls {lag * 1e9:.2f} ns after its rising edge"
    assert level(figures["cal_end"], "cal_end") == 0
    assert level(figures["done_end"], "done_end") == 1

    # codes
    for lane, (offset, code) in EXPECTED.items():
        code_p = level(figures[f"code_p{lane}"], f"code_p{lane}")
        code_n = level(figures[f"code_n{lane}"], f"code_n{lane}")
        assert (code_p, code_n) == (max(code, 0), max(-code, 0)), \
            f"lane {lane} at {offset} LSB ends at p {code_p} n {code_n}, not {code}"
        assert level(figures[f"late_code_p{lane}"], "late_code_p") == code_p, f"lane {lane} moved after cal_done"
        assert level(figures[f"late_code_n{lane}"], "late_code_n") == code_n, f"lane {lane} moved after cal_done"
        assert figures[f"overlap{lane}"] < 0.05, f"lane {lane} has trims on both sides"

        # Ties decide 0, so the lane at zero searches with its sign on n.
        half_p, half_n = (0, 1) if offset > 0 else (1, 0)
        assert level(figures[f"search_half_p{lane}"], "half_p") == half_p, f"lane {lane} half_p in the search"
        assert level(figures[f"search_half_n{lane}"], "half_n") == half_n, f"lane {lane} half_n in the search"
        assert level(figures[f"end_half_p{lane}"], "half_p") == 0, f"lane {lane} half_p not released"
        assert level(figures[f"end_half_n{lane}"], "half_n") == 0, f"lane {lane} half_n not released"


# ----------------------------------------------------------------------------
# ngspice run
# ----------------------------------------------------------------------------
def run_deck(folder, library):
    """Run the deck in folder against library and return the log."""
    spiceinit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as init:
        init.write("\nset num_threads=1\n")

    # The subcircuit names the library under $ROOT, as signoff fills it in.
    text = SUBCIRCUIT.read_text().replace("$ROOT/build/sa_cal/sa_cal_cosim.so", str(library))
    (folder / SUBCIRCUIT.name).write_text(text.replace("$ROOT", str(ROOT)))
    shutil.copy(DECK, folder / DECK.name)

    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise AssertionError(f"ngspice exited with {result.returncode}")
    if "failed to load" in log:
        raise AssertionError("d_cosim could not load the logic")
    return log


def test_search_in_ngspice(tmp_path):
    assert LIBRARY.is_file(), f"{LIBRARY.relative_to(ROOT)} is missing: run make cosim"
    check_run(read_figures(run_deck(tmp_path, LIBRARY)))


def test_missing_library_fails(tmp_path):
    with pytest.raises(AssertionError):
        check_run(read_figures(run_deck(tmp_path, tmp_path / "Absent" / "sa_cal_cosim.so")))


# ----------------------------------------------------------------------------
# Checks against made-up logs
# ----------------------------------------------------------------------------
def good_log():
    """Figures of a correct run: edges every 10 ns from 10 ns, release at 35 ns."""
    lines = {"clk_first": 10e-9, "clk_last": 300e-9, "t_release": 35e-9,
             "t_cal_fall": 265.4e-9, "t_done": 260.4e-9,
             "cal_reset": 1.0, "cal_end": 0.0, "done_end": 1.0}
    for lane, (offset, code) in EXPECTED.items():
        lines.update({f"overlap{lane}": 0.0,
                      f"code_p{lane}": max(code, 0), f"code_n{lane}": max(-code, 0),
                      f"late_code_p{lane}": max(code, 0), f"late_code_n{lane}": max(-code, 0),
                      f"search_half_p{lane}": float(offset <= 0), f"search_half_n{lane}": float(offset > 0),
                      f"end_half_p{lane}": 0.0, f"end_half_n{lane}": 0.0})
    return "\n".join(f"{name:<20}=  {value:e}" for name, value in lines.items()) + "\n"


def test_good_log_passes():
    check_run(read_figures(good_log()))


@pytest.mark.parametrize("change", [
    lambda log: log[: len(log) // 2],
    lambda log: log.replace("code_p3             =  2.000000e+00", "code_p3             =  nan"),
    lambda log: log.replace("code_p3             =  2.000000e+00", "code_p3             =  2.5"),
    lambda log: log + "code_n5 = 0\n",
    lambda log: "",
], ids=["truncated", "nan", "between", "twice", "empty"])
def test_garbled_log_fails(change):
    with pytest.raises((AssertionError, ValueError)):
        check_run(read_figures(change(good_log())))


@pytest.mark.parametrize("name, value", [
    ("t_done", 270.4e-9),           # one cycle late
    ("t_done", 250.4e-9),           # one cycle early
    ("t_cal_fall", 260.4e-9),       # cal falls while clk is high
    ("t_cal_fall", 275.4e-9),       # cal a cycle late
    ("cal_reset", 0.0),             # cal low in reset
    ("code_p3", 3.0),               # k + 0.3 rounded up
    ("code_n4", 2.0),               # k + 0.7 rounded down
    ("search_half_n1", 0.0),        # half unit on the trim side
    ("end_half_p2", 1.0),           # half unit kept
    ("overlap7", 1.0),              # both sides at once
])
def test_wrong_figure_fails(name, value):
    log = re.sub(rf"(?m)^{name}\s*=.*$", f"{name} = {value:e}", good_log())
    with pytest.raises(AssertionError):
        check_run(read_figures(log))


def test_swapped_sign_fails():
    log = good_log()
    log = re.sub(r"(?m)^code_p3\s*=.*$", "code_p3 = 0", log)
    log = re.sub(r"(?m)^code_n3\s*=.*$", "code_n3 = 2", log)
    with pytest.raises(AssertionError):
        check_run(read_figures(log))


# ----------------------------------------------------------------------------
# Subcircuit script
# ----------------------------------------------------------------------------
def test_subcircuit_matches_script():
    spec = importlib.util.spec_from_file_location("sa_cal_io", SUBCIRCUIT.with_suffix(".py"))
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    assert script.netlist() == SUBCIRCUIT.read_text()
    ports = script.INPUTS + script.OUTPUTS
    assert len(ports) == 18 + 162 and len(set(ports)) == len(ports)
    assert ports[-1] == "half_n15" and ports.index("trim_n0_0") == 18 + 2 + 64


# ----------------------------------------------------------------------------
# Icarus reset test
# ----------------------------------------------------------------------------
def test_reset_in_icarus(tmp_path):
    binary = tmp_path / "sa_cal_reset_tb"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(RTL), str(RESET_BENCH)], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    found = re.search(r"^sa_cal_reset_tb: failures = (\d+)$", result.stdout, re.MULTILINE)
    assert found, result.stdout[-2000:]
    assert int(found[1]) == 0, result.stdout[-2000:]
