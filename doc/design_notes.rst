============
Design notes
============

1 Failures met and their fixes
==============================

Each design or bench failure met while the macro was built is kept here with
its cause and its fix, in the order in which it was met.

1.1 Delay stage parameter named ln
----------------------------------

The slow inverter of the pulse chains first took its channel lengths as
parameters ln and lp. ngspice read ln as its natural-logarithm function, so
every device of the stage failed to evaluate. The parameters are now lngate
and lpgate.

1.2 Benches simulated twice
---------------------------

A deck with a transient card and a control block that calls run was simulated
twice in batch mode, once by the control block and once more after it. The
whole-macro benches end their control block with quit.

1.3 Measures not visible to the control block
---------------------------------------------

Figures that sum many checks (errors, stray_enables) were first built from
.meas cards. Their results are printed but are not vectors in the control
block, so the sums failed. Every measure that a sum uses is now a meas command
inside the control block, after run, and a measure that finds nothing leaves
no vector, so the sum and the run fail.

1.4 KLU and the co-simulated logic
----------------------------------

With the KLU solver the whole-macro benches stopped at the first clock edge
with 'Timestep too small'. The same deck without KLU ran through. The benches
use the default sparse solver.

1.5 Start-up clock ahead of the supply
--------------------------------------

The first start-up bench ran the clock at full swing from time zero while the
supply ramped from 0 V, and stopped at the first clock edge with 'Timestep too
small' once KLU and a larger time step were in use. The clock now starts once
the supply is up, as a core's clock would. Both this change and the solver of
section 1.4 were made before the next run, so it is not known which one
mended it.

1.6 Supply node read as a parameter
-----------------------------------

The first whole-macro runs left the macro and the logic's buffers unpowered
with no warning. ngspice 45 reads every node from the 100th on of an instance
line as a parameter when a .param of the same name exists, so the supply
node vdd, node 202 of the macro's instance and node 181 of the logic's, became
an unconnected node of its own. The start-up bench passed on that dead macro.
The benches now name the supply node supply, and the logic's own test deck
fails if its supply node is named vdd.

1.7 Calibration read far from equal inputs
------------------------------------------

The first calibration read opened word 0 with the equaliser on, as the plan
has it. The cell's read current of several tens of uA discharged the pair by
0.6 V to 1.2 V within the 1 ns pulse, while the PMOS equaliser, its gate at
0 V and its source falling, turned off once the lines dropped. At sense enable
the two lines of a pair were about 0.4 V apart and near ground (macro bench at
typical, lines of bit 0 probed), so every amplifier decided the stored bit and
the search had nothing to trim. Ending the pulse early (at the read's sense
point) still left 0.4 V between the lines, because the word line lags its
enable by the decoder delay. The calibration read now keeps the word line
closed, so both lines stay equal at the precharge level. The trim bench
searches at that level and measures the residual at an estimated read common
mode, so the cost of calibrating away from the read's common mode is inside
the residual figure. The plan's fix of R3 is therefore not built, and R3 stays
open.

1.8 Whole-macro bench time
--------------------------

The macro bench at typical took 5,034 s of analysis on one core (run of the
first calibration scheme), against the plan's 10 to 20 minutes. The netlist
has about 5,060 MOS devices and 17,500 equations, and each Newton iteration
costs 27 ms to 40 ms, almost all of it in device evaluation. The access and
power benches therefore run with the calibration logic held in reset and the
trims at zero, which removes 27 cycles from each.

1.9 Operating point at sf
-------------------------

The macro bench at sf stopped before its first time point: the operating
point failed, and so did ngspice's transient fallback. At typical the same
deck needed source stepping after gmin stepping failed. The whole-macro
benches now ramp the supply from 0 V over 5 ns and start the clock at 11 ns,
so every run starts from the trivial operating point of an unpowered circuit.
A 30 ns run at sf then started cleanly.

1.10 Trim step at the read's common mode
----------------------------------------

The sense pair was sized with the search and the measurement both at 60 mV
below VDD, where 2 samples a corner met every trim row (trim step 2.2 mV and
range 32.6 mV at slow). Once the calibration read kept its word line closed,
the trim bench searched at the precharge level and measured at an estimated
read common mode of 0.3 V below VDD. There the input pair runs at a larger
overdrive and the capacitor trim moves the offset less: in the full sign-off
run with 10 samples the step fell to 1.27 mV at slow and 1.32 mV at sf, the
range to 18.3 mV and 19.2 mV, and the residual reached 4.28 mV at typical and
fast. The trim unit must grow by about 1.7 times for the read's common mode,
and the read's common mode at sense enable must be measured on the macro and
fed to the trim bench. Both are open (first attempt recorded here).

1.11 Start-up bench threshold
-----------------------------

The first start-up bench counted a line as enabled when it rose above 20 % of
the supply at any time from the middle of the supply ramp on. At sf the write
enable reached 0.26 V and sense enable 0.24 V (supply 1.08 V) while the supply
itself was still ramping, and the bench printed 2 stray enables although no
line was ever asserted (full sign-off run, schematic). The bench now watches
from the end of the ramp and counts a line above half the supply, the level at
which the next gate takes it as high.

1.12 Whole-macro decks at the slow corner
-----------------------------------------

At slow (ss, 1.08 V, -40 C) the whole-macro decks run about ten times slower
than at typical. In the full sign-off run the start-up bench, 160 ns of
simulated time, did not finish within its 30 minutes at slow while it took
about 4 minutes at typical, and the access bench at slow and -40 C hung in
gmin stepping of its operating point. The hold-strike and trim benches, which
hold one cell or one sense pair, ran normally at slow. The cause, the sparse
solver's pivot threshold, is given in section 1.15.

1.13 Leakage bench figure
-------------------------

In the full sign-off run the leakage bench at fast measured a mean supply
current of -3.2 uA over its idle window, with the logic's 162 output buffers on
the same supply, but printed no figure. Its mean current came from a .meas
card, whose result is not a vector in the control block (section 1.3). The
measure is now a meas command after run, and the logic's buffers sit on a
supply of their own. The bench then printed 17.2 nA a bit at fast (signoff sim
of the leakage bench at fast, schematic), above the stretch row's 4 nA, which
gates nothing.

1.14 Data-copy output stage and short disagreements
---------------------------------------------------

With the copy latch's output C-element at 0.8 um and 0.4 um, two 100 uA strikes
at onset 1.4 ns at slow left the copy lines 0.59 V and 0.69 V apart with no
alarm. The stage was doubled to 1.6 um and 0.8 um, after which no 100 uA
strike disturbs the copy node at typ, slow or sf (write_strike, 0.3 ns onset
steps, schematic). Every disagreement then comes from the bench's strikes of
four times the charge, and at slow four of them, at onset 1.1 ns just before
wen rises, keep the lines apart for only 150 ps to 190 ps. The comparator path
filters that pulse, so the alarm is missed although the write is correct.
A more sensitive comparator that still stays quiet in normal writes is open.

1.15 Solver settings of the whole-macro decks
---------------------------------------------

At ss, 1.08 V, -40 C the whole-macro decks start with the supply at 0 V, where
the off devices' conductances fall below the sparse solver's default pivot
threshold of 1e-13. The solver then orders the matrix around them with about
55 times the normal fill-in and keeps that order for the whole run, so each
factorisation takes seconds. With pivtol=1e-30 the start-up bench at slow
reached 96.8 ns of simulated time in under 3 minutes, where it had not
finished 160 ns in 30 minutes. Every deck now runs with pivtol=1e-30.

The co-simulated logic makes ngspice force trtol to 1 for the whole circuit,
and .options trtol is then ignored. set xtrtol=7 restores the usual value. The
access bench at typical was run twice, once with xtrtol=7 and once as a
reference with trtol forced to 1 and reltol=1e-4 (signoff sim of the access
bench at typ with each setting, schematic). The table below compares them.

.. list-table:: Access bench at typical, two solver settings
   :header-rows: 1

   * - Setting
     - access_ns at -40 C
     - access_ns at 85 C
     - errors
     - CPU time a run (s)
   * - trtol 1, reltol 1e-4 (reference)
     - 1.977
     - 2.227
     - 0
     - 880, 812
   * - xtrtol 7, reltol 1e-3
     - 2.005
     - 2.222
     - 0
     - 231, 230

The access time moved by 28 ps at most, 0.7 % of the 4.0 ns limit, and the
run took 3.6 times less CPU time, so every bench uses xtrtol=7. With both
settings the macro bench ran through at slow and at sf, with 0 errors, 23
calibration cycles and no false alarm, in 2,517 s and 2,632 s of analysis on a
loaded machine (signoff sim of the macro bench at slow and at sf, schematic,
commit 4494471). KLU was not
used, since it once stopped the co-simulated decks (section 1.4).

1.16 Start-up bench that could not fail
---------------------------------------

The first start-up bench held rst_n low for the whole run, and every window is
gated by rst_n, so it counted 0 by construction. Reset release into
calibration was never simulated, and there the logic raised cal two edges
after release and dropped it at the cal_done edge, while clk was high. The
accesses in those two edges were normal reads, and a late fall of cal at the
done edge could reopen the word line for the rest of the pulse.

The logic now holds cal high from reset and moves it only at a falling clock
edge, so every window sees a steady cal. The start-up bench ramps the supply
under reset, releases it and runs through calibration into two reads. It
counts, from the end of the ramp with the threshold at 20 % of the supply, any
window that opens before the first edge after release, any pulse on a word
line, wen, sae or hold that peaks between 20 % and 80 % in a later cycle, and
any sense-amplifier latch, C-element, data-copy latch, address latch or alarm
output left between 20 % and 80 % before release. At typical it counted 0 of
each in 665 s of CPU time (signoff sim of the startup bench at typ,
schematic).

2 Write path and strikes
========================

The write path is judged on a one-bit slice by three testbenches, all typed
by scripts/make_write_strike.py. write_strike strikes every node of the
copy-1 write driver (data inverter and four predriver outputs) and both copy-1
bit lines. write_strike_copy strikes the four storage nodes and the output of
the copy-1 data latch, keeps strikes of four times the charge on both copy
outputs as extra cases, and holds copy 1 wrong for a whole write, which is
followed by a write and a read-back of another word. write_quiet repeats
unstruck writes and runs with ten seeded-mismatch samples at every corner.
Every strike is the specified 100 uA, 200 ps double-exponential pulse, with
onsets from 0.5 ns to 3.8 ns after the clock edge in 0.3 ns steps. A node is
pushed away from the level it holds while the drivers are on. The other
polarity pushes a latch node, the copy output or the data inverter further
into its rail, and pushes a predriver output or a bit line toward the data
being written, so it is not run. write_strike takes about 17.5 CPU minutes a
corner and write_strike_copy about 8.

2.1 Alarm window on the slow chain
----------------------------------

awin opened four slow stages after the edge, while wen comes from fast gates,
so a strike early in the write saw no window. awin is now ckr and w and
(wen or not aclose). It opens two fast gates after ckr, stays open while hold
keeps wen on, and closes at the falling edge at the latest. Reads never open
it. The table below gives its edges in the unstruck writes of write_strike
(schematic).

