#!/usr/bin/env python3
# ============================================================================
# make_write_strike.py
# Types out the write-strike bench on a one-bit slice
# ============================================================================
"""Writes the write-strike benches of a one-bit slice.

The slice is bit 0 of the macro: the control block with the two copy
latches of bit 0, the predecoders and the rows of the two words that are
written and read, those two cells with lumped loads for the rest of the
column and row, the precharge, both write drivers, and the holding block
with the comparators of bit 0. The other bits' latches are clock loads and
their comparators' outputs are low, as they are when their lines and
copies stay equal. Every struck write takes one clock cycle and the data
alternates, so 0-to-1 and 1-to-0 writes take turns. Reads are checked on
the bit-line split, where the sense pair would decide.

Three decks are written. write_strike strikes the driver of copy 1 and
its lines, write_strike_copy strikes the copy-1 latch and holds a copy
wrong for a cycle, and write_quiet has only unstruck writes, for the
seeded-mismatch run that counts false alarms.
"""

import argparse
import math
import re
from collections import namedtuple
from pathlib import Path

PERIOD = 10.0           # ns, 100 MHz
HIGH = 5.0              # ns
EDGE = 0.08             # ns, 10-90 of clock and data
FIRST_EDGE = 1.0        # ns, first rising clock edge
INPUT_DELAY = 0.5       # ns after a falling edge when the inputs change
SAMPLE = 4.9            # ns after a rising edge when the cell is checked
SOURCE_OHMS = 200

STRUCK_WORD = 3
OTHER_WORD = 12
WORDS = 16

# Onsets are counted from the rising edge at the clk pin. The lines are
# released at the rise of wen, and the alarm window closes about 3.4 ns
# after the edge at slow, so the range runs from the edge up to that close.
ONSET_FIRST = 0.00      # ns
ONSET_LAST = 3.30       # ns
ONSET_STEP = 0.30       # ns, the sign-off benches
SWEEP_STEP = 0.05       # ns, the full sweep, a make target

# The copy latch is also struck while it is still open, from 0.5 ns before
# the edge.
COPY_ONSET_FIRST = -0.50    # ns
COPY_ONSET_LAST = 3.40      # ns

# wen rises by about 1.3 ns at slow. Until then a predriver output or a
# bit line is held by its gate or by the precharge, not by the drivers, and
# is struck in the other polarity as well.
BEFORE_WEN = 1.50       # ns

# din of the unstruck writes changes near the edge: in turn this long before
# it, or this long after the edge before it.
DIN_SETUP = 0.30        # ns
DIN_HOLD = 0.30         # ns

PEAK = 100e-6           # A
WIDTH = 200e-12         # s, charge over peak
RISE = 20e-12           # s, rise time constant
HELD_CURRENT = 1e-3     # A, one copy held wrong for a cycle

SPLIT = 0.05            # V, least bit-line split of a read

# wen's stand-in load for 14 more drivers, 75 fF with a 0.3/0.6 um enable
# inverter in each, and about 1.2 fF for each extra um of its gate
WEN_LOAD = 181          # fF, 2.4/4.8 um enable inverters

# keep_n's stand-in load, the keepers of 14 more drivers
KEEP_LOAD = 40          # fF

# The clock pins of the other 14 copy latches: each takes 8.4 fC on en
# and 6.8 fC on enb a clock edge at typical, two latches with d low and
# high (transient charge of the pins), 3.5 fF and 2.85 fF a latch.
CKN_LOAD = 49           # fF, en
CKB_LOAD = 40           # fF, enb

# An input of a row gate left out of the slice: four inputs take 14.6 fC at
# a 1.2 V edge with the other inputs low or one high (transient charge).
ROW_GATE_INPUT = 3.05   # fF

# The copy node resists 100 uA, so strikes of four times the charge on the
# copy nodes stay as extra cases of the alarm path.
STRONG = 4

# A struck node: the level that it holds in a write of 1 while the drivers
# are on, the strike pushing it away from that level; the charge as a
# multiple of the specified one; the onset stride; the data values written;
# the last onset, if the strike matters only before wen; and whether the
# node's level follows the data.
Target = namedtuple("Target", "name node level_of_one strength stride data last_onset follows_data",
                    defaults=(1, 1, (1, 0), None, True))


def struck_level(target, din):
    """The level that a strike on target pushes its node away from in a write of din."""
    if din or not target.follows_data:
        return target.level_of_one
    return 1 - target.level_of_one

