==========================================================
Radiation-hardened 16 x 8 DICE register file, IHP SG13G2
==========================================================

1 Description
=============

The macro is a synchronous single-port register file of 16 words by 8 bits
for a processor core in a radiation environment, on IHP SG13G2 with sg13_lv
devices, for 1.08 V to 1.32 V and -40 C to 85 C. Every bit is a
twelve-transistor DICE cell, so one struck node never flips a word. Each bit
has two bit-line pairs, each read by its own StrongARM sense amplifier, and
the two decisions merge in a C-element, so one upset amplifier cannot drive a
wrong value onto dout. A write drives both pairs from two upset-hardened
data copies, and a holding block stretches the word line and the write
drivers while the copies disagree. The amplifiers' offsets are trimmed at
power-up by switched MOS capacitors, which a successive-approximation search
in the calibration logic (sa_cal, SystemVerilog) sets at the common mode of
a read.

Every figure in this datasheet states where it comes from: the Python model
(model/), the schematic netlists (hand-written SPICE with estimated wire
loads), or the extracted layout (the drawn sense pair, capacitance only),
and names the run that made it. Unless a figure says otherwise, the run is
the CI run, `.ci/run` on a clean clone of commit 0d7a90e on this machine,
whose `signoff run` printed every figure and judged it against the
specification's limits (98 minutes, SIGNOFF OPEN with every failure on the
pending list, and SIGNOFF PASS for the drawn pair). The plots of the read
and of the trim transfer are drawn from the CI run of commit b4351a5, which
printed the same figures but no supply current (design notes, section
5.9), and the struck write was drawn with commit 0d7a90e. Figures of the
macro come from ngspice with every analog block as transistors and the
calibration logic co-simulated through d_cosim, so they are schematic
figures with the sense pairs extracted.