========== ================================ ===================================
corner     awin opens before wen (ps)       awin closes after the word line (ns)
========== ================================ ===================================
typ        421                              0.92
slow       684                              0.90
fast       296                              0.91
sf         518                              0.86
fs         382                              0.95
========== ================================ ===================================

2.2 Comparator that passed a mid-rail line
------------------------------------------

The transmission-gate XOR passed the raw line of one pair to its output. A
strike on a predriver at the rise of wen left one line of pair 1 about 100 ps
behind pair 2 at typ, and the XOR output reached only 0.70 V, so the NOR fell
to 1.0 V and no alarm rose. At slow a line struck before wen floated to
0.15 V while the other pair's line sat at 0.64 V, and the XOR passed 0.42 V.
The XOR now switches restored levels (two inverters on each input, a
multiplexer of bn and br), so its output swings fully. The NOR's pull-downs
are 1.2 um against a 0.4 um pull-up stack and the NAND's pull-ups 1.2 um
against a 0.4 um pull-down stack, so a disagreement propagates fast and the
gates recover slowly, which stretches a short pulse. Both copies pass the
same inverters, so lines that fall together only give a glitch as long as
their skew.

The rejection was sized against the skew that write_quiet measures between
the falling lines of the two pairs with seeded mismatch, and against a run of
the holding block alone with ideal line waveforms (one pair's line falling
late, or sagging for 150 ps while the other pair's line stays at the rail).
The table below lists the least lag and the deepest sag that raised hold in
that run, and the largest skew of the ten samples.

========== =================== ==================== ==============================
corner     hold at a lag of    hold at a sag to     seeded-mismatch skew (ps)
========== =================== ==================== ==============================
typ        100 ps              0.45 vdd             20
slow       none up to 150 ps   none down to 0.4 vdd 77
fast       60 ps               0.50 vdd             9.4
sf         not run             not run              29
fs         not run             not run              11.5
========== =================== ==================== ==============================

No unstruck write raised hold or the alarm pin in any sample, and the
comparator's OR never rose above 1.8% of vdd in them. The skew of 77 ps at
slow keeps the rejection there above about 80 ps. At slow and sf the input
inverters switch only once a line is below about 0.3 V, because both devices
sit near threshold at 1.08 V and -40 C, so a line that sags to mid-rail is
not seen (section 2.4).

2.3 Pull-up predriver widened and reverted
------------------------------------------

The NAND predrivers of the output PMOS were widened from 0.6 um to 1.6 um to
keep a struck pull-up gate low. wen then rose 0.27 ns after the word line at
slow instead of 0.16 ns, the flip ratio at slow went from 1.08 to 1.35, and
three strikes at onset 1.7 ns went unflagged instead of four at 1.4 ns and
1.7 ns. The change was reverted.

2.4 Open items
--------------

Every struck write was correct at every corner. The alarm is still missed in
the cases below (write_strike, schematic). At slow and sf the struck pull-up
gate lets its high line sag to about 0.53 V, just past half of 1.08 V. At fs
a predriver struck as wen rises keeps the lines apart for less than the
comparator passes. Typ and fast have no missed alarm.

========== ============================= ================= ==================
corner     struck node, write            onset (ns)        lines apart (V)
========== ============================= ================= ==================
slow       pu 0-to-1, pub 1-to-0         1.4, 1.7          0.548 to 0.575
sf         pu 0-to-1, pub 1-to-0         1.1               0.549, 0.555
fs         pu, pd, pub, pdb              0.8               0.677 to 0.838
========== ============================= ================= ==================

In write_strike_copy the strikes of four times the charge on a copy output
as wen rises are missed in the same way, four at slow (onset 1.1 ns, lines
0.70 V to 0.94 V apart) and one at fs (onset 0.5 ns, 0.99 V). The specified
strikes on the latch and its output made no disagreement at any corner, and
the held copy passed every check.

The cell flips, all four nodes past half, 0.71 ns after the word line at slow
against half of Twl, 0.66 ns. wen rises 0.16 ns after the word line there, so
the drivers start late. The flip ratio is 0.90 at sf, 0.72 at typ, 0.52 at
fast and 0.60 at fs.

2.5 Hold cut from the word line
-------------------------------

With hold cut from wl_en and wen (tests/faults/cut_hold.patch), the
write_strike run at slow still wrote every word correctly, because one
copy's pair cannot upset the write while the other pair drives two nodes of
the DICE cell. write_strike therefore counts struck writes in which the word
line is low while hold is high for longer than Twl in total, and the fault is
aimed at that row (strike_stretch). Reopening a closed word line through
wl_en and the decoder took up to 0.72 ns at slow, so the first bound, half of
Twl, counted two correct writes there. Without the fault the longest such
time was 0.72 ns at slow, 0.38 ns at fast and 0.49 ns at fs. With the fault
eight writes at slow stayed closed for 2.41 ns to 2.47 ns.

2.6 Write enable behind the word line
-------------------------------------

wen drives 16 write drivers, about 60 um of gate, from a 1 um by 2 um
inverter, and at slow it rose 0.16 ns after the word line, so the cell flipped
0.71 ns after the word line against half of Twl, 0.66 ns (flip ratio 1.08).
The wen inverter is now 3 um by 6 um and its NAND 1.0 um by 1.2 um. The flip
ratio then fell to 0.60 at slow and 0.54 at sf, and the missed alarms of the
specified strikes to 2 at slow and 2 at sf (signoff sim of write_strike at
slow and sf, schematic).

2.7 Two-threshold comparator, tried and reverted (strike_alarm, attempt 3)
--------------------------------------------------------------------------

The input inverters of the comparator (0.3 um n, 1.6 um p) switch at 0.67 V
at typ, 0.57 V at slow, 0.77 V at fast, 0.62 V at sf and 0.72 V at fs (DC
sweep of the inverter alone), all above half the supply. A high line that
sags is seen, but a low line pushed up by a strike is not seen until it
passes that level, so copies more than vdd/2 apart through a rising line
were never flagged. Attempt 3 gave every line pair a second comparator whose
input inverters switch low (2.4 um n, 0.3 um p: 0.47 V at typ, 0.47 V at
slow), made the first one switch higher (0.3 um n, 2.4 um p: 0.69 V at typ,
0.58 V at slow), and gated the two ORs into the alarm through one OAI21
stage. The holding block alone, with one line of pair 1 moved by an ideal
ramp while every other line held still (ngspice, 5 ps steps, schematic),
raised hold in these cases (H: hold, -: none):

========== ============ ============ ============ ============ ============
corner     rise to      rise to      fall to      fall to      fall to
           0.55 vdd     0.6 vdd      0.45 vdd     0.5 vdd      0.4 vdd
           for 200 ps   for 200 ps   for 200 ps   for 400 ps   for 400 ps
========== ============ ============ ============ ============ ============
typ        - / H        - / H        H / H        H / H        H / H
slow       - / -        - / -        - / -        - / -        - / H
fast       - / H        - / H        H / H        H / H        H / H
sf         - / -        - / H        - / H        - / H        H / H
fs         - / H        - / H        H / H        H / H        H / H
========== ============ ============ ============ ============ ============

(first: the comparator as built; second: attempt 3.) In the clean-clone CI
run of commit 6da8521 the comparator as built missed these specified
strikes (write_strike, schematic); every write was correct:

========== ====================================== ============ ============
corner     struck node, pulled toward vss          onset (ns)   apart (V)
========== ====================================== ============ ============
typ        bl10, blb10                             0.5          0.667
typ        pull-down predrivers pd, pdb            0.8          0.837, 0.841
slow       bl10, blb10                             1.1          0.586, 0.583
sf         bl10, blb10                             0.8          0.616
========== ====================================== ============ ============

The write_strike bench with attempt 3 (signoff sim at typ and slow,
schematic) flagged the two bit-line strikes at typ but still missed 2 at typ
and 2 at slow. At typ both misses were strikes on a pull-down predriver at
onset 0.8 ns that made copy 1's falling line lag copy 2's by about 60 ps at
the switching levels, 0.77 V apart at most. A rerun of one of them with a
20 ps maximum step missed it too, so the miss is not an effect of the
bench's 0.5 ns step. At slow both misses were strikes on a copy-1 bit line
at onset 0.8 ns that left the lines 0.598 V apart. write_quiet with ten
seeded-mismatch samples at typ, slow and fs (and one at fast) raised no
false alarm with attempt 3; the skew was at most 28.4 ps and the OR peaked at
1.4% of vdd.

Attempt 3 was reverted. It did not meet the row, and the sixteen added
comparators made the slice benches slower: write_strike took 2,193 s at typ
against 1,542 s for the comparator as built under the same load (42% more),
and write_quiet 17% more. write_strike runs ten times in CI (five corners
and the hold fault at five corners), and the CI run of commit 6da8521
already took 6,970 s of the 7,200 s limit.

Why the row stays out of reach with this structure: at slow (ss, 1.08 V,
-40 C) an n device of 1 um by 0.13 um carries 2.5 uA at a gate voltage of
0.54 V and 230 uA at 1.08 V (DC sweep), so a line just past half the
supply drives the comparator's first inverter with about 1% of its full
current. With a variant of attempt 3 whose strong devices were 4.0 um, a sag
to 0.5 vdd held for 2.5 ns raised hold only after about 2.5 ns there. A
disagreement that ends within a few hundred picoseconds at mid-rail cannot
be resolved there by static gates on the lines, and at typ the
comparator must also pass the 15 ps to 28 ps skew of unstruck writes while
flagging a 60 ps lag. A comparator that senses the difference of the two
lines at a bias, rather than each line against a fixed level, is the next
structure to try; it is not built.

3 Read path at the small split
==============================

Sense enable has its own timing path. A copy of the wl_en gate at quarter
size, with its share of wire load, gives st at each rising edge of ckr in a
read or a calibration read, never in a write. Four gates in the control block
and a two-inverter buffer inside each sense pair then place the local sense
enable (sael) where the split has grown to about 100 mV to 150 mV at slow.
The read's word line closes once sae has risen, and a write keeps Twl and its
stretch by hold. Each amplifier has a smaller input pair, a short latch and
lighter latch nodes, and its tail and reset devices are driven by the pair's
own buffer.

A calibration read keeps the equaliser on, holds the precharge on until 11
gates after st, and closes word 0 through the same path one gate pair after
st. Between the precharge release and the word-line close, the one open cell
discharges both lines of each pair together through the equaliser, so the
pair reaches about the common mode that a read has at sense enable. The
equaliser opens four slow stages after st, and the calibration sense enable
follows it.

3.1 Sense point over corners
----------------------------

The table below gives the sense point on a one-column read slice (words 0
and 15 of one column with their line loads, the control block, the row
decoder, one sense pair and its C-element, no mismatch), read after writes of
1 and 0. Times are from the clock edge at the pin. The slice is a tuning deck
in the run folder, not a bench.

=====================================  =========  =========
figure                                 slow       fast
=====================================  =========  =========
word line at 50%                       1.236 ns   0.557 ns
local sense enable at 50%              1.426 ns   0.633 ns
split at sense enable                  153 mV     205 mV
read common mode below the supply      30-31 mV   47-49 mV
wl_en fall after sae rise              559 ps     246 ps
calibration common mode                21.0 mV    34.7 mV
calibration pair difference            0.31 mV    0.04 mV
=====================================  =========  =========

The calibration common mode is 10 mV (slow) and 12 mV to 14 mV (fast) above
the read's, and the difference left between a pair's lines is under a sixth
of the trim step. At typical, with the precharge released two gates earlier,
the split was 168 mV, between the two corners.

The access bench on the whole macro at slow gave the figures below (trims at
zero, no mismatch, command ``signoff sim signoff/regfile.toml access --corner
slow``).

============================  =========  =========
figure                        -40 C      85 C
============================  =========  =========
access_ns                     2.266      2.273
min_split_mv                  151.7      149.2
cm_drop_mv                    38.2       38.6
============================  =========  =========

The trim bench at the read's common mode gave the figures below (command
``signoff sim signoff/regfile.toml trim --corner CORNER``, 10 samples at slow
and 5 at sf and fast). Its read slice, with mismatch, split 148 mV to 205 mV
at slow and 192 mV to 233 mV at fast, with the common mode 38 mV to 75 mV and
67 mV to 89 mV below the supply.

