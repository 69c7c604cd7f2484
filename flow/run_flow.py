#!/usr/bin/env python3
# ============================================================================
# run_flow.py
# Stock ORFS flow of sa_cal and its routed figures
# ============================================================================
import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"

PLATFORM = "ihp-sg13g2"
DESIGN = "sa_cal"
CORES = 2
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------------
def drc_report_count(text):
    """Violations listed in a detailed-routing DRC report (empty when clean)."""
    count = 0
    for line in text.splitlines():
        if re.match(r"\s*violation type:", line):
            count += 1
        elif line.strip() and not (count and line[0].isspace()):
            raise FlowError(f"unread line in the DRC report: {line.strip()}")
    return count


def route_log_count(text):
    """Violations left after the last detailed-routing iteration."""
    found = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not found:
        raise FlowError("the routing log has no final violation count (DRT-0199)")
    return int(found[-1])


def antenna_count(text):
    """Nets that break the antenna rule in the last check of the routed design."""
    found = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    if not found:
        raise FlowError("the routing log has no antenna check (ANT-0002)")
    return int(found[-1])


def corner_figures(text):
    """Setup slack, hold slack and core area printed by corner_timing.tcl."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"timing (setup|hold|core_area) (\S+)", line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"{name} is not a number: {value}") from None
        if not math.isfinite(number) or abs(number) > 1e6:
            raise FlowError(f"{name} is unconstrained or unreadable: {value}")
        figures[name] = number
    missing = {"setup", "hold", "core_area"} - figures.keys()
    if missing:
        raise FlowError(f"timing printed no {', '.join(sorted(missing))}")
    return figures


# ----------------------------------------------------------------------------
# Flow steps
# ----------------------------------------------------------------------------
def orfs_paths(variant):
    parts = (PLATFORM, DESIGN, variant)
    return {kind: WORK.joinpath(kind, *parts) for kind in ("logs", "objects", "reports", "results")}


def make(target, variant, log):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the OpenROAD flow")
    command = ["make", "-f", str(Path(flow_home, "Makefile")),
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}",
               f"FLOW_VARIANT={variant}", f"NUM_CORES={CORES}", target]
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=WORK, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"make {target} failed (see {log}):\n" + "\n".join(tail))


def corner_timing(corner, results):
    environment = dict(os.environ,
                       CORNER_LIB=str(Path(os.environ["FLOW_HOME"], "platforms", PLATFORM, "lib",
                                           CORNER_LIBS[corner])),
                       FINAL_ODB=str(results / "6_final.odb"),
                       FINAL_SPEF=str(results / "6_final.spef"),
                       SA_CAL_SDC=str(FLOW / "constraint.sdc"))
    log = WORK / f"timing_{corner}.log"
    with open(log, "w") as output:
        result = subprocess.run(
            ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
             str(FLOW / "corner_timing.tcl")],
            cwd=WORK, env=environment, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise FlowError(f"timing at {corner} failed (see {log})")
    return corner_figures(text)


def write_netlist(odb, path):
    """Gate netlist of a stage's database, for the supply-current bench."""
    script = WORK / "write_netlist.tcl"
    script.write_text(f"read_db {odb}\nwrite_verilog {Path(path).resolve()}\n")
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                            cwd=WORK, capture_output=True, text=True)
    if result.returncode != 0 or not Path(path).is_file():
        raise FlowError(f"write_verilog of {odb} failed:\n{result.stdout}{result.stderr}")


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing report: {path}")
    return path.read_text(errors="replace")


def figures(variant):
    paths = orfs_paths(variant)
    route_log = read_report(paths["logs"] / "5_2_route.log")
    drc_listed = drc_report_count(read_report(paths["reports"] / "5_route_drc.rpt"))
    drc_logged = route_log_count(route_log)
    if drc_listed != drc_logged:
        raise FlowError(f"the DRC report lists {drc_listed} violations and the log {drc_logged}")
    antennas = antenna_count(route_log)

    corners = {corner: corner_timing(corner, paths["results"]) for corner in CORNER_LIBS}
    for corner, values in corners.items():
        print(f"{corner}: setup {values['setup']:.3f} ns, hold {values['hold']:.3f} ns",
              file=sys.stderr)

    # area_um2 is the core area of the routed block (the die less the ring margin)
    return {
        "setup_slack_ns": min(values["setup"] for values in corners.values()),
        "hold_slack_ns": min(values["hold"] for values in corners.values()),
        "violations": drc_listed + antennas,
        "area_um2": corners["slow"]["core_area"],
    }


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Runs the stock ORFS flow of sa_cal and prints its figures.")
    parser.add_argument("--target", default="finish", help="ORFS target, e.g. synth")
    parser.add_argument("--variant", default="base", help="ORFS FLOW_VARIANT under build/flow")
    parser.add_argument("--keep", action="store_true", help="reuse the variant's earlier steps")
    parser.add_argument("--netlist", help="after the cts target, write the clock-tree netlist here")
    arguments = parser.parse_args()

    WORK.mkdir(parents=True, exist_ok=True)
    if not arguments.keep:
        for folder in orfs_paths(arguments.variant).values():
            shutil.rmtree(folder, ignore_errors=True)

    start = time.monotonic()
    try:
        make(arguments.target, arguments.variant, WORK / f"{arguments.variant}_{arguments.target}.log")
        if arguments.netlist:
            if arguments.target != "cts":
                raise FlowError("--netlist goes with --target cts")
            Path(arguments.netlist).parent.mkdir(parents=True, exist_ok=True)
            write_netlist(orfs_paths(arguments.variant)["results"] / "4_cts.odb", arguments.netlist)
        if arguments.target != "finish":
            return 0
        results = figures(arguments.variant)
    except FlowError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {time.monotonic() - start:.0f} s wall, "
          f"{usage.ru_utime + usage.ru_stime:.0f} s CPU", file=sys.stderr)
    for name, value in results.items():
        print(f"{name} = {value:.4g}" if name.endswith("_ns") else f"{name} = {value:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
