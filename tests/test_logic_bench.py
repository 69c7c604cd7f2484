# ============================================================================
# test_logic_bench.py
# Runner of the calibration logic bench and reset test
# ============================================================================
import importlib.util
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sa_cal.sv"
FAULT = ROOT / "tests" / "faults" / "half_unit_on_trim_side.patch"

spec = importlib.util.spec_from_file_location("run_bench", ROOT / "logic" / "run_bench.py")
run_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_bench)

PARAMETERS = {"offset_sigma_mv": 7.0, "noise_mv": 0.5, "lsb_mv": 2.3}


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def test_figure_read():
    text = "FAIL lane 3\nfailures = 3\nunknown_outputs =  0 \n"
    assert run_bench.read_figures(text, ["failures", "unknown_outputs"]) == {"failures": 3, "unknown_outputs": 0}


@pytest.mark.parametrize("text", [
    "",
    "failure = 3\n",
    "failures = 3x\n",
    "failures = nan\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures =\n",
    "failures = 0\nfailures = 0\n",
], ids=["empty", "misspelt", "suffix", "nan", "negative", "fraction", "blank", "twice"])
def test_bad_figure_fails(text):
    with pytest.raises(run_bench.BenchError):
        run_bench.read_figures(text, ["failures"])


def test_real_figure():
    assert run_bench.read_real("stimulus_sum = -12.5\n", "stimulus_sum") == -12.5
    for text in ["stimulus_sum = inf\n", "stimulus_sum = x\n", ""]:
        with pytest.raises(run_bench.BenchError):
            run_bench.read_real(text, "stimulus_sum")


# ----------------------------------------------------------------------------
# Cases and stimulus
# ----------------------------------------------------------------------------
def test_directed_codes():
    lsb = PARAMETERS["lsb_mv"]
    cases = [case for case in run_bench.make_cases(PARAMETERS) if case.exact]
    offsets = np.concatenate([case.offsets_mv for case in cases])
    codes = dict(zip(np.round(offsets / lsb, 6), run_bench.amplifier.ideal_code(offsets, lsb)))
    for k in range(15):
        for sign in (1, -1):
            assert codes[round(sign * (k + 0.3), 6)] == sign * k
            assert codes[round(sign * (k + 0.7), 6)] == sign * (k + 1)
    for value in (15.3, 15.7, 17.0, 40.0):
        assert codes[value] == 15 and codes[-value] == -15
    assert all(not case.noise_mv.any() for case in cases)


def test_case_count():
    cases = run_bench.make_cases(PARAMETERS)
    assert len(cases) == 30
    assert sum(not case.exact and case.label.startswith("population") for case in cases) == 20
    assert all(case.offsets_mv.shape == (16,) for case in cases)
    assert all(case.noise_mv.shape == (run_bench.NOISE_ROWS, 16) for case in cases)


def test_stimulus_written(tmp_path):
    noise = np.zeros((run_bench.NOISE_ROWS, 16))
    noise[0, 1] = 0.25
    offsets = np.arange(16) * 2.3 - 18.4 + 0.69
    cases = [run_bench.Case("one", True, offsets, noise)]
    path = tmp_path / "stimulus.txt"
    run_bench.write_stimulus(path, cases, PARAMETERS)

    lines = path.read_text().splitlines()
    assert lines[0] == f"lsb_mv 2.3 allowance_mv 1.5 cases 1 rows {run_bench.NOISE_ROWS}"
    assert lines[1] == "case one 1"
    assert lines[2] == "-17.71 -8"
    assert lines[17] == "16.79 7"
    assert lines[18].split()[:2] == ["0", "0.25"]
    assert len(lines) == 2 + 16 + run_bench.NOISE_ROWS
    assert run_bench.stimulus_sum(path) == pytest.approx(offsets.sum() + sum(range(-8, 8)) + 0.25)


# ----------------------------------------------------------------------------
# Icarus runs
# ----------------------------------------------------------------------------
def figures_of(capsys, argv):
    code = run_bench.main(argv)
    output = capsys.readouterr().out
    return code, (run_bench.read_figures(output, ["failures", "unknown_outputs"]) if code == 0 else None)


def test_clean_run(tmp_path, capsys):
    code, figures = figures_of(capsys, ["--folder", str(tmp_path)])
    assert code == 0
    assert figures == {"failures": 0, "unknown_outputs": 0}


def test_fault_caught(tmp_path, capsys):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, check=True, capture_output=True)
    code, figures = figures_of(capsys, ["--rtl", str(tmp_path / "rtl" / "sa_cal.sv"), "--folder", str(tmp_path)])
    assert code == 0
    assert figures["failures"] > 0


def test_unknown_reset_counted(tmp_path, capsys):
    text = RTL.read_text()
    old = "magnitude[lane] <= 4'b0000;"
    assert text.count(old) == 1
    rtl = tmp_path / "sa_cal.sv"
    rtl.write_text(text.replace(old, "magnitude[lane] <= 4'bxxxx;"))
    code, figures = figures_of(capsys, ["--rtl", str(rtl), "--folder", str(tmp_path)])
    assert code == 0
    assert figures["unknown_outputs"] > 0


def test_compile_error_fails(tmp_path, capsys):
    rtl = tmp_path / "sa_cal.sv"
    rtl.write_text(RTL.read_text().replace("endmodule", "", 1))
    assert run_bench.main(["--rtl", str(rtl), "--folder", str(tmp_path)]) == 1
    assert "failures" not in capsys.readouterr().out


def test_truncated_stimulus_fails(tmp_path):
    path = tmp_path / "stimulus.txt"
    run_bench.write_stimulus(path, run_bench.make_cases(PARAMETERS)[:2], PARAMETERS)
    path.write_text(path.read_text()[:-200])
    with pytest.raises(run_bench.BenchError):
        run_bench.simulate("sa_cal_bench", [RTL, run_bench.BENCH], tmp_path, [f"+stimulus={path}"])


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(run_bench.BenchError, match="not on PATH"):
        run_bench.simulate("sa_cal_unknown", [RTL, run_bench.RESET_TEST], tmp_path)