==================  =================  =================  =================
figure              slow               sf                 fast
==================  =================  =================  =================
offset_mv           1.3 to 18.6        1.5 to 18.9        5.7 to 19.1
residual_mv         0.35 to 1.04       0.58 to 1.27       0.81 to 2.20
lsb_mv              2.05 to 2.36       2.18 to 2.38       3.62 to 3.81
range_mv            29.9 to 34.5       31.7 to 34.0       53.0 to 55.8
==================  =================  =================  =================

One sample at slow has a step of 2.05 mV and a range of 29.9 mV, under the
30 mV limit, while the largest step at slow is 2.36 mV. The range is about
14.6 steps in every sample, so the smallest step must reach 2.06 mV while the
largest stays under 2.5 mV, a window of 0.5 % to 5.9 % of growth. The unit
was widened from 0.40 um to 0.41 um. With 10 samples the unit of 0.41 um gave a step of
2.01 mV to 2.45 mV and a range of 30.1 mV to 35.6 mV at slow, and a step of
2.17 mV to 2.53 mV and a range of 32.4 mV to 37.3 mV at sf (signoff sim of the
trim bench at slow and sf, schematic). One sample at sf is 0.03 mV above the
2.5 mV limit. The step varies by about 25 % over the samples of slow and sf
together, as much as the window from 2.0 mV (where 15 steps reach 30 mV) to
2.5 mV, so no unit width meets both rows in every sample. A step that
varies less with mismatch is needed.

3.2 Least split at sense enable
-------------------------------

The least split that a read must have at sense enable is the sum of the
input-referred errors that the trim does not remove, divided by the weakest
cell's share of the nominal read current. The terms are listed below.

================================================  ========  ==============================
term                                              value     source
================================================  ========  ==============================
residual offset after trim, kickback included     4.0 mV    residual_offset limit
noise, 7 sigma of about 1.0 mV                    7.0 mV    estimate, no .noise run yet
drift of the trim's effect after calibration      6.0 mV    20% of a 30 mV correction
common mode of calibration against a read         2.3 mV    20 mV of difference (below)
sum                                               19.3 mV
weakest cell, 6 sigma of 5% read current          0.70      access and pull-down mismatch
least split                                       28 mV     19.3 mV / 0.70, rounded up
================================================  ========  ==============================

The trim's effect follows the input pair's overdrive. Between slow and fast
it changes by 1.7 to 2 times, so over temperature at one process about 20%
of the correction is assumed to move after calibration. The effect changed
by a ratio of 2.25 over 0.33 V of common mode in the first landing's sense
pair, about 4 a volt, so 20 mV of common-mode difference moves a 30 mV
correction by 2.3 mV. The cell's access device (0.3 um by 0.13 um) and
pull-down (0.45 um by 0.13 um) have threshold sigmas of 20 mV and 16 mV from
the kit's mismatch model, which at an overdrive of about 0.55 V at slow and
-40 C gives about 5% read current a sigma.

The project row least_split holds access.min_split_mv at slow to at least
28 mV at -40 C and 85 C. The row least_split_cold holds it to at most 200 mV
at -40 C, so that sense enable stays early, near the split that the
calibration read reproduces, and read_common_mode holds the common-mode drop at sense
enable to at most 80 mV.

3.3 Failures met
----------------

Sense enable 0.9 ns after the word line
   The first timing path copied the wl_en gate, the row gate and the
   word-line driver and added two slow stages. Behind the old six-gate sense
   enable logic, sael rose 0.93 ns after the word line at slow, at a split of
   1.06 V. Each gate costs about 95 ps at slow, so the copy was cut to the
   wl_en gate, the logic to four gates, and the slow stages were removed.

Sense point sensitive to the load on st
   With st at quarter size, 1 fF on st moves sense enable by about 25 ps and
   the split at slow by about 40 mV. Adding the calibration gates to st moved
   the split on the slice from 132 mV to 166 mV, and the wire load on st was
   cut from 3 fF to 2 fF to bring it back. The whole macro then split 177 mV
   at slow and -40 C (access bench), because its sae wire carries eight local
   buffers where the slice had assumed 14 fF for seven. The load on st is now
   1 fF, and the slice of the trim bench carries 28 fF on sae. The split at
   slow must be checked on the macro after any change on st.

Calibration pulse filtered by the row decoder
   Ending a calibration read's word line at st, through the wl_en gate, left
   a pulse of about two gate delays at wl_en. At slow it never reached the
   word line, while one gate delay more opened word 0 for 340 ps and dropped
   the common mode by 110 mV against a read's 51 mV. The calibration read
   therefore holds the precharge on while word 0 opens, and the discharge
   lasts from the precharge release to the word-line close. Both are single
   edges, so neither is filtered.

