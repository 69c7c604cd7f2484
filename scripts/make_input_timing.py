#!/usr/bin/env python3
# ============================================================================
# make_input_timing.py
# Types out the input setup and hold bench
# ============================================================================
"""Writes the input setup and hold bench on the one-bit write slice.

addr0, we and din0 each change once a cycle, at an offset from the rising
clock edge that steps through a range around the edge, in both directions.
Each cycle is judged twice: right with the new value (the access that the
new value asks for, done cleanly) and right with the old value. The setup
time is the clock pin's crossing less the latest input crossing up to
which every cycle was right with the new value; the hold time is the
earliest input crossing from which every cycle was right with the old
value, less the clock pin's crossing. Both are measured at the pins.

Beside the slice, two more pairs of copy latches take a data pin driven by
a sg13g2_buf_1 and by a sg13g2_buf_2 of the kit, launched 1 ns after an
edge as by a core flip-flop, and are checked at the next edge.
"""

import argparse
from pathlib import Path

from make_write_strike import (EDGE, HIGH, INPUT_DELAY, SOURCE_OHMS, cell_probe, edge, slice_netlist,
                               slice_sources, wrap)

# offsets of the input's source from the clock source's crossing, ns
OFFSET_FIRST = -0.12
OFFSET_LAST = 0.28
OFFSET_STEP = 0.02

# addr0 switches between these words; addr1 is high, addr2 and addr3 low
WORD_LOW, WORD_HIGH = 2, 3
WRITTEN = WORD_HIGH

# launch of the buffer-driven data after an edge, and the copy latches'
# output load: the write driver's data gates and the copy comparator
LAUNCH = 1.0            # ns
COPY_LOAD = 14          # fF
BUFFERS = ("sg13g2_buf_1", "sg13g2_buf_2")

FIRST_TEST = 3          # cycles 0 and 1 in reset, cycle 2 a write of word 2


def offsets():
    count = round((OFFSET_LAST - OFFSET_FIRST) / OFFSET_STEP)
    return [round(OFFSET_FIRST + index * OFFSET_STEP, 4) for index in range(count + 1)]


def plan():
    """Test cycles: input, direction (new level), offset and the written data."""
    tests = []
    for name in ("addr0", "we", "din0"):
        for number, offset in enumerate(offsets()):
            for new in (1, 0):
                tests.append(dict(input=name, new=new, offset=offset, data=number % 2 if name == "we" else 1))
    return tests


def levels(tests):
    """Each pin's changes as (time in ns, level), in order, from its level at time zero."""
    changes = {"addr0": [], "we": [], "din0": []}
    start = {"addr0": 0, "we": 1, "din0": 1}
    current = dict(start)

    def change(pin, time, level):
        if current[pin] != level:
            changes[pin].append((time, level))
            current[pin] = level

    for index, test in enumerate(tests):
        cycle = FIRST_TEST + index
        before = edge(cycle - 1) + HIGH + INPUT_DELAY

        # the other inputs settle in the low phase ahead of the cycle
        if test["input"] != "addr0":
            change("addr0", before, 1)
        if test["input"] != "we":
            change("we", before, 1)
        if test["input"] != "din0":
            change("din0", before, test["data"])
        if current[test["input"]] == test["new"]:
            change(test["input"], before, 1 - test["new"])
        change(test["input"], edge(cycle) + test["offset"] - EDGE / 2, test["new"])
    return start, changes


def source(pin, start, changes):
    points = ["0", "{vdd}" if start else "0"]
    level = start
    for time, new in changes:
        points += [f"{time:.3f}n", "{vdd}" if level else "0", f"{time + EDGE:.3f}n", "{vdd}" if new else "0"]
        level = new
    text = wrap(points, f"V{pin.upper()} {pin}_src 0 pwl(")
    return f"{text})\nR{pin.upper()} {pin}_src {pin} {SOURCE_OHMS}"