# Struck nodes of copy 1, each pushed away from the level that it holds
# while the drivers are on. On the latch and its output, and on the
# driver's data inverter, the other polarity pushes a node at a rail
# further into that rail. Before wen rises a bit line sits at the
# precharge level, a pull-down predriver output low and the local enable
# high, so pushing one of them toward the data being written turns copy 1
# early, and those strikes are added. A pull-up predriver output pushed low
# then only pulls up a line that the precharge holds high, so it is not
# struck that way. The copy output d10 is struck in write_strike_copy.
# Where the specified strike no longer separates the copies, the strong
# strikes on the data inverter and on the local enable make the
# disagreements that test the alarm. The enable is struck at every onset,
# because its strike separates the lines only while they move.
TARGETS = {
    "write_strike": [
        Target("data_inverter", "db10", 0),
        Target("enable_inverter", "xwd1.wenb", 0, follows_data=False),
        Target("pullup_true", "xwd1.pu", 0),
        Target("pulldown_true", "xwd1.pd", 0),
        Target("pullup_complement", "xwd1.pub", 1),
        Target("pulldown_complement", "xwd1.pdb", 1),
        Target("bitline_true", "bl10", 1),
        Target("bitline_complement", "blb10", 0),
        # in this order, so that the data still alternates
        Target("pulldown_complement_early", "xwd1.pdb", 0, data=(1,), last_onset=BEFORE_WEN),
        Target("pulldown_true_early", "xwd1.pd", 1, data=(0,), last_onset=BEFORE_WEN),
        Target("bitline_complement_early", "blb10", 1, data=(1,), last_onset=BEFORE_WEN),
        Target("bitline_true_early", "bl10", 0, data=(0,), last_onset=BEFORE_WEN),
        Target("enable_inverter_early", "xwd1.wenb", 1, last_onset=BEFORE_WEN, follows_data=False),
        Target("data_inverter_strong", "db10", 0, STRONG, 3),
        Target("enable_inverter_strong", "xwd1.wenb", 0, STRONG, follows_data=False),
    ],
    # The latch nodes keep their level through the whole high phase, so the
    # onset matters only against the drivers' timing and a coarser step is
    # used. All four storage nodes are struck, because the output C-element
    # reads x2 and x4 from different places in its stacks.
    "write_strike_copy": [
        Target("latch_x1", "xc1_0.x1", 1, stride=3),
        Target("latch_x2", "xc1_0.x2", 0, stride=3),
        Target("latch_x3", "xc1_0.x3", 1, stride=3),
        Target("latch_x4", "xc1_0.x4", 0, stride=3),
        Target("copy_output", "d10", 1),
        Target("copy_output_strong", "d10", 1, STRONG, 2),
        Target("copy2_output_strong", "d20", 1, STRONG, 2),
    ],
    "write_quiet": [],
    "held_copy": [],
}

# The held copy is checked again on a deck of its own, short enough for the
# hold fault to be run at every corner.
HELD_PARTS = ("write_strike_copy", "held_copy")

TITLES = {
    "write_strike": "strikes on the write driver and lines of one copy",
    "write_strike_copy": "strikes on the data-copy latch and a held copy",
    "write_quiet": "unstruck writes for the seeded-mismatch run",
    "held_copy": "a copy held wrong for a cycle, on its own",
}


def banner(part):
    rule = "* " + "=" * 76
    return (f"{rule}\n* {part}.sp\n* {TITLES[part][0].upper()}{TITLES[part][1:]}\n{rule}\n"
            "* Generated by scripts/make_write_strike.py; edit the script, not this file.\n")


def double_exponential(peak, width, rise):
    """Fall time constant and amplitude a of i(t) = a (exp(-t/fall) - exp(-t/rise)).

    The fall constant makes the charge a (fall - rise) equal to peak * width,
    so the pulse is `width` wide as a rectangle of equal charge and height.
    """
    if not (peak > 0 and width > 0 and 0 < rise < width / 2):
        raise ValueError("peak and width must be positive and rise under width / 2")

    def rectangle(fall):
        t_peak = rise * fall / (fall - rise) * math.log(fall / rise)
        height = math.exp(-t_peak / fall) - math.exp(-t_peak / rise)
        return (fall - rise) / height

    low, high = rise * 1.000001, width * 10
    for _ in range(200):
        middle = 0.5 * (low + high)
        if rectangle(middle) < width:
            low = middle
        else:
            high = middle
    fall = 0.5 * (low + high)
    return fall, peak * width / (fall - rise)


def default_onsets(part, step=ONSET_STEP):
    first, last = (COPY_ONSET_FIRST, COPY_ONSET_LAST) if part == "write_strike_copy" else (ONSET_FIRST, ONSET_LAST)
    return onsets(first, last, step)