Precharge release that did not track
   A slow stage loaded with 17 fF released the precharge at slow in time
   (common mode 16.5 mV against a read's 2.6 mV), but at fast it released
   after the word line had closed, so the pair rose above the supply (-40 mV
   against 7 mV). The release now comes from a chain of standard inverters,
   which tracks the gates of the word-line path.

Lines above the supply at sense enable
   The precharge and equaliser gates rise at the start of a read and couple
   about 50 mV into the floating lines, so the read's common mode at sense
   enable is only about 30 mV to 50 mV below the supply. The read slice of
   the trim bench measures it with this coupling included.

Offset of the first small amplifier
   An input pair of 2 um by 0.2 um and latch devices of 1.5 um and 1 um by
   0.13 um gave a trim step of 5 mV, and at slow one amplifier's offset of
   about 75 mV was beyond the trim. The kit's threshold mismatch of 3.9 mV um
   for NMOS makes such devices several times worse than the 7 mV sigma that
   the trim can cover. With a 4 um by 0.3 um input pair and 6 um and 2 um by
   0.2 um latch devices, two samples at slow gave offsets of 7 mV to 24 mV
   with a step of 2.4 mV to 2.8 mV. The input pair is now 6 um by 0.3 um
   (about half the first landing's gate area), the latch 8 um and 3 um by
   0.2 um, and the trim unit 0.4 um. The root mean square of the offsets in
   the trim runs is 9.6 mV at slow, 10.4 mV at sf and 11.5 mV at fast, above
   the 7 mV that the plan assumes, so the 30 mV range is at risk in a larger
   sample count.

Decisions that remembered the one before
   With reset devices of 0.5 um on the latch nodes and 0.3 um on the input
   pair's drains, the heavier latch was not reset within the bench's 1.5 ns of
   low sense enable at slow. Decisions then depended on the one before: a
   trim of p8 on an 8 mV offset left 8.4 mV, and one pass of the offset
   measurement gave 1, 0, 0, 0, 0 on rising inputs. The reset devices are now
   1 um and 0.6 um, and the bench keeps sense enable low for 2.5 ns, still
   shorter than in the macro.

Unresolved decisions in the offset measurement
   With the first small latch, inputs within a fraction of a millivolt of
   the flip point were still resolving 2.3 ns after sense enable at slow, and
   the bench stopped on a half level. The bench now evaluates for 3.5 ns and
   samples at 3.3 ns. A read never senses near the
   flip point, since its split is over 25 times the residual.

1.17 Trims-at-zero benches held in calibration
----------------------------------------------

The access and power benches hold the calibration logic in reset, so that
every trim stays at zero and the 27 calibration cycles are skipped. Once the
logic held cal high from reset (section 1.16), every cycle of those benches
became a calibration read: writes were blocked and the access bench at slow
read 16 and 12 wrong bits at -40 C and 85 C with no dout edge to time (first
CI run of the merged read and write paths). The two benches now leave the
logic's cal output unconnected and drive the macro's cal through 200 ohm from
the bench. A first version held cal low from time zero, and the access bench
at slow and -40 C then stopped at 7.4 ns, during power-up, with 'Timestep too
small'. cal now follows what the logic does: high with the supply and through
reset, and low from the falling edge after release, as if calibration had
ended there.

1.18 Supply ramp at sf
----------------------

In the first CI run of the merged read and write paths the macro bench at sf
stopped at 4.9 ns, near the end of the 5 ns supply ramp, with 'Timestep too
small'. The same deck cut to 15 ns stopped at the same point with xtrtol=7 and
gear, and ran through with trap, or with gear and a 10 ns ramp. Every
whole-macro bench now ramps the supply over 10 ns, and the first 25 ns of the
macro deck at all five corners and of the access deck at slow and -40 C ran
through with it (truncated copies of the CI decks, schematic). The same run lost one
trim sample at sf, whose read slice stopped at 3.7 ns of its 5 ns ramp with
'Timestep too small' on clk. The read slice of the trim bench now ramps over
10 ns and releases reset at 10.5 ns, before its first clock edge at 11 ns.

1.19 Macro-mismatch sweep that ran the nominal rows
---------------------------------------------------

`make macro-mismatch` ran `signoff sim` of the bench named macro on a
configuration that includes signoff/regfile.toml, so it started the macro's
nominal rows at all five corners (about 55 CPU minutes each) before any
sampled run. The sweep's configuration now gives the same deck a bench name
of its own, macro_mismatch, whose only rows are the two sampled ones, and the
make target runs that bench. signoff asks for at least two samples in a
sampled row, so the sweep keeps two a corner.

1.20 Calibration word-line pulse short at fast and low supply
-------------------------------------------------------------

The crossing run (`make crossings`, fast at 1.08 V and 85 C, commit 6da8521,
schematic) found 23 runt pulses in the start-up bench's first seeded sample:
in every calibration cycle the calibration read's pulse on wl0 peaked at
0.75 V to 0.85 V, under 80% of the supply. It peaked at 0.96 V in the
nominal run there, 0.89 V in the second sample, and at 1.05 V or more at
the five corners of CI. The calibration read closes word 0 one gate pair
after st. The likely cause, not yet checked on the waveforms, is that at the
fast corner that pair closes the line before the word-line driver, slowed by
the low supply, has brought it to the rail. A line at 0.8 V still opens the
cell part-way, so the calibration read would discharge the pair less than a
read does. The fix is a close that waits for
the word line itself (or more stages in the fast case); it is not made yet
and the case is listed in signoff/pending.

4 Drawn sense pair
==================

The sense pair of one bit is drawn by layout/sense_pair.py from the kit's
SG13_dev PCells in five rows: the input pair with the tail devices, the n
latch with both trim arrays and the first buffer inverters, the p latch with
the resets, and two rows of trim inverters, buffers and SR latches with the
local sense-enable buffer in the middle. Amplifier 1 takes the left half and
amplifier 2 is its mirror image. Each row has a gate channel below it and a
source-drain channel above it, with a Metal2 track for each net, and a net
that leaves its channel climbs a Metal3 column. The matched devices are split
into units of two fingers around a drain of their own and placed A B B A
between dummies (B A A B in the n latch, with a dummy beside every unit). The
critical pairs (oa and ob, da and db, bl and blb) run on every other track of
a nest that is turned over from row to row, each track also covering its
partner's mirror image, with the row's rail as a shield on both sides.

The failures below were met while the layout was brought up, on working
versions of the layout and the schematic before commit 0a74ca3. Every figure
in this section is from `signoff sim` of the named bench on the extracted
pair of that version; every offset is the trim bench's offset before trim,
nominal (no mismatch).

4.1 Probes of the flat netlist
------------------------------

The extracted netlist is flat, with xa1/oa written xa1_oa, and the trim
bench's offset decks probed v(xdut.xa1.oa). The first run stopped with 16
measures missing. The bench now takes the latch nodes' names from the netlist
that it includes.

4.2 Rule failures of the first cut
----------------------------------

DRC found three kinds of error in the first cut. The pSD areas that the PCells
draw around neighbouring p devices stood 0.14 um apart (pSD.b, 0.31 um), so
one select area now covers each run of p devices. Tracks that carried a single
via were under the Metal2 area rule (M2.d, 0.144 um2), so a track is at least
0.6 um long. The kit's well tie draws a buried layer (nBuLay) around its
diffusion, and the ties at the inner ends of the two amplifiers' p rows stood
1.2 um apart against NBL.b (1.5 um), so a p row's inner tie is left to the
centre. Coordinates are snapped to the 5 nm grid.

4.3 Offset from the wiring
--------------------------

LVS matched from the first cut, but the extracted pair carried a large
offset with no mismatch at all. Each step below was measured at typ:

=========================================================== ===== =========== ===========
Layout                                                      unit  oa, ob      offset
                                                            (um)  (fF)        (mV)
=========================================================== ===== =========== ===========
first cut, columns at the block's edge                      0.41  20.5, 21.8  42.0
units with a drain each, nested tracks over equal spans     0.41  36.2, 36.8  9.4
nested tracks over their own spans, n latch B A A B         0.41  20.0, 20.5  1.7
trim arrays moved into the n latch row                      0.90  18.9, 19.6  9.6
free track between nest members, stubs to the far side      0.90  18.3, 18.6  18.9
sense enable in the middle of the nest                      0.90  18.8, 19.2  14.7
mirrored spans, rail shields, dummies beside every unit     0.90  29.0, 29.2  2.2
=========================================================== ===== =========== ===========

The capacitances are the wiring of amplifier 1's latch nodes in the extracted
netlist. Three causes were found. In the first A B B A row, the A device's
drains were two end strips and the B device's one shared strip, so oa had
1.2 um2 more junction than ob. Tracks stacked in one channel see different
neighbours, and a net's stubs run beside the neighbouring stubs up to its own
track, so the order of the tracks sets the coupling. The largest term was the
sense enable, which rises as a decision starts. Its track in the p latch's
gate channel coupled 0.6 fF more into ob than into oa (0.87 fF against
0.27 fF), because ob's track lay nearer to the reset devices' gates. With
the rail shields, sael couples 0.15 fF and 0.18 fF into oa and ob. The
remaining static difference between oa and ob is under 0.3 fF.

4.4 Trim step diluted by the wiring
-----------------------------------

The schematic carried an estimated 1 fF on each latch node. The drawn pair
carries about 24 fF of wiring there, and with the 0.41 um unit the step at
typ fell from 3.31 mV (schematic) to 1.50 mV, with a range of 22.5 mV. The
unit was widened in steps, each run at slow with ten seeded samples:

========= ==================== =============== ==================== ==================
Unit (um) Trim inverters       Step (mV)       Range (mV)           Residual (mV)
========= ==================== =============== ==================== ==================
2.7       0.15 um, every bit   1.83 to 2.35    26.2 to 34.5         0.12 to 2.89
3.3       0.15 um, every bit   2.38 to 3.04    34.3 to 43.1         0.12 to 4.75
3.3       scaled with the bit  2.74 to 2.99    38.7 to 44.4         0.12 to 2.20
2.7       scaled with the bit  2.55 to 2.74    37.7 to 41.0         0.35 to 1.51
========= ==================== =============== ==================== ==================

The first row is from seven of the ten samples and the others from six,
since each run was stopped once the next step was clear (signoff sim of the
trim bench, extracted pair).
Two samples of the 3.3 um unit with minimum trim inverters ended their
search one or two codes short (residual 4.28 mV and 4.75 mV). Each control
node carries the channel and junctions of its bit, about 6 fF a unit, and a
0.15 um inverter at slow needs about 5 ns to move eight units, while the
search changes a code 2.1 ns before the next decision. The inverters are
now scaled with their bit (0.8 um n and 1.6 um p for the eight-unit bit),
which also held the control nodes steadier during a decision and raised the
step. The unit was then brought back to 2.1 um, where the step at slow sits
nearest to the trim_lsb window with the range still above 30 mV.

4.5 Sense point moved by the drawn wiring
-----------------------------------------

With the drawn pair, the access bench at slow split 257 mV at sense enable
at -40 C and the common mode dropped 101.7 mV, both over their rows (200 mV
and 80 mV). The local sense-enable buffer's input with its wiring loads the
macro's sae line by about 6 fF a pair, against about 2 fF for the
schematic's buffer, so sae rose later. Upsizing only the local buffer's last
stage did not move the split (254 mV). The global driver of sae in the
control block was raised from 1.5 um and 3 um to 3 um and 6 um, with its
first stage from 0.5 um and 1 um to 0.8 um and 1.6 um, which brought the
split to 187 mV and the drop to 62 mV (access bench, slow, -40 C, extracted
pair with the 3.3 um unit). The trim bench's read slice now carries 54 fF
on sae for the wire and the other seven pairs, in place of 28 fF.

4.6 Decisions later than the SR latch's sampling point
------------------------------------------------------

The trim bench samples dec 3.3 ns after sense enable and first failed a run
wherever dec did not follow the latch nodes there. The first cut, with its
columns at the block's edge, failed that check at typ (dec at -0.02 V with oa
and ob 1.2 V apart). With the 2.1 um unit one seeded sample of ten at slow
failed it (dec at 0.81 V with the nodes 1.07 V apart, sample 3). The first
buffer inverter's 0.15 um pull-up had to charge about 11 fF of drawn wiring
on sa, which climbs through both latch rows. Moving the second inverters
into the latch rows beside the first did not shorten sa, and the pull-up was
raised to 0.3 um, which still switches only once oa or ob has fallen well
below the middle of the supply. The next run at slow still failed three
samples of ten (dec at 0.40 V with the nodes 1.08 V apart, in a search
deck) and a further run two (dec at 0.09 V with the nodes 1.07 V apart, in
the last pass of the offset measurement). Both kinds of deck place the
inputs at the flip point, where the heavier extracted latch nodes resolve
late enough that the SR latch has not caught up at the sampling point. The
decision is the latch nodes', so the bench now takes it from them wherever
dec does not yet follow resolved nodes, counts such slots and prints the
count. Unresolved latch nodes still fail the run. In the next run at slow
and sf (ten samples each) three samples at slow had one such slot each and
none at sf.

4.7 Wide lines facing each other
--------------------------------

The own rule script's first cases were taken against the kit's deck
(tables metal1, metaln and latchup of its run_drc.py) on small drawn
shapes. The deck flagged a wide Metal2 line 0.22 um from a thin one but
passed two wide Metal2 lines 0.22 um apart and two 12 um Metal3 lines
0.5 um apart, because it measures each line against its own wide parts
with shielding on, and a wide line's own edge hides it from its wide
neighbour. Its LU.b flags only N+ areas that lie wholly beyond the 20 um
reach. layout/rules.py turns shielding off and reports every part of N+
beyond the reach, so both cases fail there.

4.8 The pair's own row
----------------------

The first run of signoff/sense_pair.toml gave its row no value. Its trim
bench used the macro's read slice and column, whose blocks are not drawn, so
signoff judged only the schematic item, and that failed too because the
configuration did not list data_latch, which the control block uses. The
pair's own bench now runs the trim search on the drawn pair alone
(`trim_search.py --residual --alone`). Each line carries the column as one
25 fF capacitor, an estimate (12 fF of wire and about 13 fF of the sixteen
cells' access devices, the precharge and the write driver), and starts from
60 mV below the supply, the read's common mode at slow that the access bench
measures on the drawn pair. The macro's own trim bench keeps the read slice
and the column.

5 Model, logic and CI time
==========================

5.1 CI past its time limit
--------------------------

The landing CI run of commit 083e1ea did not finish within its 120 minutes.
The clean-clone run of commit 0a74ca3 here had taken 120.8 minutes (772 CPU
minutes on eight cores), and the CI machine was no faster. The logs of that
run show where the time went. signoff starts runs in the order of the rows,
so the 50 trim samples queued behind the five macro runs on the remaining
slots, and the start-up and write_strike_copy runs started only after about
3,000 s. The leakage deck at fast never left its operating point with the
default sparse solver (dynamic and true gmin stepping) and used its whole
time-out for no figure. The hold fault reran write_strike, the longest slice
deck (1,781 ns), at five corners after the spec check, about 1,350 s.

Three changes followed. The leakage deck asks for KLU, with which it
finished in about 3 minutes (21.8 nA a bit, signoff sim at fast). The trim
bench puts each line's column in its search and offset decks as one
capacitor, the column's capacitance measured by an AC run at the same corner
and common mode (23.1 fF a line at slow), which cut a sample from about 270 s
to about 100 s (signoff sim of two samples at slow each way, with steps of
2.32 mV to 2.38 mV and ranges of 34.3 mV to 35.6 mV in both). The seeded
draws then fall on other devices, so the offset of a given sample changes.
The hold fault first aimed at the held-copy check of write_strike_copy
(811 ns), which it failed at typical with the word line of the held write
closed (signoff sim of the patched copy). signoff runs a fault's corners two
at a time, so that still took about 24 minutes in the CI run of commit
b4351a5. The held-copy checks now run again on a deck of their own
(benches/held_copy.sp, 13 cycles, about 75 s a corner), judged by the
project row held_copy_alone, and the hold fault aims at that row: the
patched copy fails it with 1 check at typ and slow, the clean one passes
with 0 (signoff sim). Listing the benches longest first in the
configuration changed nothing, since the rows set the order.

KLU was tried for every deck and kept for the leakage deck alone. The macro
deck at sf ran through with it, 0 errors and 23 calibration cycles, but took
3,200 s of analysis against 2,973 s with the sparse solver, ten write_quiet
samples at typical took 137 s each either way, and the struck-write deck
took over twice as long. A maximum time step of 0.4 ns on the access deck
moved access by 11 ps and saved no time, so the decks keep their steps.

5.2 Model window taken from time zero
-------------------------------------

The model's first prediction of the split at typical was 2.5 V. The word-line
waveform of the timing deck starts at time zero and holds the write of word 0
before the read, so the integration took in the write's word-line pulse. The
line now starts at the supply at the read's clock edge, and the bench fails
if the word line is not low there. The prediction is then 253.2 mV against
254.4 mV on transistors at typical.

5.3 Latch hanging with equal inputs
-----------------------------------

The timing deck takes the amplifier's integration time from its latch node
with both lines held equal. At sf the node never fell to half the supply: the
latch hung near the middle for the rest of the window, and the measure failed.
The integration is now taken to end where the node passes 80 % of the supply,
where both nodes still fall together.

5.4 Trim step of the model
--------------------------

The model's trim step is a first-order estimate, dC/C times I_D/gm of the
input pair. With I_D/gm taken from the mismatch copies at a fixed 0.55 V
gate bias, it came out at 1.47 mV at slow and 1.46 mV at typical against
2.2 mV to 3.6 mV from the trim bench. Taken from the pair at the read's common
mode with 2 kohm drain loads, the pair left saturation at typical and the
step came out at 14.5 mV. The loads are now 500 ohm and noiseless, and C is
the latch node and the pair's drain together, since the branch current
discharges both before the latch regenerates. The datasheet compares the
model's step with the trim bench's at each corner. The logic bench takes the
step, the offset spread and the noise at typical from model/parameters_typ.json,
which `make model-parameters` writes from the model bench.

5.5 Model fault that the model tracked
--------------------------------------

The first planted model fault drew access device XMA4 at half width. The
second pair's split at typical fell only from 254 mV to 235 mV (8 %), inside
the 15 % of model_split, because the pull-down and the narrow device's own
threshold share the current. The fault now mistypes that device's length as
1.3 um, a slip of the decimal point, and the second pair's split falls to
63.9 mV against the model's 249.6 mV (signoff sim of the patched copy at
typical). The model takes its read current from the first pair's path and
judges both pairs, so it catches an asymmetric cell, not a change common to
all four access devices, which the block simulation follows.

5.6 Icarus and automatic tasks
------------------------------

The first logic bench passed with every offset at zero. Icarus's `$fscanf`
left the variables of an automatic task unchanged without an error. The
stimulus is now read into static variables, and the bench checks the sum of
what it read against the sum that the Python side wrote, so a silent read
fails. The planted logic fault showed it up.

5.7 Synthesised logic in ngspice
--------------------------------

The logic's gate netlist straight from synthesis has one and2 cell driving
about 119 clock pins, and its first ngspice run stopped at 146 ns with
'timestep too small' on clk. The netlist for the supply current is now taken
after the clock tree (4_cts.odb), 940 cells and about 9,000 transistors with
the clock buffers, the hold buffers and the port buffers. A run through the
whole calibration with a 20 ps step ran for over 28 minutes at typical
without finishing, longer than the macro's power deck. The power bench
therefore simulates the gated state alone: the cal_done register's output
is held high by the kit's tie cell, the logic is released from reset with
the clock running, and its mean current is taken over ten cycles. At
typical it is 0.089 mA (761 s of analysis, 100 ps steps), more than four
times the 0.02 mA that the plan allowed. Where it goes was not traced. The
clock still reaches the reset synchroniser, the cal register and the gate
itself in this state. The figure is added to the macro's own current as
power.idd_ma.

5.8 Reset budget of the flow
----------------------------

With rst_n given the same 4.0 ns input delay as dec, the routed logic had
0.49 ns of setup slack, on the reset's recovery check at the cal register,
which is clocked on the falling edge. The core releases reset from a
register of its own, so the constraint gives rst_n 2.0 ns, with a comment.
The routed logic then has 1.834 ns of setup slack at slow and 0.115 ns of
hold slack at fast (flow bench, `signoff sim`).

5.9 Header of the power bench's post script
-------------------------------------------

The clean-clone CI run of commit b4351a5 gave supply_current no value. The
power bench's post script read its models from the file that
SIGNOFF_HEADER names, and signoff sets that name for a deck bench's post
script too but writes the file only for command benches. The script now
reads the deck's own header from run.sp when the named file is missing, with
a pytest case for it. The same run's spec check took 4,858 s, with every
other row as in the datasheet.

5.10 Lower comparator threshold, tried and reverted (strike_alarm_copy, attempt 2)
----------------------------------------------------------------------------------

The copy-latch strike that is missed at typical is the strike of four times
the specified charge on the copy-2 output, pushing it up 0.5 ns after the
edge. It leaves the lines at most 0.608 V apart, and only briefly. The
comparator's input inverters (0.3 um n, 1.6 um p) switch at 0.672 V at typ
(DC sweep of the inverter alone), above that level. Attempt 2 gave them
1.0 um n and 0.6 um p, which switch at 0.553 V. In write_strike_copy at typ
(signoff sim, schematic with the extracted sense pairs) the strike was still
missed, with the lines 0.608 V apart, so the disagreement is too short for
the comparator's OR, not too small for its inverters. In write_strike at typ
the same change missed 4 alarms of 4 disagreements, against 4 of 6 before.
The change was reverted.

5.11 Stronger OR with the lower threshold, tried and reverted (strike_alarm_copy, attempt 3)
---------------------------------------------------------------------------------------------

Attempt 3 kept the inverters of attempt 2 (0.553 V at typ) and doubled the
parallel pull-downs of the comparator's four-input NORs from 1.2 um to
2.4 um, so that a shorter XOR pulse pulls the OR past half. In
write_strike_copy at typ (signoff sim) the strike was still missed, with the
lines 0.607 V apart at most, and no false alarm was raised. The change was
reverted. The bench counts a disagreement where a line pair is more than
half the supply apart while the drivers are on, and this strike passes that
level by 7 mV at its peak. With comparators against a fixed level, as in
section 2.7, such a case is told from the copy skew of unstruck writes only
by its size, which here is within the comparator's own threshold spread.

6 Write path, trim step and start-up
====================================

6.1 Write path under the specified strike, first cut
----------------------------------------------------

In a write the precharge was released at the clock edge while wen rose
0.78 ns (typ) to 1.25 ns (slow) later, so a struck bit line floated with no
driver behind it. pre_n became a NOR2 of the precharge request and wprn, a
NOR2 of the write's enable and wen, so a write keeps the precharge on until
wen rises. The local enable inverter became 0.6/1.2 um, the data inverter
1.0/2.0 um and the pull-down predrivers NOR2s with 3.2 um p devices, and the
alarm gained a full-swing XOR of the two data copies of each bit. On that
cut, write_strike (signoff sim, schematic, 236 struck writes, onsets in
0.3 ns steps from the clock edge to 3.3 ns) gave no wrong write at typ, slow
and sf, but the separation row failed everywhere: 0.532 of the supply at typ
(bit-line strikes at 2.10 ns, after wen has fallen, against the 0.6 um
precharge alone), 0.93 at slow and 0.83 at sf, where strikes on the local
enable inverter's output as wen rises (1.20 ns at slow, 0.90 ns at sf) held
one copy's drivers off or on early and missed the alarm (5 missed at slow,
4 at sf). The fixes of the enable inverter, the pull-down predrivers and the
line after wen falls follow in sections 6.4 to 6.8.