Since that run the read timing gates, the write path (enable inverter,
predrivers, line keepers, copy XORs on the drivers' data inverters and on
the copy latches' outputs) and the trim unit (1.70 um) have changed. The
tables of sections 4 to 7, 9 and 11 hold the figures of the clean-clone CI
run of commit f97eedb (113.5 minutes and 883 CPU minutes on 8 cores, SIGNOFF
FAIL for the macro's configuration on trim_range alone, which is listed
since, and SIGNOFF PASS for the drawn pair). The input timing (section 3),
the two supply-current cases beside the sign-off patterns (section 5) and
the model's table (section 8) come from runs of their own on the circuits
of commit b81a23f, which differ from those of f97eedb only in the row
decoder's split into subcircuits, and the layout's table (section 10) from
the CI run of commit 0a74ca3.

2 Block diagram
===============

The blocks and the signals between them are shown below.

::

            addr[3:0] we din[7:0] clk rst_n
                 |     |     |     |
          +------v-----v-----v-----v------+     cal, trim and half codes of 16 amplifiers
          |  control: input latches,      |<--------------------------------+
          |  pulse chains, windows        |                                 |
          +--+-----+-------+-------+------+                                 |
     wl_en   | pre_n,eq_n  | wen   | sae, awin                              |
          +--v--+  |   +---v-------v-------------------------+              |
          | row |  |   | write drivers (copy 1, copy 2)      |  hold   +----+-------+
          | dec |  |   | holding block: XOR alarm, delay,    |-------> | sa_cal      |
          | and |  |   | OR-AND latch, alarm register        |         | (logic)     |
          | wl  |  |   +--------------------+----------------+         +----^-------+
          | drv |  +--> precharge and equalise, 16 pairs                      |
          +--+--+                          |                                  |
     wl[15:0]|      +----------------------v---------------+                  |
             +----->| DICE array 16 x 8, bl1 blb1 bl2 blb2 |                  |
                    +----------------------+---------------+                  |
                                           |  per bit: 2 pairs                |
                    +----------------------v---------------+   dec[15:0]      |
                    | 8 sense pairs: 16 StrongARM with     |------------------+
                    | trim and SR latches, 8 C-elements    |----> dout[7:0]
                    +--------------------------------------+

3 Pins
======

The macro's pins are listed below. The inputs pass latches that are
transparent while clk is low and close just after its rising edge, so each
input must be steady from its setup time before the edge at the clk pin
until its hold time after it (table below).

========== ========= ====================================================================
Pin        Direction Function
========== ========= ====================================================================
clk        in        clock up to 100 MHz, high at least 4.5 ns and low at least 2.0 ns
rst_n      in        asynchronous reset, low active, whose release starts calibration
we         in        1 writes din to addr, 0 reads addr
addr[3:0]  in        word address
din[7:0]   in        write data, captured twice (copy 1 and copy 2), through at most 200 ohm
dout[7:0]  out       read data, held from one read to the next
alarm      out       high for the cycle after a write in which the two copies disagreed
cal_done   out       high once every amplifier is trimmed
vdd, vss   supply    1.08 V to 1.32 V
========== ========= ====================================================================

A core that sees alarm high writes the word again. Writes and reads are
ignored until cal_done is high.

Every figure of this datasheet was made with each input driven through
200 ohm with ramps of 100 ps (80 ps in the write-slice benches). din needs
that drive, because each pin writes two nodes of both copy latches' DICE
rings through transmission gates and fights four pull-downs until the
latches flip. A din pin on a sg13g2_buf_1, launched 1 ns after an edge,
left both copies at 0 for every 1 at typ, fast and fs, and wrote it at
slow and sf. On a sg13g2_buf_2 both copies captured every value at all five
corners.

The setup and hold times at the pins are listed below, from the clk pin's
crossing of half the supply to the input's, for changes in both directions.
An input that changed at least the setup time before the edge gave the
access of its new value, and one that changed at least the hold time after
it gave the access of its old value. A negative setup time allows the
change after the edge. An access counts as right when the addressed word
line opens and the other stays under a tenth of the supply (addr), when a
write raises wen and stores its data with no sense enable or a read fires
sense enable with no wen (we), and when the word holds the data with hold
low (din). addr and din were measured on addr0 and din0.

========= ====== ======= ======= ======= ======= =======
Input     Time   typ     slow    fast    sf      fs
========= ====== ======= ======= ======= ======= =======
addr[3:0] setup  -37 ps  -38 ps  -37 ps  -37 ps  -37 ps
addr[3:0] hold   137 ps  217 ps  97 ps   177 ps  117 ps
we        setup  -37 ps  -38 ps  -37 ps  -37 ps  -37 ps
we        hold   137 ps  217 ps  97 ps   177 ps  117 ps
din[7:0]  setup  -21 ps  -20 ps  -21 ps  -21 ps  -21 ps
din[7:0]  hold   100 ps  179 ps  81 ps   159 ps  81 ps
========= ====== ======= ======= ======= ======= =======

The figures are schematic figures from `make input-timing` on the circuits
of commit b81a23f, with offsets in 20 ps steps, so each is a measured offset
that passed. An input launched by a flip-flop on the same clock edge must
arrive later than the hold time, clock skew included.

4 Operation and timing
======================

A read opens the addressed word line at the rising clock edge. Sense enable
has its own timing path and fires once the split has grown to about 150 mV
at slow. The read's word line closes once sense enable has risen, so the
cell stops discharging the low line. Each amplifier's decision is held in
its SR latch, and the C-element passes the value to dout only when both
amplifiers of the bit agree. A write drives both bit-line pairs from the two
data copies for one word-line pulse (Twl, 1.0 ns at typical). Every window
closes at the falling clock edge at the latest, and precharge, equalisation
and the amplifiers' reset take place while clk is low.

The timing figures are listed below. Access runs from the clock pin to dout
into 20 fF, with the slowest word written with a pattern and its inverse so
that every bit rises and falls.

====================================== ============= =================================== ========
Parameter                              Limit         Value                               Corner
====================================== ============= =================================== ========
Read access, clk pin to dout           at most 4 ns  2.533 ns at -40 C, 2.564 ns at 85 C slow
Least split at sense enable            28 to 200 mV  158.3 mV at -40 C, 153.0 mV at 85 C slow
Common-mode drop at sense enable       at most 80 mV 50.4 mV at -40 C, 48.5 mV at 85 C   slow
Calibration, reset release to cal_done at most 40    23 cycles                           all five
Cell flip time over half of Twl        at most 1.0   0.53 at slow, 0.50 at sf            slow, sf
====================================== ============= =================================== ========

All five are schematic figures with the sense pairs extracted, from the CI
run. The access row is judged at slow only, where the specification states
it.

5 Electrical characteristics
============================

The figures below are judged at the five corners of the table that follows.
Slow is cold for headroom, sf is the write-margin corner and fs the
read-disturb corner of the array.

====== ======= ======= ======== ==========
Corner Process Supply  Temp.    Parasitics
====== ======= ======= ======== ==========
typ    tt      1.20 V  27 C     typical
slow   ss      1.08 V  -40 C    worst case
fast   ff      1.32 V  85 C     best case
sf     sf      1.08 V  -40 C    typical
fs     fs      1.32 V  85 C     typical
====== ======= ======= ======== ==========

The main figures over the corners are listed below.

============================================== ============== ======================================= ========
Parameter                                      Limit          Value                                   Corners
============================================== ============== ======================================= ========
Write-read errors, checkerboard and inverse    0              0                                       all five
Alarms in unstruck writes                      0              0 (macro), 0 in 50 seeded slice samples all five
Supply current, 100 MHz, reads and writes      at most 0.6 mA 0.590 mA (logic included), random data   typ
Standby leakage a bit, clk held low (stretch)  at most 4 nA   30.8 nA, unmet                          fast
Stray enables through power-up and calibration 0              0                                       all five
Copy-to-copy skew, unstruck writes (reported)  none           at most 9.2 ps in 50 seeded samples     all five
============================================== ============== ======================================= ========

The supply current is the macro's own mean current over ten writes and ten
reads with the trims at zero (0.556 mA, schematic with the sense pairs
extracted) plus the calibration logic's current in its gated state after
calibration, from its synthesised netlist after the clock tree on the kit's
cell netlists (0.035 mA), both from the power bench in the CI run (design
notes, sections 6.10, 6.12 and 6.14). The power bench writes pseudo-random
data to words 3k mod 16, so 49 of the 80 data bits toggle from one write to
the next (about 60 %). With a checkerboard and its inverse written in turn
to words 0 to 9, so that every data bit and every dout toggles, the macro
drew 0.581 mA and the total with the logic was 0.616 mA, above 0.6 mA
(`make power-toggle` at typ on the circuits of commit b81a23f, schematic
with the sense pairs extracted, 0 read errors).

The leakage row is a stretch row, measured at fast and 85 C, where the
access devices of the 128 cells and the periphery leak most, and it is not
met. It holds with clk held low. With clk stopped high and we low, sense
enable stays on and the precharge stays off, and the same bench drew
1,493 nA a bit (`make leakage-clock-high` at fast on the circuits of commit
b81a23f, schematic with the sense pairs extracted, from an operating point
with clk high), about fifty times the figure above. The states of sense
enable and precharge are read from the control block's netlist.

6 Radiation behaviour
=====================

A strike on one storage node of a DICE cell is restored by the other three.
In hold, a 200 uA double-exponential pulse (0.04 ns rise, 0.38 ns fall) on
each of the four nodes in both states upsets no cell at any corner. In a
write, the two bit-line pairs are driven from two data copies, each a DICE
latch. The precharge of a write is released by wen, and after the write
pulse a keeper in each driver holds the lines while the alarm window is
open. The holding block compares the two pairs on the lines, and the two
copies of each bit at the drivers' data inverters and at the copy
latches' outputs with full-swing XORs. A
disagreement raises hold, which keeps the word line and the drivers on
until one chain delay after the disagreement ends, and registers the alarm
pin for the next cycle, so the core writes the word again.

The specified strike is a 100 uA, 200 ps pulse on every node of copy 1's
write driver, its data inverter and both copy-1 lines in both polarities
(write_strike), with onsets from the clock edge to 3.3 ns after it in 0.3 ns
steps, and on the four storage nodes and the output of the copy-1 latch
(write_strike_copy), with onsets from 0.5 ns before the edge to 3.4 ns
after it, in 0-to-1 and 1-to-0 writes. Strikes of four times the charge on
the data inverter, the local enable and the copy latch outputs are extra
cases that test the alarm. The results below are those of the CI run.

========================================== ======= ====== ====== ====== ====== ======
Figure                                     Limit   typ    slow   fast   sf     fs
========================================== ======= ====== ====== ====== ====== ======
Upsets, 200 uA strike in hold              0       0      0      0      0      0
Wrong writes, driver and line strikes      0       0      0      0      0      0
Largest line separation, specified strike  < 0.5   0.276  0.361  0.128  0.428  0.164
Strikes that made the copies disagree      >= 1    0      2      0      3      2
Missed alarms of those strikes             0       0      2      0      2      2
Struck writes left unstretched             0       0      0      0      0      0
Wrong writes, copy-latch strikes           0       0      0      0      0      0
Copy-latch strikes that made them disagree none    6      16     0      12     4
Missed alarms, copy-latch strikes          0       0      0      0      0      0
Held-copy checks failed                    0       0      0      0      0      0
========================================== ======= ====== ====== ====== ====== ======

The line separation is a fraction of the supply. Every figure is a
schematic figure from the CI run. The missed alarms are open items of the
specification's strike_alarm row (section 11): strikes of four times the
specified charge on copy 1's local enable inverter as wen rises. No
specified strike separated the lines by half the supply, every struck write
still wrote the right value, and every hold strike left the cell intact.

The plot below shows a struck write of 1 at typical: a strike on bl1 2.0 ns
after the clock edge pulls the copy-1 line to about half the supply after
the word-line pulse has ended, hold rises, the word line opens again until
one chain delay after the copies agree, and the alarm pin is high for the
next cycle (schematic, the write_strike deck at typ with its waveforms
written out, `make datasheet-plots`).

.. image:: struck_write.png

7 Calibration
=============

Calibration starts at the release of rst_n and takes 23 clock cycles. The
logic holds cal high, which blocks writes and makes every cycle a
calibration read: both lines of every pair are discharged together to the
common mode that a read has at sense enable, the equaliser opens, and sense
enable fires at the read's own delay, so each amplifier sees equal inputs at
the read's common mode. The search sets the sign first and then the four
magnitude bits from the most significant, each step one discarded and three
counted decisions with a majority vote. During the magnitude steps a half
unit is switched onto the side opposite the trim, so the search rounds to
the nearest code. All 16 amplifiers are searched together, the half units
are released, and cal_done rises.

The trim figures below come from the trim bench, which runs the search as the
logic does and then measures the offset at the read's common mode, on the
extracted sense pair with ten seeded mismatch samples at each corner and
both amplifiers of each sample (CI run).

================================== ============== =============== =============== =============== =============== ===============
Figure                             Limit          typ             slow            fast            sf              fs
================================== ============== =============== =============== =============== =============== ===============
Offset after the search            at most 4 mV   0.12 to 1.97 mV 0.12 to 1.27 mV 0.35 to 2.66 mV 0.12 to 1.27 mV 0.12 to 2.43 mV
Offset with the trim at zero       none           0.35 to 13.1 mV 0.12 to 11.2 mV 1.27 to 16.8 mV 0.12 to 11.7 mV 1.04 to 15.4 mV
Trim step, one magnitude code      1.5 to 2.5 mV  3.11 to 3.48 mV 1.99 to 2.28 mV 4.23 to 4.82 mV 2.19 to 2.50 mV 4.07 to 4.55 mV
Smaller full-scale trim            at least 30 mV 45.8 mV         29.4 mV         62.5 mV         32.4 mV         60.2 mV
================================== ============== =============== =============== =============== =============== ===============

The steps and ranges above are those of each amplifier; the rows judge each
sample's mean step and its smaller range. The step is judged at slow and
sf, where the input pair's overdrive and so the step are least and the
range binds. The largest mean step at sf is 2.50 mV, on the bound, and one
sample at slow has a range of 29.4 mV, so trim_range is not met (section
11). The logic bench (section 9) runs the same search around the
model's amplifiers.

The plot below shows the offset after the search against the offset with
the trim at zero at slow, from the model's equations of trim quantisation
and rounding with the model's step and with the trim bench's mean step, and
the trim bench's 20 amplifiers on the extracted pair (ten seeded samples at
slow, and the model bench at slow, both from the CI run of commit b4351a5;
`make datasheet-plots` makes the same plot from runs of its own).