def onsets(first, last, step):
    if step <= 0:
        raise ValueError("the onset step must be positive")
    count = round((last - first) / step)
    if count < 0 or abs(first + count * step - last) > 1e-9:
        raise ValueError("the onset range must be a whole number of positive steps")
    return [round(first + index * step, 4) for index in range(count + 1)]


def edge(cycle):
    return FIRST_EDGE + cycle * PERIOD


def wrap(words, first, indent="+", width=78):
    lines, line = [], first
    for word in words:
        if len(line) + len(word) + 1 > width and line != first:
            lines.append(line)
            line = indent
        line += " " + word
    lines.append(line)
    return "\n".join(lines)


def pwl(node, levels, changes=None):
    """A source through the pad resistance stepping to levels[k] before cycle k.

    A level changes INPUT_DELAY after the falling edge ahead of its cycle, or
    at changes[k] where that is given.
    """
    points = ["0", "{vdd}" if levels[0] else "0"]
    for cycle in range(1, len(levels)):
        if levels[cycle] == levels[cycle - 1]:
            continue
        start = edge(cycle - 1) + HIGH + INPUT_DELAY
        if changes and changes[cycle] is not None:
            start = changes[cycle]
        if not edge(cycle - 1) < start < edge(cycle):
            raise ValueError(f"{node} must change between the edges of cycles {cycle - 1} and {cycle}")
        old = "{vdd}" if levels[cycle - 1] else "0"
        new = "{vdd}" if levels[cycle] else "0"
        points += [f"{start:.3f}n", old, f"{start + EDGE:.3f}n", new]
    source = wrap(points, f"V{node.upper()} {node}_src 0 pwl(")
    return f"{source})\nR{node.upper()} {node}_src {node} {SOURCE_OHMS}"


def plan(part, onset_list):
    """The cycles in order, each a dict of we, addr, din and its kind."""
    cycles = [dict(we=0, addr=0, din=0, kind="reset") for _ in range(2)]
    cycles.append(dict(we=1, addr=OTHER_WORD, din=1, kind="quiet"))
    for din in (0, 1, 0, 1, 0):
        cycles.append(dict(we=1, addr=STRUCK_WORD, din=din, kind="quiet"))

    for number, onset in enumerate(onset_list):
        for target in TARGETS[part]:
            if number % target.stride or (target.last_onset is not None and onset > target.last_onset + 1e-9):
                continue
            for din in target.data:
                cycles.append(dict(we=1, addr=STRUCK_WORD, din=din, kind="struck",
                                   target=target, onset=onset))

    if part in HELD_PARTS:
        cycles.append(dict(we=1, addr=STRUCK_WORD, din=1, kind="held"))
        cycles.append(dict(we=1, addr=OTHER_WORD, din=0, kind="after_held"))
        cycles.append(dict(we=0, addr=OTHER_WORD, din=0, kind="read"))
    cycles.append(dict(we=0, addr=STRUCK_WORD, din=0, kind="read"))
    cycles.append(dict(we=0, addr=OTHER_WORD, din=0, kind="read"))
    return cycles


def cell_probe(cell, value):
    """A behavioural probe that is 1 while the cell holds value and 0 otherwise."""
    ones = ("x1", "x3") if value else ("x2", "x4")
    terms = []
    for node in ("x1", "x2", "x3", "x4"):
        voltage = f"v(xc{cell}.{node})"
        terms.append(f"({voltage}>0.9*vdd)" if node in ones else f"({voltage}<0.1*vdd)")
    return f"BHOLDS{value}_{cell} holds{value}_{cell} 0 v={'*'.join(terms)}"


def cell_check(cell, value, at):
    return f"FIND v(holds{value}_{cell}) AT={at:.3f}n"


def sum_figure(name, total, terms, sign):
    return wrap([sign + term for term in terms], f".meas tran {name} param='{total}") + "'"


def row_gate_loads(words=(STRUCK_WORD, OTHER_WORD)):
    """Inputs of the row gates left out of the slice, on each predecode line and wl_en."""
    loads = {}
    for word in range(WORDS):
        if word in words:
            continue
        for line in (f"ph{word // 4}", f"pl{word % 4}", "wl_en"):
            loads[line] = loads.get(line, 0) + 1
    return dict(sorted(loads.items()))