6.2 Trim step following the read's timing mismatch
---------------------------------------------------

With the 1.78 um unit the trim bench (signoff sim, 10 samples) missed both
trim rows: the step reached 2.515 mV at sf, and the range fell to 28.7 mV
at slow. The step fell by about 5.8 uV for each mV that the read's common
mode dropped below the supply, and that drop spread from 40 mV to 105 mV
over the samples at slow, so the step is not off centre but follows the
read's timing. A scratch copy of the trim bench's read slice, run for the
ten seeds at slow, put most of that spread in the clock-to-word-line path
(standard deviation 23 ps, from the 0.5 um NAND3 of wl_en and the row gates)
and less in the sense-enable path (about 7 ps each for clock to st and st to
the local enable). The wl_en gate (2.0/2.4 um), its sense copy (NAND3
2.0/2.4 um, inverter 0.8/1.6 um), the wl_en inverter (2.4/4.8 um), the
sense-enable gates (NAND2 1.6/2.4 um and 2.4/3.6 um, inverter 2.4/4.8 um)
and the sixteen row NAND3s (1.0/1.2 um) were enlarged, and st carries 2 fF,
which sets the sense point. On the same slice the common mode then spread
from 51 mV to 82 mV at slow. The trim bench then met every trim row at slow
and sf (signoff sim, 10 samples, schematic with the drawn pair): step
2.08 mV to 2.24 mV at slow and 2.28 mV to 2.48 mV at sf, range 30.3 mV to
33.1 mV at slow, no late decision.

The write path's line keepers (section 6.5) then added drain capacitance to
every bit line, and devices that move every sample's draw, and the read's
common mode at sense enable fell to 40 mV to 63 mV at slow and 28 mV to
49 mV at sf. The
step rose to 2.44 mV to 2.54 mV at sf, over the limit in two samples
(signoff sim on commit c594c85). The unit was narrowed from 1.78 um to
1.70 um, and the step moved by about half as much as the unit, since part
of a unit's effect is its fixed overlap. With the 1.70 um unit the trim
bench gave a step of 2.15 mV to 2.25 mV and a range of 31.5 mV to 33.6 mV
at slow, and a step of 2.37 mV to 2.48 mV and a range of 34.5 mV to 36.6 mV
at sf in nine samples, with no late decision; the drawn pair's own
configuration ended SIGNOFF PASS. The margins are small (5 % on the range
at slow, 1 % on the step at sf), and the step still follows the common
mode, so a change to the timing paths or the line loads, or a new draw of
samples, can move either row across its limit.