def judged(test, cycle):
    """Measures of one test cycle, ending in new_ok and old_ok."""
    at = edge(cycle)
    window = f"from={at - 0.2:.3f}n to={at + HIGH - 0.1:.3f}n"
    sense = "RISE" if test["new"] else "FALL"
    lines = [f".meas tran clk{cycle} WHEN v(clk)='0.5*vdd' RISE=1 from={at - 0.5:.3f}n to={at + 0.5:.3f}n",
             f".meas tran in{cycle} WHEN v({test['input']})='0.5*vdd' {sense}=1 from={at - 0.5:.3f}n to={at + 0.6:.3f}n",
             f".meas tran delta{cycle} param='in{cycle}-clk{cycle}'"]

    if test["input"] == "addr0":
        new, old = (WORD_HIGH, WORD_LOW) if test["new"] else (WORD_LOW, WORD_HIGH)
        lines += [f".meas tran wlnew{cycle} MAX v(wl{new}) {window}",
                  f".meas tran wlold{cycle} MAX v(wl{old}) {window}",
                  f".meas tran new_ok{cycle} param='(wlnew{cycle}>0.9*vdd)*(wlold{cycle}<0.1*vdd)'",
                  f".meas tran old_ok{cycle} param='(wlold{cycle}>0.9*vdd)*(wlnew{cycle}<0.1*vdd)'"]
    elif test["input"] == "we":
        write, read = ("new", "old") if test["new"] else ("old", "new")
        lines += [f".meas tran wen{cycle} MAX v(wen) {window}",
                  f".meas tran sae{cycle} MAX v(sae) {window}",
                  f".meas tran cell{cycle} FIND v(holds{test['data']}_{WRITTEN}) AT={at + HIGH - 0.1:.3f}n",
                  f".meas tran {write}_ok{cycle} param='(wen{cycle}>0.9*vdd)*(sae{cycle}<0.1*vdd)*cell{cycle}'",
                  f".meas tran {read}_ok{cycle} param='(sae{cycle}>0.9*vdd)*(wen{cycle}<0.1*vdd)'"]
    else:
        lines += [f".meas tran hold{cycle} MAX v(hold) {window}"]
        for kind, value in (("new", test["new"]), ("old", 1 - test["new"])):
            lines += [f".meas tran cell{kind}{cycle} FIND v(holds{value}_{WRITTEN}) AT={at + HIGH - 0.1:.3f}n",
                      f".meas tran {kind}_ok{cycle} param='cell{kind}{cycle}*(hold{cycle}<0.5*vdd)'"]
    return lines


def boundaries(name, cycles):
    """Setup and hold of one input in one direction, over cycles in offset order.

    A run that fails at the first offset (new) or at the last (old) leaves a
    sentinel of 1 s in place of the crossing, so the figure is absurd.
    """
    lines = []
    for index, cycle in enumerate(cycles):
        run = f"new_ok{cycle}" if index == 0 else f"{name}_newrun{cycles[index - 1]}*new_ok{cycle}"
        last = "1" if index == 0 else f"{name}_last{cycles[index - 1]}"
        lines.append(f".meas tran {name}_newrun{cycle} param='{run}'")
        lines.append(f".meas tran {name}_last{cycle} param='{name}_newrun{cycle}*delta{cycle}"
                     f"+(1-{name}_newrun{cycle})*{last}'")
    for index in reversed(range(len(cycles))):
        cycle = cycles[index]
        later = cycles[index + 1] if index + 1 < len(cycles) else None
        run = f"old_ok{cycle}" if later is None else f"{name}_oldrun{later}*old_ok{cycle}"
        first = "1" if later is None else f"{name}_first{later}"
        lines.append(f".meas tran {name}_oldrun{cycle} param='{run}'")
        lines.append(f".meas tran {name}_first{cycle} param='{name}_oldrun{cycle}*delta{cycle}"
                     f"+(1-{name}_oldrun{cycle})*{first}'")
    lines.append(f".meas tran {name}_setup param='-{name}_last{cycles[-1]}'")
    lines.append(f".meas tran {name}_hold param='{name}_first{cycles[0]}'")
    return lines


def buffer_tests(first_cycle):
    """Sources, latches and checks of the buffer-driven data pins."""
    launches = [first_cycle + index for index in range(4)]
    points, level = ["0", "0"], 0
    for cycle in launches:
        time = edge(cycle) + LAUNCH
        points += [f"{time:.3f}n", "{vdd}" if level else "0", f"{time + EDGE:.3f}n", "0" if level else "{vdd}"]
        level = 1 - level
    netlist = [wrap(points, "VLAUNCH launch_src 0 pwl(") + ")", f"RLAUNCH launch_src launch {SOURCE_OHMS}"]
    checks = []
    for number, cell in enumerate(BUFFERS, start=1):
        netlist.append(f"XBUF{number} dinb{number} launch vdd vss {cell}")
        for copy in (1, 2):
            netlist.append(f"XCB{copy}_{number} dinb{number} ckn ckb qb{copy}_{number} vdd vss data_latch")
            netlist.append(f"XCLQB{copy}_{number} qb{copy}_{number} vss cparasitic c={COPY_LOAD}f")
        names = []
        for index, cycle in enumerate(launches):
            at = edge(cycle + 1) + 2.0
            for copy in (1, 2):
                name = f"qb{copy}_{number}_{cycle}"
                test = ">0.9*vdd" if index % 2 == 0 else "<0.1*vdd"
                checks.append(f".meas tran {name} FIND v(qb{copy}_{number}) AT={at:.3f}n")
                names.append(f"({name}{test})")
        total = wrap(["-" + name for name in names], f".meas tran buf{number}_errors param='{len(names)}")
        checks.append(total + "'")
    return netlist, checks, edge(launches[-1] + 1) + 2.0