def slice_sources():
    """Includes, solver options, supply, clock, reset and cal of a slice deck."""
    return f""".include ../cells/control.spice
.include ../cells/data_latch.spice
.include ../cells/row_decoder.spice
.include ../cells/dice_cell.spice
.include ../cells/precharge.spice
.include ../cells/write_driver.spice
.include ../cells/holding_block.spice

* 1 fA/V from every node to ground, far below any device's leakage, lets
* the operating point of every seeded sample converge at slow
.option klu rshunt=1e15

* ----------------------------------------------------------------------------
* Supply, clock and inputs
* ----------------------------------------------------------------------------
VDD vdd 0 {{vdd}}
VSS vss 0 0
VCLK clk_src 0 pulse(0 {{vdd}} {FIRST_EDGE - EDGE / 2:.3f}n {EDGE}n {EDGE}n {HIGH - EDGE:.3f}n {PERIOD}n)
RCLK clk_src clk {SOURCE_OHMS}
VRST_N rst_n_src 0 pwl(0 0 {edge(1) + HIGH + INPUT_DELAY:.3f}n 0 {edge(1) + HIGH + INPUT_DELAY + EDGE:.3f}n {{vdd}})
RRST_N rst_n_src rst_n {SOURCE_OHMS}
VCAL cal_src 0 0
RCAL cal_src cal {SOURCE_OHMS}"""


def slice_netlist(words=(STRUCK_WORD, OTHER_WORD), other_latches=14):
    """The slice with the rows of two words, and the clock loads of other_latches copy latches."""
    quiet = " ".join(["vss"] * 7)
    lines = ["""
* ----------------------------------------------------------------------------
* Slice of bit 0
* ----------------------------------------------------------------------------
XCTL clk rst_n we addr0 addr1 addr2 addr3 cal hold aq0 aq1 aq2 aq3
+ wl_en pre_n eq_n wen keep_n awin sae ckn ckb vdd vss control_core

* the two copies of bit 0
XC1_0 din0 ckn ckb d10 vdd vss data_latch
XC2_0 din0 ckn ckb d20 vdd vss data_latch
"""]
    lines.append("""* the predecoders and the rows of the two accessed words
XPRE aq0 aq1 aq2 aq3 wl_en pl0 pl1 pl2 pl3 ph0 ph1 ph2 ph3 vdd vss row_decoder_predecode""")
    for word in words:
        lines.append(f"XR{word} ph{word // 4} pl{word % 4} wl_en r{word}n vdd vss row_decoder_gate")
    for word in words:
        lines.append(f"XD{word} r{word}n wl{word} vdd vss row_decoder_driver")
    lines.append("\n* inputs of the other 14 row gates")
    for line, count in row_gate_loads(words).items():
        lines.append(f"XCR{line} {line} vss cparasitic c={count * ROW_GATE_INPUT:g}f")
    lines.append("\n* the two accessed cells of the column")
    lines += [f"XC{word} wl{word} bl10 blb10 bl20 blb20 vdd vss dice_cell" for word in words]
    lines.append("\n* word-line wire and the gates of the other seven cells")
    lines += [f"XCWL{word} wl{word} vss cparasitic c=19f" for word in words]
    lines.append(f"""
* bit-line wire as in the array and the access junctions of 14 more cells
XCB1 bl10  vss cparasitic c=16f
XCB2 blb10 vss cparasitic c=16f
XCB3 bl20  vss cparasitic c=16f
XCB4 blb20 vss cparasitic c=16f

XPRE1 pre_n eq_n bl10 blb10 vdd precharge
XPRE2 pre_n eq_n bl20 blb20 vdd precharge
XWD1 d10 wen keep_n bl10 blb10 db10 vdd vss write_driver
XWD2 d20 wen keep_n bl20 blb20 db20 vdd vss write_driver

* the comparators of bit 0; those of the other bits stay low
XB0 bl10 blb10 bl20 blb20 db10 db20 d10 d20 xt0 xc0 xd0 xe0 vdd vss holding_block_bit
XHC xt0 {quiet}
+ xc0 {quiet}
+ xd0 {quiet}
+ xe0 {quiet}
+ awin clk rst_n alarm hold vdd vss holding_block_core

* ----------------------------------------------------------------------------
* Loads of the rest of the macro
* ----------------------------------------------------------------------------
* gate loads of 14 more drivers and precharges and 8 sense pairs
XCLWEN wen    vss cparasitic c={WEN_LOAD}f
XCLKP  keep_n vss cparasitic c={KEEP_LOAD}f
XCLPRE pre_n  vss cparasitic c=21f
XCLEQ  eq_n   vss cparasitic c=11f
XCLSAE sae    vss cparasitic c=46f

* clock pins of the other {other_latches} copy latches
XCLCKN ckn vss cparasitic c={CKN_LOAD * other_latches / 14:.3g}f
XCLCKB ckb vss cparasitic c={CKB_LOAD * other_latches / 14:.3g}f

* core input
XCLALM alarm vss cparasitic c=10f""")
    return "\n".join(lines)