The read slice's supply ramp stopped gear integration with 'timestep too
small' on the clock node in one sample of ten, first near the end of a
10 ns ramp at slow, then during a 2 ns ramp at sf, and then, in the
clean-clone CI run of commit e23e587, near the end of a 5 ns ramp at slow
(sample 5), so that CI's trim rows at slow had no value. The clock node was
bare behind its 200 ohm source. It now carries 20 fF for the clock pin's
wire, a plain capacitor, so that no sample's draw moves. With it the read
slices of all three failing samples ran through, the common mode of a
sample that had run before moved by 0.7 mV, and the trim bench of CI's
sample 5 at slow gave a step of 2.27 mV, a range of 32.9 mV and a residual
of 0.12 mV (trim_search.py run by hand in that sample's folder).

A late decision was met once in ten samples at slow before the timing
change: an input 0.12 mV from the trip point held both latch nodes at
0.48 V for about 1.5 ns, where at 1.08 V and -40 C the latch devices are
barely on, and dec was mid-swing at the sampling point. None was met after
it, in 60 samples at slow and sf. The latch's weak regeneration at slow
remains, and the compact sense pair of later work, with far less wiring on
the latch nodes, is where it is cut.

6.3 Calibration read's word-line pulse at fast and 1.08 V
---------------------------------------------------------

The calibration read closed word 0 one gate pair after st, and at fast,
1.08 V and 85 C the pulse on wl0 peaked at 0.75 V to 0.85 V, a runt pulse.
Word 0 now closes eight gates after st, the precharge releases 15 gates
after st with 3 fF on the chain, and the equaliser opens once word 0 is low.
The macro bench cut after calibration (`signoff sim signoff/regfile.toml
macro --corner fast --at vdd=1.08 --samples 2` with the deck of
`make_macro_benches.py --calibration-only`) then gave no runt and no stray
enable and 23 calibration cycles, nominal and in both samples. The least
wl0 peak of any calibration cycle was 1.079 V before the read-timing change
of section 6.2 and 1.081 V after it (commit f1e4832).

A calibration read's common mode is set by gate chains, a read's by the
sense copy, and the two do not track over the corners. On a scratch copy of
the trim bench's read slice with cal raised, nominal, after the change of
section 6.2, the calibration read's common mode lay 18 mV (slow), 31 mV (sf),
77 mV (typ), 95 mV (fast) and 127 mV (fs) below the supply, against a read's
63 mV, 46 mV, 80 mV, 82 mV and 100 mV. Before that change it was 45 mV,
28 mV, 90 mV, 127 mV and 160 mV against 69 mV, 54 mV, 93 mV, 98 mV and
123 mV. At slow the difference of 45 mV is more than the 20 mV of the least
split's budget (section 3.2), which moves a 30 mV correction by about 5 mV.
A delay on the word-0 close lowers the calibration common mode at every
corner together (2 fF: 36 mV at slow, 159 mV at fs), so a gate chain cannot
centre it, and it is left for the replica timing of later work.

6.4 Enable inverter struck at its switching edge
------------------------------------------------

At slow, write_strike (signoff sim, corner slow, deck of commit 4ada01c)
gave a separation of 0.93 vdd and 5 missed alarms. Strikes on the local
enable inverter output (xwd1.wenb) at onset 1.20 ns, while wen is still
rising, held copy 1's pull-downs off or turned them on early, in both
polarities, and left the lines 0.90 vdd to 1.01 vdd apart. The 0.6/1.2 um
inverter has little drive with its input near mid-rail. It is now
2.4/4.8 um. The wen driver is doubled to match (XW1 2.0/2.4 um, XW2
6/12 um), and the slice's stand-in wen load is 181 fF. The pull-down
predrivers' n devices are 1.6 um instead of 0.8 um, for the predriver
strikes at 1.50 ns that gave 0.50 vdd to 0.52 vdd in the same run.

6.5 Line struck after the write pulse
-------------------------------------

In the same runs the bit-line strikes after wen had fallen gave 0.56 vdd to
0.64 vdd at typ (onset 2.10 ns) and 0.64 vdd to 0.71 vdd at slow (onset
3.00 ns). Only the 0.6 um precharge holds a line then, while the alarm
window is still open. Each driver now has a 1.2 um PMOS keeper on both
lines, turned on by keep_n from the control block once the pulse has ended
(kw low) and wen is low. keep_n is high in reads and calibration reads, so
the precharge and the read path are unchanged. A wider precharge was not
used because it would move the calibration common mode.

The table gives reduced decks of commit f7ba7a6, written from
make_write_strike.py's targets with chosen targets and onsets by a scratch
script that is not kept.

========== ======================================== ==================== ============
Corner     Targets and onsets                       Largest separation   Flip ratio
========== ======================================== ==================== ============
typ        bit lines, early strikes, 0.6 to 2.4 ns  0.310 vdd (2.10 ns)  0.373
slow       bit lines and strong db, 2.7 to 3.3 ns   0.365 vdd (3.00 ns)  0.497
========== ======================================== ==================== ============

The commands were `signoff sim signoff/regfile.toml write_strike --corner
typ -D strike_deck=build/x_typ1.sp --out build/runs/x_typ1` and the same
with slow and build/x_slow2.sp. Neither gave a write error or a missed
alarm.

6.6 Strong strike on the data inverter
--------------------------------------

At slow a strike of four times the charge on the data inverter output at
1.80 ns left the lines 0.90 vdd apart, and the alarm was missed. The copy
XOR compared the copy latch outputs, which the strike does not reach. It
now compares the data inverter outputs of the two drivers (db, a port of
write_driver), which are full-swing and static through the high phase. A
strike on a copy latch that changes its output reaches db as well.

6.7 Strike on a port node
-------------------------

Once db became a port, the bench's strike on xwd1.db named a node that no
longer existed inside the driver, so ngspice made a new top-level node
with only the current source on it. At typ the run stopped at 0.55 ps with
"timestep too small" on clk, and at slow the clock buffer never switched.
The data inverter strikes now name db10, and a test checks that every
struck node of the driver is internal and every other one is on an
instance.

6.8 Pull-down predriver struck as it rises
------------------------------------------

A reduced deck at slow of commit f7ba7a6 (enable inverter, pull-down
predriver and strong data inverter strikes at 1.05 ns to 1.80 ns,
build/x_slow1.sp, `signoff sim signoff/regfile.toml write_strike --corner
slow -D strike_deck=build/x_slow1.sp --out build/runs/x_slow1`) gave no
write error, 6 disagreements and a separation of 0.526 vdd. The strong data
inverter strikes left the lines up to 1.03 vdd apart, and every one raised
the alarm. The enable inverter strikes stayed below 0.526 vdd. Two strikes
were missed, both on a pull-down predriver at 1.35 ns while its output was
rising with wen (pulldown_true in a 1-to-0 write and pulldown_complement in
a 0-to-1 write), with the lines 0.526 vdd apart. The strike pulls the
output down against the NOR's series p devices, which were not changed.
The NOR2's p devices are now 4.8 um. write_strike on commit d367bf0
(`signoff sim signoff/regfile.toml write_strike --corner CORNER` at the
five corners, full deck, 260 struck writes) gave no wrong write and kept
every specified strike below half the supply: the largest separations were
0.314 (typ), 0.365 (slow), 0.122 (fast), 0.429 (sf) and 0.184 (fs) of the
supply. The same runs took 37 minutes each on a loaded machine.

6.9 Strong strike on the local enable
-------------------------------------

Once the specified strike no longer separated the copies, only strong
strikes were left to test the alarm, and at typ the strong data-inverter
strikes made no disagreement either. Strikes of four times the charge on
copy 1's local enable output were added at every onset. In the runs of
section 6.8 they made the only disagreements at slow and fs and two of three
at sf, and every one of them was missed: 2 at slow (onset 1.20 ns, lines
0.97 of the supply apart), 2 at sf (0.90 ns, 0.81) and 2 at fs (0.60 ns,
0.77). The struck enable holds one copy's whole driver off for about 0.3 ns
while both copies' data nodes stay equal, so the copy XOR sees nothing, and
the line comparators, whose rejection passes the unstruck copy skew, miss
the lagging line. At typ and fast no strike of the bench, strong ones
included, separated the lines, so strike_disagreement has no case there.
Both rows stay on the pending list. Comparing the two copies' local enables
would need a filter for their edge skew inside the window and is not built.

write_strike_copy at slow and sf (commit d367bf0) caught every
disagreement with no wrong write, and write_quiet with held_copy at sf
(10 seeded samples) raised no false alarm, with a copy skew of 1.5 ps to
8.1 ps. At typ, write_strike_copy missed one strike of four times the
charge on the copy latch output d10 at 1.30 ns in a 1-to-0 write, with the
lines 0.87 of the supply apart, which the XOR on the copy latch outputs had
caught before it moved to the data inverters. strike_alarm_copy stays on
the pending list with it. An XOR on both nodes of each copy is the next
attempt and is not built.

6.10 Supply current of the hardened write path
----------------------------------------------

The power bench of the clean-clone CI run of commit e23e587 printed the
macro's own mean current at typ as 0.554 mA, against 0.467 mA in the CI run
of commit 0d7a90e. The local write enables (2.4/4.8 um in 16 drivers) and
their doubled driver, the line keepers with keep_n, the stronger pull-down
predrivers and the larger read-timing gates of section 6.2 are switched in
every access or every write. With the logic's 0.089 mA of the earlier run
the total is about 0.643 mA, over the 0.6 mA of supply_current, which is on
the pending list. The enable inverters, which carry most of the added gate
area, are the first place to look: they must hold against the strike only
while wen is switching.

6.11 Comparator against a lagging line
--------------------------------------

The strong enable strikes of section 6.9 delay copy 1's pull-down by about
120 ps at slow (onset 1.20 ns), about the fall time of a line there. In a
saved run of the write-strike deck with that one onset (ngspice at slow on
commit dc31a35), the line comparator's XOR output peaked at 0.67 V of
1.08 V for about 100 ps, and the four-input NOR that follows fell only to
0.76 V, so the alarm never set. Two sizings of the comparator were tried
as attempt 3 of strike_alarm and reverted, on a schematic deck of the
strong enable strikes alone with onsets from 0 ns to 3.3 ns in 0.3 ns steps, written by
the bench's script. With the XOR's transmission gates at 1.2/1.2 um and its
restoring inverters at 1.0/2.0 um, the XOR peaked at 0.78 V and the NOR
fell to 0.75 V, and 2 strikes were still missed at each of slow, sf and fs
(`signoff sim`). NOR pull-downs of 2.4 um and 3.6 um on top of that loaded
the XOR's output more, and the NOR fell only to 0.85 V and 0.93 V (ngspice
at slow through the two missed writes). Because the disagreement lasts no
longer than a line's fall, an XOR of restored levels followed by an
integrating NOR cannot pass it while it rejects the unstruck copy skew at
slow. Comparing each copy's line directly with the other's restored level
in one stacked gate is the next design, and it is not built. strike_alarm
stays on the pending list after three attempts.

6.12 Clock tree of the calibration logic
----------------------------------------