def deck():
    tests = plan()
    start, changes = levels(tests)
    out = ["input_timing: setup and hold of addr0, we and din0 at the pins",
           "* ============================================================================",
           "* input_timing.sp",
           "* Setup and hold of the inputs on the write slice",
           "* ============================================================================",
           "* Generated by scripts/make_input_timing.py; edit the script, not this file.",
           "",
           slice_sources(),
           "VADDR1 addr1_src 0 {vdd}",
           f"RADDR1 addr1_src addr1 {SOURCE_OHMS}",
           "VADDR2 addr2_src 0 0",
           f"RADDR2 addr2_src addr2 {SOURCE_OHMS}",
           "VADDR3 addr3_src 0 0",
           f"RADDR3 addr3_src addr3 {SOURCE_OHMS}"]
    for pin in ("addr0", "we", "din0"):
        out.append(source(pin, start[pin], changes[pin]))

    out.append(slice_netlist(words=(WORD_LOW, WORD_HIGH), other_latches=14 - 2 * len(BUFFERS)))

    buffers, buffer_checks, buffer_end = buffer_tests(FIRST_TEST)
    out.append("""
* ----------------------------------------------------------------------------
* Copy latches on buffer-driven data pins
* ----------------------------------------------------------------------------
* Four of the other copy latches, a bit's pair on each buffer""")
    out += buffers

    out.append("""
* ----------------------------------------------------------------------------
* Initial state and probes
* ----------------------------------------------------------------------------""")
    ics = []
    for word in (WORD_LOW, WORD_HIGH):
        ics += [f"v(xc{word}.x1)=0", f"v(xc{word}.x2)={{vdd}}", f"v(xc{word}.x3)=0", f"v(xc{word}.x4)={{vdd}}"]
    out.append(wrap(ics, ".ic"))
    out.append(cell_probe(WRITTEN, 1))
    out.append(cell_probe(WRITTEN, 0))

    measures = ["", "* ----------------------------------------------------------------------------",
                "* Test cycles", "* ----------------------------------------------------------------------------"]
    groups = {}
    for index, test in enumerate(tests):
        cycle = FIRST_TEST + index
        measures.append(f"* cycle {cycle}, {test['input']} to {test['new']} at {test['offset'] * 1e3:+.0f} ps")
        measures += judged(test, cycle)
        groups.setdefault((test["input"], test["new"]), []).append(cycle)

    measures += ["", "* ----------------------------------------------------------------------------",
                 "* Setup and hold", "* ----------------------------------------------------------------------------",
                 "* Every run must start right with the new value and end right with the old."]
    ends = []
    for (pin, new), cycles in groups.items():
        name = f"{pin}_{'rise' if new else 'fall'}"
        measures += boundaries(name, cycles)
        ends += [f"new_ok{cycles[0]}", f"old_ok{cycles[-1]}"]
    measures.append(wrap(["+" + end for end in ends], ".meas tran sweep_ends_right param='0") + "'")
    for pin in ("addr0", "we", "din0"):
        measures.append(f".meas tran {pin}_setup_ps param='1e12*max({pin}_rise_setup,{pin}_fall_setup)'")
        measures.append(f".meas tran {pin}_hold_ps param='1e12*max({pin}_rise_hold,{pin}_fall_hold)'")

    measures += ["", "* ----------------------------------------------------------------------------",
                 "* Buffer-driven data pins",
                 "* ----------------------------------------------------------------------------"] + buffer_checks

    stop = max(edge(FIRST_TEST + len(tests)), buffer_end) + 0.01
    out.append(f"\n.tran 50p {stop:.3f}n 0 0.5n")
    saves = ["v(clk)", "v(addr0)", "v(we)", "v(din0)", f"v(wl{WORD_LOW})", f"v(wl{WORD_HIGH})", "v(wen)", "v(sae)",
             "v(hold)", f"v(holds0_{WRITTEN})", f"v(holds1_{WRITTEN})"]
    saves += [f"v(qb{copy}_{number})" for number in range(1, len(BUFFERS) + 1) for copy in (1, 2)]
    out.append(wrap(saves, ".save"))
    return "\n".join(out + measures + ["\n.end"]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path,
                        default=Path(__file__).resolve().parent.parent / "benches" / "input_timing.sp")
    arguments = parser.parse_args()
    arguments.out.write_text(deck())


if __name__ == "__main__":
    main()