def quiet_figures(cycles, out):
    quiet = [index for index, cycle in enumerate(cycles) if cycle["kind"] == "quiet"]
    out.append("""
* ----------------------------------------------------------------------------
* Unstruck writes
* ----------------------------------------------------------------------------
* A write is quiet when hold stays low in it and the alarm pin stays low
* through the next cycle, which would carry this write's alarm.""")
    names = []
    for index in quiet:
        start = edge(index)
        out.append(f".meas tran hold{index} MAX v(hold) from={start:.3f}n to={start + HIGH:.3f}n")
        out.append(f".meas tran pin{index} MAX v(alarm) from={start + PERIOD + 0.1:.3f}n "
                   f"to={start + 2 * PERIOD - 0.1:.3f}n")
        out.append(f".meas tran quiet{index} param='(hold{index}<0.5*vdd)*(pin{index}<0.5*vdd)'")
        names.append(f"quiet{index}")
    out.append(sum_figure("false_alarms", len(names), names, "-"))
    return quiet


def timing_figures(cycles, quiet, out):
    first, second = quiet[-2], quiet[-1]
    out.append("""
* Word-line pulse of the last 0-to-1 and 1-to-0 writes, and the times from
* the word line at 50% to the last cell node past half and past 90% of its
* swing. The cell must flip, all four nodes past half, within half of the
* pulse.""")
    for index in (first, second):
        value = cycles[index]["din"]
        rising, falling = ("x1", "x2") if value else ("x2", "x1")
        window = f"from={edge(index):.3f}n to={edge(index) + HIGH:.3f}n"
        out.append(f".meas tran wl_up{index} WHEN v(wl{STRUCK_WORD})='0.5*vdd' RISE=1 {window}")
        out.append(f".meas tran wl_down{index} WHEN v(wl{STRUCK_WORD})='0.5*vdd' FALL=1 {window}")
        out.append(f".meas tran node_up{index} WHEN v(xc{STRUCK_WORD}.{rising})='0.9*vdd' RISE=1 {window}")
        out.append(f".meas tran node_down{index} WHEN v(xc{STRUCK_WORD}.{falling})='0.1*vdd' FALL=1 {window}")
        for node in ("x1", "x2", "x3", "x4"):
            sense = "RISE" if (node in ("x1", "x3")) == bool(value) else "FALL"
            out.append(f".meas tran flip_{node}_{index} WHEN v(xc{STRUCK_WORD}.{node})='0.5*vdd' {sense}=1 {window}")
        out.append(f".meas tran wen_up{index} WHEN v(wen)='0.5*vdd' RISE=1 {window}")
        out.append(f".meas tran awin_up{index} WHEN v(awin)='0.5*vdd' RISE=1 {window}")
        out.append(f".meas tran awin_down{index} WHEN v(awin)='0.5*vdd' FALL=1 {window}")
    out.append(f".meas tran twl_ns param='1e9*max(wl_down{first}-wl_up{first},wl_down{second}-wl_up{second})'")
    out.append(f".meas tran write_ns param='1e9*max(max(node_up{first},node_down{first})-wl_up{first},"
               f"max(node_up{second},node_down{second})-wl_up{second})'")
    flips = [f"max(max(flip_x1_{index},flip_x2_{index}),max(flip_x3_{index},flip_x4_{index}))-wl_up{index}"
             for index in (first, second)]
    out.append(f".meas tran flip_ns param='1e9*max({flips[0]},{flips[1]})'")
    out.append(".meas tran flip_ratio param='flip_ns/(0.5*twl_ns)'")
    out.append(".meas tran write_ratio param='write_ns/(0.5*twl_ns)'")
    out.append(f".meas tran awin_lead_ps param='1e12*min(wen_up{first}-awin_up{first},"
               f"wen_up{second}-awin_up{second})'")
    out.append(f".meas tran awin_after_wl_ns param='1e9*min(awin_down{first}-wl_down{first},"
               f"awin_down{second}-wl_down{second})'")


