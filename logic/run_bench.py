#!/usr/bin/env python3
# ============================================================================
# run_bench.py
# Logic bench and reset test of the calibration logic
# ============================================================================
import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import amplifier  # noqa: E402

RTL = ROOT / "rtl" / "sa_cal.sv"
BENCH = ROOT / "logic" / "sa_cal_bench.sv"
RESET_TEST = ROOT / "logic" / "sa_cal_unknown.sv"
FOLDER = ROOT / "build" / "logic"

LANES = 16
FULL_SCALE = amplifier.MAGNITUDE_CODES - 1
NOISE_ROWS = 48         # decisions a run draws, with a margin
TIMEOUT = 120

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
POPULATIONS = 20
OFFSET_SEEDS = range(1, POPULATIONS + 1)
NOISE_SEED = 1000

# A wrong majority at a rounding threshold d away leaves a residual of at
# most 0.5 LSB plus d. Two of three decisions must err, so beyond 3 sigma of
# noise that happens about once in 2e5 steps, and the bench takes about 2000.
ALLOWANCE_SIGMAS = 3.0

# Offsets in LSB of the design review: k + 0.3 and k + 0.7 of both signs, past
# full scale, and near zero and near the rounding thresholds.
FRACTIONS = [sign * (k + part) for k in range(FULL_SCALE) for part in (0.3, 0.7) for sign in (1, -1)]
SATURATED = [sign * value for value in (15.3, 15.7, 17.0, 20.0, 40.0) for sign in (1, -1)]
NEAR = [0.0, 0.1, -0.1, 0.45, -0.45, 7.55, -7.55, 14.45, -14.45, 30.0]
DIRECTED_LSB = FRACTIONS + SATURATED + NEAR


class BenchError(Exception):
    pass


@dataclass
class Case:
    label: str
    exact: bool
    offsets_mv: np.ndarray
    noise_mv: np.ndarray     # NOISE_ROWS x LANES


def make_cases(parameters):
    lsb = parameters["lsb_mv"]
    sigma = parameters["offset_sigma_mv"]
    noise = parameters["noise_mv"]
    rng = np.random.default_rng(NOISE_SEED)
    cases = []

    # seeded populations with decision noise
    for seed in OFFSET_SEEDS:
        offsets = amplifier.draw_offsets(seed, LANES, sigma)
        cases.append(Case(f"population_{seed}", False, offsets, rng.normal(0.0, noise, (NOISE_ROWS, LANES))))

    # directed offsets, without noise and with it
    offsets = np.array(DIRECTED_LSB) * lsb
    groups = [offsets[start:start + LANES] for start in range(0, len(offsets), LANES)]
    for number, group in enumerate(groups):
        if len(group) < LANES:
            raise BenchError(f"directed group {number} holds {len(group)} offsets, not {LANES}")
        cases.append(Case(f"directed_{number}", True, group, np.zeros((NOISE_ROWS, LANES))))
    for number, group in enumerate(groups):
        cases.append(Case(f"directed_noisy_{number}", False, group, rng.normal(0.0, noise, (NOISE_ROWS, LANES))))
    return cases


# ----------------------------------------------------------------------------
# Stimulus file
# ----------------------------------------------------------------------------
def write_stimulus(path, cases, parameters):
    """Header, then for each case its lanes' offsets and codes and the noise rows."""
    lsb = parameters["lsb_mv"]
    allowance = ALLOWANCE_SIGMAS * parameters["noise_mv"]
    lines = [f"lsb_mv {lsb:.9g} allowance_mv {allowance:.9g} cases {len(cases)} rows {NOISE_ROWS}"]
    for case in cases:
        codes = amplifier.ideal_code(case.offsets_mv, lsb)
        lines.append(f"case {case.label} {int(case.exact)}")
        lines += [f"{offset:.9g} {code}" for offset, code in zip(case.offsets_mv, codes)]
        lines += [" ".join(f"{value:.6g}" for value in row) for row in case.noise_mv]
    Path(path).write_text("\n".join(lines) + "\n")


def stimulus_sum(path):
    """Sum of every offset, code and noise value in a stimulus file."""
    total = 0.0
    for line in Path(path).read_text().splitlines():
        if not line.startswith(("lsb_mv", "case")):
            total += sum(float(value) for value in line.split())
    return total


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------
def simulate(name, sources, folder, plusargs=()):
    """Compile and run one bench in Icarus and return its output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    binary = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    binary.unlink(missing_ok=True)

    command = ["iverilog", "-g2012", "-o", str(binary)] + [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    if result.returncode != 0 or not binary.is_file():
        log.write_text(result.stdout + result.stderr)
        raise BenchError(f"{name} does not compile:\n{(result.stdout + result.stderr)[-2000:]}")

    try:
        result = subprocess.run(["vvp", "-n", str(binary)] + list(plusargs),
                                capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} timed out after {TIMEOUT} s")
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{name} exited with {result.returncode}:\n{output[-2000:]}")
    return output


def read_figures(text, names):
    """Whole-number figures printed as 'name = number', each exactly once."""
    figures = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(.*?)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{name} printed {len(found)} times")
        if not re.fullmatch(r"\d+", found[0]):
            raise BenchError(f"{name} = {found[0]} is not a count")
        figures[name] = int(found[0])
    return figures


def read_real(text, name):
    """One figure printed as 'name = number' that may have a fraction."""
    found = re.findall(rf"^{name}\s*=\s*(.*?)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{name} printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"{name} = {found[0]} is not a number")
    if not np.isfinite(value):
        raise BenchError(f"{name} = {found[0]}")
    return value


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def run(rtl, folder):
    folder.mkdir(parents=True, exist_ok=True)
    parameters = amplifier.load_parameters()
    cases = make_cases(parameters)
    stimulus = folder / "stimulus.txt"
    write_stimulus(stimulus, cases, parameters)

    output = simulate("sa_cal_bench", [rtl, BENCH], folder, [f"+stimulus={stimulus}"])
    bench = read_figures(output, ["cases", "lanes_checked", "failures"])
    read_sum = read_real(output, "stimulus_sum")
    if abs(read_sum - stimulus_sum(stimulus)) > 1e-3:
        raise BenchError(f"bench read a stimulus sum of {read_sum}, the file holds {stimulus_sum(stimulus)}")
    if bench["cases"] != len(cases) or bench["lanes_checked"] != LANES * len(cases):
        raise BenchError(f"bench ran {bench['cases']} cases and {bench['lanes_checked']} lanes "
                         f"of {len(cases)} and {LANES * len(cases)}")

    output = simulate("sa_cal_unknown", [rtl, RESET_TEST], folder)
    reset = read_figures(output, ["samples", "unknown_outputs"])
    if reset["samples"] == 0:
        raise BenchError("reset test took no samples")

    return {"lanes": bench["lanes_checked"], "failures": bench["failures"],
            "reset_samples": reset["samples"], "unknown_outputs": reset["unknown_outputs"]}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--folder", type=Path,
                        default=Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else FOLDER)
    arguments = parser.parse_args(argv)

    try:
        figures = run(arguments.rtl.resolve(), arguments.folder.resolve())
    except (BenchError, OSError, KeyError, ValueError, subprocess.SubprocessError) as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
