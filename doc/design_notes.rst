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