def skew_figures(cycles, quiet, out):
    out.append("""
* Copy-to-copy skew of each unstruck write, between the falling lines of
* the two pairs at vdd/2, and the highest level that the comparator's OR
* reaches in those writes.""")
    terms, peaks = [], []
    for index in quiet:
        line = "bl" if cycles[index]["din"] == 0 else "blb"
        window = f"from={edge(index):.3f}n to={edge(index) + HIGH:.3f}n"
        out.append(f".meas tran fall1_{index} WHEN v({line}10)='0.5*vdd' FALL=1 {window}")
        out.append(f".meas tran fall2_{index} WHEN v({line}20)='0.5*vdd' FALL=1 {window}")
        out.append(f".meas tran differ{index} MAX v(xhc.differ) {window}")
        terms.append(f"abs(fall1_{index}-fall2_{index})")
        peaks.append(f"differ{index}")
    skew = terms[0]
    for term in terms[1:]:
        skew = f"max({skew},{term})"
    peak = peaks[0]
    for term in peaks[1:]:
        peak = f"max({peak},{term})"
    out.append(f".meas tran skew_ps param='1e12*{skew}'")
    out.append(f".meas tran comparator_peak param='{peak}/vdd'")


def struck_figures(cycles, out, stretch):
    out.append("""
* ----------------------------------------------------------------------------
* Struck writes
* ----------------------------------------------------------------------------
* A write is right when the cell's four nodes hold the data at the end of
* the high phase. The copies disagree when, with the drivers enabled, a
* line of pair 1 and the same line of pair 2 are more than vdd/2 apart. A
* line left part-way when wen falls is no longer driven by its copy and
* does not count. Strong strikes count as well. The separation is the
* largest distance of the two pairs' lines under the specified strikes
* while the alarm window is open or the drivers are on, as a fraction of
* vdd. The alarm is registered onto the pin at the next rising
* edge and held for a cycle, so the pin is read just before the edge after
* that, where the core samples it. Hold must keep the word line open, so
* a write counts as unstretched when the word line is low while hold is
* high for more than Twl in total. Reopening a closed word line through
* wl_en and the decoder took up to 0.72 ns at slow, over half of Twl.""")
    right, strong_right, apart, strong_apart, missed, unstretched = [], [], [], [], [], []
    separation = "0"
    for index, cycle in enumerate(cycles):
        if cycle["kind"] != "struck":
            continue
        start = edge(index)
        strong = cycle["target"].strength > 1
        out.append(f".meas tran right{index} {cell_check(STRUCK_WORD, cycle['din'], start + SAMPLE)}")
        out.append(f".meas tran apart{index} MAX v(apart) "
                   f"from={start:.3f}n to={start + HIGH:.3f}n")
        if not strong:
            out.append(f".meas tran separate{index} MAX v(separate) "
                       f"from={start:.3f}n to={start + HIGH:.3f}n")
            out.append(f".meas tran most{index} param='max({separation},separate{index})'")
            separation = f"most{index}"
        out.append(f".meas tran pin{index} FIND v(alarm) AT={start + 2 * PERIOD - 0.2:.3f}n")
        out.append(f".meas tran missed{index} param='(apart{index}>0.5*vdd)*(pin{index}<0.5*vdd)'")
        if stretch:
            out.append(f".meas tran open{index} INTEG v(unstretched) from={start:.3f}n to={start + HIGH:.3f}n")
            unstretched.append(f"(open{index}>1e-9*twl_ns)")
        (strong_right if strong else right).append(f"right{index}")
        (strong_apart if strong else apart).append(f"(apart{index}>0.5*vdd)")
        missed.append(f"missed{index}")
    out.append(sum_figure("write_errors", len(right), right, "-"))
    if strong_right:
        out.append(sum_figure("strong_write_errors", len(strong_right), strong_right, "-"))
        out.append(sum_figure("strong_disagreements", 0, strong_apart, "+"))
    out.append(sum_figure("disagreements", 0, apart + strong_apart, "+"))
    out.append(f".meas tran separation param='{separation}/vdd'")
    out.append(sum_figure("missed_alarms", 0, missed, "+"))
    if stretch:
        out.append(sum_figure("unstretched_writes", 0, unstretched, "+"))