The logic's 0.089 mA after calibration (the gated state of the power
bench's post script) was traced on the flow's netlist after the clock tree.
The gated tree is idle, but the free-running branch from clk to the reset
synchroniser, the cal register and the clock gate held eleven 8x buffers:
the root and its leaf buffers and seven delay buffers with which the tree
matched that branch's latency to the gated tree's. They toggle in every
cycle. With the tree built of 2x buffers (CTS_BUF_LIST), the same eleven
stages are 2x, and the gated state draws 0.0346 mA against 0.0893 mA
(`scripts/logic_power.py` at typ on the two synthesised netlists after
the clock tree, on the kit's cell netlists). The routed flow of
the 2x tree gave 1.786 ns of setup slack at slow, 0.127 ns of hold slack at
fast, no violation and a core area of 23,442 um2 (`flow/run_flow.py` on a
variant of its own), against 1.834 ns, 0.115 ns, no violation and the same
area with the 8x tree (flow row of the CI run of commit dc31a35). The
power bench at typ then gave 0.588 mA, the macro's own 0.554 mA and the
logic's 0.035 mA (`signoff sim`, 1,114 s for the macro deck and 530 s for
the logic's deck with KLU), so supply_current is met with 2 % to spare.

6.13 CI time of this design
---------------------------

The clean-clone CI run of commit dc31a35 ran with other simulations sharing
its cores for its first 100 minutes, and the macro bench stopped at its
100-minute limit at all five corners after 83 to 85 CPU minutes, so that
run failed and was ended at 131 minutes with the write-strike decks, the
power bench and the write_strike_copy decks still running. Its partial
logs and separate runs on an idle machine give the cost of each part:

.. table:: Cost of the main benches

   ====================  ==========================================  =================
   bench                 measured                                    CPU minutes a run
   ====================  ==========================================  =================
   macro, each corner    79 min at typ (CI of e23e587)               about 80
   write_strike          2,640 s at typ, 2,557 s at slow, 2,690 ns   about 43 to 44
   write_strike_copy     1,066 s at slow, 1,076 ns                   about 18
   power                 1,114 s deck and 530 s logic (KLU), typ     about 27
   trim, each sample     227 s at typ, 4 offset decks of 35 s        about 3 to 4
   write_quiet, sample   84 s at typ for 91 ns                       about 1.5
   model, hold_strike    68 s and 11 s at slow                       about 1
   ====================  ==========================================  =================

The times without a CI run named are `signoff sim` with fewer processes
than cores, on commit 5619fea or its circuits. With the trim's 50 samples, write_quiet's 50, the model, the access, hold
and power benches and the drawn pair's configuration, the whole check
needs about 1,100 CPU minutes, some 140 minutes on eight cores, over the
120-minute limit. The first 150 ns of the macro deck took 1,110 s on this
design against 1,017 s on commit 55df6fa (ngspice at typ, same load), so
the macro itself grew by about a tenth. The slice decks grew with the
strikes added in this work (write_strike from 1,781 ns to 2,690 ns).

Device evaluation dominates: in write_quiet the PSP load took 76 s of
84 s, with 31 % of the time points rejected. The slice holds 1,450
devices, of which the control (714, with its sixteen copy latches) and
the holding block's eight bits (460) carry most, though one bit is struck.
The macro holds about 6,000, of which the sixteen extracted pairs are
4,064: Magic extracts every finger, trim unit and dummy as a device of its
own (254 a pair, 64 of them trim capacitors and 18 dummies). Two changes
are planned, neither of which drops a row: a slice of one bit, with the
copy latches and comparators of bit 0 and the rest as loads, and fewer
drawn devices in the pair, which needs a study of the layout first.
Scaled by the device counts, they would save about 200 and 180 CPU
minutes, which would bring the check to about 95 minutes; that is an
estimate, not a run. KLU halves the logic's gated-state run (10.9 CPU
minutes against 23.6, the same 0.0346 mA), so its deck asks for KLU. For
the trim's offset decks and write_quiet it gave 62.5 s against 62.0 s and
155 s against 179 s, so those keep their solvers.

6.14 Copy XOR on both nodes of each copy
----------------------------------------

Attempt 3 of strike_alarm_copy adds a second full-swing XOR of each bit,
on the copy latches' outputs d1 and d2, beside the one on the drivers'
data inverters. Two more NOR4s take the eight new XORs, and a NAND4 of the
four NOR4s drives the alarm gate's copy input in place of the NAND2. The
strike of four times the charge on d10 at 1.30 ns at typ, which the
inverter XOR alone let through, now raises the alarm. All runs below are
`signoff sim` on the circuits of commit 0f76f5c, schematic, with the
drawn sense pairs extracted in the power bench.

write_strike_copy at the five corners gave no wrong write, no failed
held-copy check and no missed alarm, with 6, 15, 0, 12 and 4
disagreements at typ, slow, fast, sf and fs, so strike_alarm_copy is met.
write_strike kept its figures at every corner but one: the largest
separation under the specified strike at slow rose from 0.365 to 0.420 of
the supply, still under half, and the strong enable strikes are still
missed (2 at slow, sf and fs). write_quiet with ten seeded samples at each
corner raised no alarm, with a copy skew of 0.9 ps to 14.5 ps and a
comparator peak of at most 0.012 of the supply, and held_copy passed at
every corner. The power bench at typ gave 0.591 mA, the macro's own
0.556 mA and the logic's 0.035 mA. The macro bench, whose no_false_alarm row
sees the new XORs in every write, has not been run on this change.


6.15 CI over its limit: merged fingers and a one-bit write slice
-----------------------------------------------------------------

The landing CI run of commit 228196f did not finish within its 7,200 s, as
the cost table of section 6.13 foresaw. Two changes cut the work without
dropping a row, a corner, a sample or a strike.

The first is in the extracted sense pair that every bench of the macro's
configuration simulates. Magic writes each finger, trim unit and dummy as a
device of its own, 254 in a pair. scripts/merge_fingers.py writes them as
130: fingers that share their four nets, model, width and length become one
device with m fingers, and the 18 dummies with all four terminals on one net
go, since they carry no current or charge between nets. The kit's model
scales currents and charges with m and the threshold and mobility spread
with 1/sqrt(m), as for m fingers drawn apart, so the netlist is the same
circuit. Only the 4 nm width and 2 nm length spread is drawn once for the
group instead of once a finger. For the input pair, four fingers of 1.5 um
by 0.3 um a side, that raises the length term from about 0.3 mV to 0.6 mV of
offset at 0.15 V overdrive, beside 2.9 mV from the threshold spread of each
side, so the offset spread grows by about 1 % (an estimate, not a run).
Areas and perimeters are averaged over the group, because the junction model
is linear in them, and a finger that Magic gave no area, whose areas the
model computes itself, stays in a group of its own. The drawn pair's own
configuration keeps Magic's netlist as it is, so its residual-offset row
judges the unmerged extraction. Run side by side at slow with `signoff sim`
of the access bench on the circuits of commit 228196f (schematic with the
pair extracted), the two netlists gave access of 2.5301 ns and 2.5644 ns
(Magic's netlist) against 2.5333 ns and 2.5644 ns (merged) at -40 C and 85
C, least splits of 158.02 mV and 152.99 mV against 158.25 mV and 153.02 mV,
and common-mode drops of 50.75 mV and 48.90 mV against 50.39 mV and 48.49
mV. The CPU time fell from 1,062 s to 923 s for the access bench, from 361 s
to 209 s for two trim samples at typ, and from 822 s to 661 s for the macro
deck's first 150 ns.

The second is the slice of the write benches. It held the whole control
block with all sixteen copy latches and the holding block with the
comparators of all eight bits, although only bit 0 moves: 5,400 circuit
equations. The control block is now a control_core and the sixteen latches,
and the holding block eight holding_block_bit comparators and a
holding_block_core; the macro's netlist has the same devices and nets, and
its probes keep their names. The slice takes the core, the two latches of
bit 0, the comparators of bit 0 and the holding block's core with the other
bits' comparator outputs low, which is where they stayed before, with their
lines tied equal and their latches fed low. The clock pins of the other
fourteen latches are 49 fF on en and 40 fF on enb, from the charge that two
latches take at a clock edge at typical (8.4 fC and 6.8 fC). The row decoder
is likewise its predecoders and sixteen rows, and the slice takes the rows
of its two words; each input of the other fourteen row gates is 3.05 fF on
its predecode line and on wl_en, from the charge of four inputs at a 1.2 V
edge (14.6 fC). With the copy latches and comparators alone cut, the slice
had 3,020 equations against 5,400, and a write_quiet sample at typ took
50.5 s of analysis against 85.7 s (ngspice with rusage on the decks of
commit 2258b9c and of commit 228196f, one after the other). The largest separation of the copies' lines under the
specified strike at typ moved from 0.314 to 0.271 of the supply with the
clock pins as capacitors.

The drawn pair's configuration ran after the macro's, with its ten samples
on the eight cores; with one process it takes 13 minutes and 12.8 CPU
minutes (`signoff run signoff/sense_pair.toml -j 1` on commit 9e45390), so
it now runs beside the macro's configuration, as do the tests, and its
report follows the macro's.

6.16 Crossing run stopped at its first miss
-------------------------------------------

`make crossings` runs the crossing's benches and then the macro deck cut
after calibration. On the circuits of commit 2258b9c the first run missed
trim_lsb at fast and 1.08 V, as listed in `signoff/pending`, and make
stopped there, so the start-up counts were never run. The target now runs
both, keeps the failure and fails after them.

6.17 Operating point of a seeded slice sample at slow
-----------------------------------------------------

On the one-bit slice, sample 3 of write_quiet at slow stopped before its
first time point: the operating point failed through gmin stepping, source
stepping and the transient start, with every node at NaN, under KLU and the
sparse solver alike; the other nine samples ran. A gmin of 1e-10 did not
help. A resistance of 1e15 ohm from every node to ground (rshunt), 1 fA at
1 V and far below the leakage of any device, let it converge, and so did
1e12 ohm, so every slice deck now sets 1e15 ohm beside KLU.

6.18 Supply ramp of the macro deck at sf
----------------------------------------

The first clean-clone CI run on these circuits (commit a3e4f02) stopped the
macro deck at sf at 9.57 ns, 0.4 ns before the end of the supply ramp, with
a time step too small, and so failed the function row there; the run was
ended. The same deck to 15 ns ran through with Magic's unmerged netlist, with
the control block, holding block and row decoder as one level each, or with
rshunt of 1e15 ohm, and stopped without pivtol as with it. Since changes of
the netlist's form alone removed it, the failure is taken as the solver's
and not the circuit's. Every deck of the whole
macro (macro, access, power, leakage) now sets rshunt of 1e15 ohm, 1 fA at
1 V from each node to ground, as the slice decks do; the macro deck at sf
then ran the ramp through (ngspice to 15 ns).

6.19 Trim range at slow in a redrawn sample
-------------------------------------------

The clean-clone CI run of commit f97eedb took 113.5 minutes and 883 CPU
minutes on 8 cores (the macro bench 87 to 93 CPU minutes a corner, the
write-strike bench 27 to 30, the trim bench about 2 a sample). Its only
failure off the pending list was trim_range: sample 8 at slow gave 29.40 mV,
its second amplifier stepping by 1.99 mV, against at least 30 mV; the other
49 samples gave 30.3 mV and more, and trim_lsb's largest mean step was 2.50
mV at sf, on its bound. The unit had given at least 31.5 mV in the CI run of
commit dc31a35. Moving the copy latches to a level of their own reordered
the trim bench's devices, so every sample is a new draw, and the new draws
show that the unit leaves the sample spread no margin on either row: the
range at slow is about 15 steps, so it needs a step of 2.0 mV at slow, while
the step at sf must stay under 2.5 mV. trim_range is on the pending list
with this figure; a trim of more codes or a step that tracks less with the
overdrive is the next attempt.

6.20 Row sizes written twice
----------------------------

The slice decks first typed the row gate's and word-line driver's sizes
again beside the row decoder's own. The row decoder now names them as
row_decoder_gate and row_decoder_driver, which both the decoder and the
slice instantiate, in the decoder's old order of devices. Two seeded trim
samples at sf (`signoff sim`, extracted pair) gave the same figures as
before to the last digit (step 2.4074 mV and 2.3843 mV, range 35.1852 mV
and 34.9537 mV), and the macro deck at sf to 15 ns took 42.35 s against
42.28 s. The clean-clone CI run of commit f97eedb was made before this
change and has not been repeated on it.

6.21 Input drive, setup and hold, and the data of the supply figure
-------------------------------------------------------------------

The copy latch writes x1 and x3 of its ring from the din pin through 0.6 um
transmission gates, and each pin feeds both copies, so until db flips the
pin's driver fights four 0.3 um pull-downs with full gate drive. Every bench
drives its inputs through 200 ohm, which wins at every corner. In
`make input-timing` on the circuits of commit b81a23f (schematic), a
sg13g2_buf_1 launching data 1 ns after an edge left both copies at 0 for
every 1 at typ, fast and fs, and a sg13g2_buf_2 wrote every value at all
five corners. The same run stepped addr0, we and din0 in 20 ps offsets
around the edge in both directions. Falling changes were taken up to about
37 ps (addr0 and we) and 21 ps (din0) after the clk pin's edge at every corner,
rising ones up to 197 ps (addr0) and 159 ps (din0) at slow, so the hold
times there are 217 ps and 179 ps. The circuits were not changed, and the datasheet gives the drive and
the setup and hold times.

The power bench writes pseudo-random data, 49 of the 80 data bits toggling
from one write to the next. With every data bit and every dout toggling
(`make power-toggle`, same circuits, typ) the macro drew 0.581 mA and the
total with the logic was 0.616 mA, over 0.6 mA. The datasheet names the
data of its figure. With clk stopped high and we low, sense enable stays on
and the precharge off, and the leakage bench drew 1,493 nA a bit at fast
(`make leakage-clock-high`) against 30.8 nA with clk low.

6.22 Macro bench past its time-out
----------------------------------

The clean-clone CI run of commit 040e2e8 took 127 minutes on this machine
and ended SIGNOFF FAIL: ngspice had not finished the macro bench at any of
the five corners after its 100-minute time-out, against 87 to 93 CPU
minutes a corner in the CI run of commit f97eedb. The macro deck, its
cells and the solver settings are those of that run, and the landing CI of
commit b81a23f passed in 6,259 s. The benches that did finish took about
the CPU time of f97eedb's run (write_strike 152 CPU minutes over five
corners, the access bench 12 a corner), the other items gave the figures of
that run, and the drawn pair's configuration passed. With about 880 CPU
minutes on 8 cores the check needs at least 110 minutes, so a machine some
ten percent slower leaves no room within 120. The macro deck's cost is the
next cut, and none was made in this work.

