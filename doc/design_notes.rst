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
hold one cell or one sense pair, ran normally at slow. The cause is not found
yet. It is open, and the rows that need a whole-macro run at slow are on the
pending list.

1.13 Leakage bench figure
-------------------------

In the full sign-off run the leakage bench at fast measured a mean supply
current of -3.2 uA over its idle window (about 25 nA a bit, above the stretch
row's 4 nA, with the logic's 162 output buffers on the same supply), but the
control script then found no vector for the measure and printed no figure.
The cause is not found yet. The stretch row gates nothing and stays open.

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