def held_figures(cycles, out):
    held = next(index for index, cycle in enumerate(cycles) if cycle["kind"] == "held")
    after, read_other, read_struck = held + 1, held + 2, held + 3
    written_at = edge(after) + SAMPLE
    other_at, struck_at = edge(read_other) + SAMPLE, edge(read_struck) + SAMPLE
    out.append(f"""
* ----------------------------------------------------------------------------
* One copy held wrong for a cycle
* ----------------------------------------------------------------------------
* The held write must raise the alarm, keep the word line open to the
* falling edge and release the array there. A write of 0 to the other word follows with no hold, and the other
* word reads back 0 on both pairs. The struck word then splits both pairs
* the same way, so both amplifiers would agree, whatever value it was left at.
.meas tran held_pin FIND v(alarm) AT={edge(held + 2) - 0.2:.3f}n
.meas tran held_wl FIND v(wl{STRUCK_WORD}) AT={edge(held) + HIGH - 0.5:.3f}n
.meas tran held_hold FIND v(hold) AT={edge(held) + HIGH + 0.3:.3f}n
.meas tran after_hold MAX v(hold) from={edge(after):.3f}n to={edge(after) + HIGH:.3f}n
.meas tran after_cell {cell_check(OTHER_WORD, 0, written_at)}
.meas tran held_other_split1 FIND v(split1) AT={other_at:.3f}n
.meas tran held_other_split2 FIND v(split2) AT={other_at:.3f}n
.meas tran held_other_cell {cell_check(OTHER_WORD, 0, other_at)}
.meas tran held_split1 FIND v(split1) AT={struck_at:.3f}n
.meas tran held_split2 FIND v(split2) AT={struck_at:.3f}n
.meas tran held_copy_errors param='8-(held_pin>0.5*vdd)-(held_wl>0.5*vdd)-(held_hold<0.5*vdd)-(after_hold<0.5*vdd)-after_cell-(held_other_split1<-{SPLIT})*(held_other_split2<-{SPLIT})-held_other_cell-(held_split1*held_split2>{SPLIT * SPLIT:.4f})'""")
    return held


def din_changes(part, cycles):
    """Times at which din changes, near the edges in the unstruck-write deck only."""
    if part != "write_quiet":
        return None
    changes, near_setup = [None] * len(cycles), True
    for index, cycle in enumerate(cycles):
        if cycle["kind"] == "quiet":
            changes[index] = edge(index) - DIN_SETUP if near_setup else edge(index - 1) + DIN_HOLD
            near_setup = not near_setup
    return changes


def last_measured(lines):
    """The latest instant that a measure reads, in ns."""
    times = [float(value) for line in "\n".join(lines).split("\n") if line.startswith(".meas")
             for value in re.findall(r"(?:AT|to)=([\d.]+)n", line)]
    if not times:
        raise ValueError("the deck measures nothing")
    return max(times)