6.23 KLU for the whole-macro decks
----------------------------------

The landing CI run of commit 94535d1 did not finish within 7,200 s. The
macro, access and power decks now ask for KLU, as the leakage deck already
did. The solver runs below are `signoff sim` on the circuits of commit
94535d1, schematic with the drawn pairs extracted. The first 100 ns of the
macro deck at slow, run side by side with rusage, took 618 s with the
sparse solver, 109 s of it in factorisations and solves, and 508 s with
KLU, 24 s of it, with 7,542 and 7,540 iterations and the same 1,407
accepted time points. The drawn pairs raised the macro to 18,325 equations, so the factorisation now weighs more than when
KLU took longer on the schematic macro (section 5.1). The same window ran
through with KLU at typ, sf, fast and fs, past the first clock edge where
KLU once stopped these decks (section 1.4). The access bench at slow with
KLU gave 2.5333 ns and 2.5644 ns at -40 C and 85 C, least splits of 158.25
mV and 153.02 mV and common-mode drops of 50.39 mV and 48.49 mV, the
figures of the clean-clone CI run of commit f97eedb.

Two more settings were tried on the same window and not kept. A largest
step of 1 ns instead of 0.1 ns took 507 s at slow with KLU. Trapezoidal integration
took 369 s at slow and 333 s at sf against 472 s and 468 s with gear, but
with xtrtol=7 it put the access bench at slow at 2.586 ns and 2.621 ns and
the common-mode drop at 74 mV and 76 mV. Reference runs with trtol 1 and
reltol 1e-4 gave 2.479 ns and 2.533 ns with trap and 2.481 ns and 2.535 ns
with gear, with drops of 43 mV and 44 mV, so gear at xtrtol=7 stays within
54 ps of them and trap at xtrtol=7 misses by up to 106 ps. Trap at xtrtol=3
came within 35 ps but saved only 7 % on the macro window.

The clean-clone CI run of commit d190b50 took 7,600 s here and exited 0:
SIGNOFF OPEN for the macro's configuration, every failure on the pending
list, SIGNOFF PASS for the drawn pair's, and 320 tests passed. That is over
CI's 120 minutes. Its spec check alone took 7,211 s. The macro bench ran
5,255 s to 5,359 s a corner with 0 errors, 23 calibration cycles, no false
alarm and no stray enable, and every other figure is that of the CI run of
commit f97eedb (supply current 0.5904 mA against 0.5903 mA). KLU saved less
under full load than in the windows, and the slice decks, which did not
change, took about a tenth longer than in f97eedb's run. The table below
sums the elapsed time that ngspice printed for each bench in that run.

.. table:: ngspice time of the CI run of commit d190b50

   ===================  ====================  ===========
   bench                runs                  CPU minutes
   ===================  ====================  ===========
   macro                5                     442
   write_strike         5                     167
   trim                 50 samples            103
   write_strike_copy    5                     65
   write_quiet          50 samples            52
   access               2                     19
   power                1, logic not counted  17
   faults               4                     7
   held_copy            5                     6
   hold_strike          5                     1
   ===================  ====================  ===========

The model, logic, leakage and flow benches and the drawn pair's
configuration print no such time and are not in the table. The 879 minutes
in it, on 8 cores, leave no room within 120 minutes on this machine, so the
check needs about a quarter less. The five macro runs are half of it, and
their cost is transistors times Newton iterations, so the next cut must
come from fewer macro runs or fewer iterations.

6.24 Charge tolerance of the macro deck
---------------------------------------

The landing CI run of commit cc2573f did not finish within 7,200 s. The
first 100 ns of the macro deck at slow were run again side by side with
rusage (`signoff sim` on the circuits of commit cc2573f, schematic with the
drawn pairs extracted). The default settings rejected 262 of 1,669 time
points, with 7,540 iterations. A looser Newton test left them unchanged
(vntol 1e-5 and 1e-4, abstol 1e-10: the same 1,407 accepted and 262
rejected points, 7,277 to 7,508 iterations). The truncation test holds
each charge to a tolerance of reltol times the larger of the charge and
chgtol (1e-14 C by default), and raising that floor removed the
rejections. chgtol 3e-14 gave 1,169 accepted and 45
rejected points (6,057 iterations), and chgtol 1e-13 gave 1,134 and 6
(5,617 iterations, a quarter fewer). The step then sits at the 0.1 ns
largest step for most of the run. Trapezoidal integration with either
value took 5,740 to 5,835 iterations, so gear stays.

The looser tolerance costs accuracy, so it goes where only counts are
judged. The access bench at slow with chgtol 1e-13 gave 2.604 ns and 2.636
ns at -40 C and 85 C, least splits of 160 mV and 145 mV and common-mode
drops of 65 mV and 69 mV, against 2.533 ns, 2.564 ns, 158 mV, 153 mV, 50
mV and 48 mV with the default and the reference of section 6.23 (2.481 ns,
2.535 ns, 43 mV and 44 mV). The access, power and leakage decks therefore
keep the default, and the macro deck alone, whose figures are read errors,
calibration cycles, false alarms and start-up counts, takes chgtol 1e-13.
Wider uses failed. A largest step of 0.5 ns on top of it stopped the
access deck at 42 ns with "timestep too small". chgtol 1e-13 stopped
write_strike_copy at slow at 603 ns in the same way, and on write_strike at
slow it moved the largest separation from 0.361 to 0.403 of the supply and
gave a flip_ratio of 1.2e9, a measure gone wrong, so the slice decks keep
the default.

The macro deck also starts its accesses after 24 cycles of calibration
instead of 27. Calibration takes 23 (its cal_done counts them), so one idle
cycle stays before the first write, and the run is 30 ns shorter. The whole
macro deck at the five corners (`signoff sim`, five runs side by side with
up to six slice runs beside them) gave 0 errors, 23 calibration cycles, no
false alarm, no stray enable and no start-up count at every corner, with
3,288 s to 3,600 s of analysis a corner (3,600 s at slow), against 5,255 s
to 5,359 s a corner in the CI run of commit d190b50 under the full load of
CI. The calibration-only deck of `make crossings` is the same deck cut after
calibration, so it takes the same setting; `make crossings` was not run
again.

The clean-clone CI run of commit 4ba2c3e took 5,926 s here and exited 0:
SIGNOFF OPEN for the macro's configuration, whose only failures are
trim_range, strike_alarm and strike_disagreement on the pending list,
SIGNOFF PASS for the drawn pair's, and 322 tests passed. The macro bench
took 3,054 s to 3,356 s of analysis a corner, with the function figures
above, and every other figure is that of the CI run of commit d190b50
(access 2.5333 ns and 2.5644 ns, supply current 0.5904 mA, leakage 30.85
nA a bit, trim_range 29.40 mV). The table below sums the elapsed time that
ngspice printed for each bench in that run.

.. table:: ngspice time of the CI run of commit 4ba2c3e

   ===================  ====================  ===========
   bench                runs                  CPU minutes
   ===================  ====================  ===========
   macro                5                     265
   write_strike         5                     163
   trim                 50 samples            83
   write_strike_copy    5                     72
   write_quiet          50 samples            53
   power                1, logic not counted  19
   access               2                     16
   faults               5                     7
   held_copy            5                     6
   hold_strike          5                     1
   ===================  ====================  ===========

The 686 minutes in it are 193 fewer than in the run of d190b50, 177 of
them in the macro bench. The run ends about 21 minutes inside CI's 120
minutes here. The CI runs of commits f97eedb and d190b50, whose benches
differed only in the whole-macro decks' solver, took 113.5 and 127 minutes
here, so that margin is not wide. The strike and trim benches, now more
than half of the time, are the next cut.