.. image:: trim_transfer.png

8 Model
=======

The model (model/, Python with numpy and scipy) covers bit-line development,
offset spread, trim quantisation and rounding, and latch noise. Its
parameters come from block simulations that its bench runs at each corner
through the same netlists as the macro: the cell's read current against
line and word-line voltage (a DC sweep), the line's capacitance (an AC run
of a column with 16 cells, the precharge, the write driver, the sense pair's
input and the wire), the word line and sense enable of the control and
decoder (a transient), the threshold spread of the amplifier's pair devices
(40 copies each with the kit's mismatch and a fixed seed), the input pair's
noise density (`.noise`), and the trim unit's and latch nodes' capacitance.
The split at sense enable follows from C dV/dt = -I(V, V_wl(t)) from the
read's clock edge to sense enable. It is compared with the split that a read
slice of the macro (control, decoder, one column, the extracted sense pair)
gives on transistors, for both pairs of the bit. ngspice has no noise
analysis of a clocked circuit, so the decision noise is an estimate: the
pair's white input density over a bandwidth of 1/(2 T) for an integration
time T.

The model's figures at each corner are listed below, from the model bench
(`signoff sim` of the model bench at the five corners on commit b81a23f,
and the same figures in the clean-clone CI run of commit 040e2e8).
The transistor split is the lesser of the read slice's two pairs, schematic
with the extracted sense pair and the trims at zero, and the error is that
of the pair farther from the model. The read slice is one column, so its
split is not the whole macro's least split over 16 pairs, which at slow is
in section 4.

=================================== ========= ========= ========= ========= =========
Figure                              typ       slow      fast      sf        fs
=================================== ========= ========= ========= ========= =========
Split at sense enable, model        223.8 mV  182.8 mV  239.3 mV  165.4 mV  257.9 mV
Split at sense enable, read slice   220.6 mV  186.6 mV  234.2 mV  162.5 mV  259.6 mV
Model error (at most 15 %)          1.45 %    2.04 %    2.17 %    1.73 %    0.66 %
Offset spread, one sigma, model     8.25 mV   7.13 mV   9.14 mV   7.36 mV   8.97 mV
Trim step, model                    4.63 mV   2.79 mV   5.51 mV   2.86 mV   4.45 mV
Decision noise, model (estimate)    0.198 mV  0.146 mV  0.253 mV  0.151 mV  0.243 mV
=================================== ========= ========= ========= ========= =========

The model's trim step is 14 % to 49 % above every amplifier's step in the
trim bench at typ, slow, fast and sf, and inside the trim bench's range at
fs (section 7). The read failure probability at slow, from the model's
split, step, spread and noise, is 3e-222 ppm against the 1 ppm of the
specification's stretch row. The split exceeds the worst residual offset
by more than 100 times the noise, so the figure says only that a read does
not fail by offset and noise at this split.

The plot below shows the read of word 0 at slow on transistors, schematic
with the extracted sense pair, with the model's line (model bench at slow in
the CI run of commit b4351a5; `make datasheet-plots` makes the same plot
from a run of its own).