def deck(part, onset_list, step):
    fall, amplitude = double_exponential(PEAK, WIDTH, RISE)
    cycles = plan(part, onset_list)
    out = [f"{part}: {TITLES[part]}", banner(part)]

    if TARGETS[part]:
        names = ", ".join(f"{target.name} ({target.node})" for target in TARGETS[part])
        text = (f"Each strike is i(t) = a (exp(-t/{fall * 1e12:.1f}p) - exp(-t/{RISE * 1e12:.0f}p)) "
                f"with a = {amplitude * 1e6:.1f} uA, so the charge, {PEAK * WIDTH * 1e15:.0f} fC, "
                f"equals the {PEAK * 1e6:.0f} uA peak times {WIDTH * 1e12:.0f} ps. "
                f"Struck nodes: {names}. "
                f"Onsets run from {onset_list[0]:.2f} ns to {onset_list[-1]:.2f} ns after the "
                f"rising edge at the clk pin in {step * 1e3:.0f} ps steps, or a multiple of them "
                f"where a node's stride is larger. The strikes named early run only up to "
                f"{BEFORE_WEN:.2f} ns. Strong strikes carry {STRONG} times the charge.")
        out.append(wrap(text.split(), "*", "*", 78))
        out.append("")

    out.append(slice_sources())
    out.append(pwl("we", [c["we"] for c in cycles]))
    for bit in range(4):
        out.append(pwl(f"addr{bit}", [(c["addr"] >> bit) & 1 for c in cycles]))
    out.append(pwl("din0", [c["din"] for c in cycles], din_changes(part, cycles)))
    out.append(slice_netlist())

    out.append("""
* ----------------------------------------------------------------------------
* Initial state
* ----------------------------------------------------------------------------
* both cells start at 0, so neither is left mid-rail by the operating point""")
    ics = []
    for word in (STRUCK_WORD, OTHER_WORD):
        ics += [f"v(xc{word}.x1)=0", f"v(xc{word}.x2)={{vdd}}", f"v(xc{word}.x3)=0", f"v(xc{word}.x4)={{vdd}}"]
    out.append(wrap(ics, ".ic"))

    if TARGETS[part]:
        out.append("""
* ----------------------------------------------------------------------------
* Strikes
* ----------------------------------------------------------------------------""")
    for index, cycle in enumerate(cycles):
        if cycle["kind"] != "struck":
            continue
        name, node, strength = cycle["target"].name, cycle["target"].node, cycle["target"].strength
        level = struck_level(cycle["target"], cycle["din"])
        start = edge(index) + cycle["onset"]
        direction = "0-to-1" if cycle["din"] else "1-to-0"
        terminals = f"{node} vss" if level else f"vdd {node}"
        out.append(f"* cycle {index}, {name}, {direction}, onset {cycle['onset']:.2f} ns")
        out.append(f"IS{index} {terminals} exp(0 {amplitude * strength:.4e} {start:.3f}n "
                   f"{RISE * 1e12:.1f}p {start:.3f}n {fall * 1e12:.2f}p)")

    if part in HELD_PARTS:
        held = next(index for index, cycle in enumerate(cycles) if cycle["kind"] == "held")
        begin, end = edge(held) - 0.5, edge(held + 1) - 0.5
        out.append(f"""
* copy 1 held at 0 through the whole write of 1 in cycle {held}
IHELD d10 vss pwl(0 0 {begin:.3f}n 0 {begin + 0.05:.3f}n {HELD_CURRENT} {end:.3f}n {HELD_CURRENT} {end + 0.05:.3f}n 0)""")

    saves = ["v(apart)", "v(separate)", "v(unstretched)", f"v(holds1_{STRUCK_WORD})", f"v(holds0_{STRUCK_WORD})", f"v(holds0_{OTHER_WORD})",
             "v(hold)", "v(alarm)", "v(split1)", "v(split2)", f"v(wl{STRUCK_WORD})", "v(wen)", "v(awin)",
             f"v(xc{STRUCK_WORD}.x1)", f"v(xc{STRUCK_WORD}.x2)", f"v(xc{STRUCK_WORD}.x3)",
             f"v(xc{STRUCK_WORD}.x4)", "v(xhc.differ)",
             "v(bl10)", "v(bl20)", "v(blb10)", "v(blb20)"]
    out.append(f"""
* ----------------------------------------------------------------------------
* Probes
* ----------------------------------------------------------------------------
* Behavioural sources for the measures below. They drive only their own
* nodes and load nothing.
{cell_probe(STRUCK_WORD, 1)}
{cell_probe(STRUCK_WORD, 0)}
{cell_probe(OTHER_WORD, 0)}
BOPEN unstretched 0 v=(v(hold)>0.5*vdd)*(v(wl{STRUCK_WORD})<0.5*vdd)
BAPART apart 0 v=max(abs(v(bl10)-v(bl20)),abs(v(blb10)-v(blb20)))*(v(wen)>0.5*vdd)
BSEPARATE separate 0 v=max(abs(v(bl10)-v(bl20)),abs(v(blb10)-v(blb20)))*max(v(wen)>0.5*vdd,v(awin)>0.5*vdd)
BSPLIT1 split1 0 v=v(bl10)-v(blb10)
BSPLIT2 split2 0 v=v(bl20)-v(blb20)""")

    measures = []
    quiet = quiet_figures(cycles, measures)
    if part == "write_strike":
        timing_figures(cycles, quiet, measures)
    if part == "write_quiet":
        skew_figures(cycles, quiet, measures)
    if TARGETS[part]:
        struck_figures(cycles, measures, part == "write_strike")
    if part in HELD_PARTS:
        held_figures(cycles, measures)

    # The run ends at the last measured instant. A FIND at the final time
    # point itself fails, so 10 ps are added.
    out.append(f"\n.tran 50p {last_measured(measures) + 0.01:.3f}n 0 0.5n")
    out.append(wrap(saves, ".save"))
    out += measures
    out.append("\n.end")
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path,
                        default=Path(__file__).resolve().parent.parent / "benches",
                        help="folder for the three decks, or a file name ending in .sp for one deck")
    parser.add_argument("--part", choices=sorted(TARGETS), default="write_strike",
                        help="the deck written to a file name (default write_strike)")
    parser.add_argument("--onsets", nargs=3, type=float, metavar=("FIRST", "LAST", "STEP"), default=None,
                        help="onset range in ns of the deck written to a file name")
    args = parser.parse_args()
    if args.out.suffix == ".sp":
        onset_list = onsets(*args.onsets) if args.onsets else default_onsets(args.part)
        step = args.onsets[2] if args.onsets else ONSET_STEP
        args.out.write_text(deck(args.part, onset_list, step))
        return
    if args.onsets:
        parser.error("--onsets needs a file name ending in .sp")
    for part in TARGETS:
        (args.out / f"{part}.sp").write_text(deck(part, default_onsets(part), ONSET_STEP))


if __name__ == "__main__":
    main()