.. image:: read_slow.png

9 Calibration logic
===================

The calibration logic (rtl/sa_cal.sv) is a 16-lane sign-magnitude
successive-approximation search with one shared sequencer and a 5-bit code
for each amplifier. An integrated clock gate stops its clock once cal_done is
high. In the macro's benches it runs inside ngspice through d_cosim
(Verilator), and its 162 outputs enter the macro through sg13g2_buf_1 cells.

Its self-checking testbench (logic/sa_cal_bench.sv, Icarus Verilog) puts 16
amplifier models around the RTL. Each model decides from its offset, the
trim that the logic's outputs set and Gaussian noise, with the offset
spread, the trim step and the noise taken from the model at typical
(model/parameters_typ.json). It runs 20 seeded populations, the directed
offsets of (k + 0.3) and (k + 0.7) LSB of both signs, which must end at
codes k and k + 1, and offsets beyond full scale, with and without noise,
480 lanes in all, and checks every code, the 23-edge timing of cal_done and
cal, the half units and the hold of the codes after calibration. A reset
test (logic/sa_cal_unknown.sv) counts outputs unknown after reset, and a
planted fault (the half unit on the trim's own side) must fail the bench.

The logic goes through the stock OpenROAD flow scripts with sg13g2_stdcell by
flow/run_flow.py, timed at the kit's slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) Liberty with a 5 % derate at 100 MHz. The results are listed below.

====================================== ============== ============================
Figure                                 Limit          Value
====================================== ============== ============================
Failures of the logic bench            0              0 of 480 lanes
Outputs unknown after reset            0              0 in 229 samples
Setup slack, worst of slow and fast    at least 0 ns  1.786 ns (slow)
Hold slack, worst of slow and fast     at least 0 ns  0.127 ns (fast)
Routing and DRC violations             0              0
Core area (reported)                   none           23,442 um2
====================================== ============== ============================

The figures are from the logic and flow benches in the CI run, with the
clock tree built of 2x buffers (design notes, section 6.12). The cell area
and count of the flow before that tree, 14,493 um2 of the core (62 %) and
940 cells with the clock, hold and port buffers, are from own runs of
flow/run_flow.py, and the planted logic fault failed 8,033 checks of the
bench in the fault check of the CI run of commit 0d7a90e.

10 Layout
=========

One bit's sense pair, with both amplifiers, their trim arrays and half
units, the trim inverters, buffers and SR latches, is drawn by
layout/sense_pair.py from the kit's SG13_dev PCells. The matched devices are
split into units of two fingers placed A B B A between dummies, the p and n
trim arrays are mirror images about each amplifier's centre, and amplifier 2
is the mirror image of amplifier 1. The critical pairs (oa and ob, da and
db, bl and blb) run on nested tracks with the row's rail as a shield on both
sides. Every bench of the macro simulates the extracted pairs (capacitance
only), with each group of parallel fingers as one device (254 devices of
Magic's netlist as 130); the pair's own configuration judges Magic's
netlist as it is. The rest of the macro is not drawn and carries estimated
wire loads.

.. image:: sense_pair_layout.png

======================================== =================================================
Figure                                   Value
======================================== =================================================
Size                                     113.1 um x 65.0 um (7,352 um2)
Extracted wiring                         516 fF in all, about 24 fF on each latch node
Kit DRC deck                             no violation
LVS against cells/sense_pair.spice       matched, 162 devices and 29 ports
Offset after the search, pair alone      0.35 mV to 1.27 mV, ten seeded samples at slow
======================================== =================================================

These are figures of `signoff run signoff/sense_pair.toml` in the clean-clone
CI run of commit 0a74ca3; the pair's layout and its own bench have not
changed since. The own rule script (layout/rules.py) finds no violation of
LU.b or of the wide-metal spacing on Metal1 to Metal5.

11 Open items
=============

The items below are not met. Each stands in `signoff/pending` with its
best figure.

- strike_alarm: 2 missed alarms at slow, sf and fs, after three recorded
  attempts, all strikes of four times the specified charge on copy 1's local
  enable as wen rises. They delay one copy's falling line by about a line's
  fall time while the data nodes stay equal, so neither the copy XORs nor
  the line comparators, which must reject the unstruck copy skew, see them.
- strike_disagreement (a row of the project): no strike of write_strike made
  the copies disagree at typ and fast, and none of either bench at fast,
  after two recorded attempts.
- trim_range: 29.4 mV in one of ten samples at slow, with no attempt yet on
  this design; the unit leaves the sample spread no margin between this row
  and trim_lsb, whose largest mean step is 2.50 mV at sf.
- leakage (stretch): 30.8 nA a bit at fast against 4 nA.

The make target `crossings` ran each block's shortest bench at fast, 1.08 V
and 85 C on the circuits of commit 2258b9c. Its one failure is listed too:
a trim step of 3.46 mV and 3.50 mV there, above the 2.5 mV that the
specification judges at slow and sf.

The make target `power-toggle`, with every data bit and every dout
toggling, gave a supply current of 0.616 mA with the logic at typ, over the
0.6 mA that the power bench's pseudo-random data meet (section 5). It is
listed too.
