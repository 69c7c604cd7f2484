=============
Design review
=============

1 Findings on the plan
======================

The plan of the macro was reviewed before design work, by reading and
arithmetic only, and a second reading of the plan added three cases (P1 to
P3). Each finding is kept below with its failing case, its severity, the fix or
the reason for none, and the test or run that covers it. A finding whose test
is not built yet says so, and its part stands on the pending list.

.. list-table:: Findings, fixes and covering tests
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A capacitor trim's step follows the input pair's overdrive, so a step of
       2 mV at slow grows to about 4 mV at fast, and one window of 1.5 mV to
       2.5 mV at every corner cannot hold together with the 30 mV range.
     - high
     - The unit is sized for 2.0 mV to 2.5 mV at slow and sf, where the range
       binds, on the drawn and extracted sense pair (design notes, section
       4.4). trim_lsb binds there and trim_lsb_reported prints the step
       elsewhere. A current-source tail was rejected, since its shared bias
       node would let one strike upset all 16 amplifiers.
     - Trim bench at every corner with 10 seeded samples on the extracted
       pair (rows trim_lsb, trim_lsb_reported, trim_range, residual_offset),
       and the drawn pair's own row residual_offset_drawn at slow.
   * - R2
     - A comparator-driven search truncates, so a 6.29 mV offset with a
       2.1 mV step ends at code 2 and leaves 2.09 mV, which with the other
       errors passes 4 mV.
     - high
     - A half unit is switched onto the side opposite the trim during the
       magnitude steps, so the search rounds. It is released at cal_done.
     - The logic bench (logic/sa_cal_bench.sv in Icarus, row logic_bench)
       runs the RTL around 16 amplifier models with offsets of k + 0.3 and
       k + 0.7 LSB of both signs for k = 0 to 14, which must end at k and
       k + 1, and seeded populations drawn from the model's spread.
       tests/test_sa_cal.py runs the same cases through d_cosim in ngspice,
       and the trim bench runs the search on the transistors.
   * - R3
     - Calibrating with the lines at VDD while a read senses about 50 mV lower
       moves a 30 mV trim by about 3 mV.
     - high
     - A first fix, word 0 open for a whole pulse with the equaliser on,
       pulled the pair 0.6 V to 1.2 V down, beyond what the equaliser could
       hold together (design notes, section 1.7). With the early sense point
       the drop needed is only tens of mV: the calibration read now holds the
       precharge on while word 0 opens, releases it for about a read's
       discharge time with the equaliser on, closes the word line, opens the
       equaliser and senses at the read's delay (L1).
     - The trim bench measures the read's common mode on its own one-bit
       read slice at its corner and judges the residual there, after a
       search through the calibration read (residual_offset, trim_lsb,
       trim_range, 10 samples).
   * - R4
     - A strike that flips a copy register holds the copies apart for the
       rest of the cycle, hold stays high past the next edge, and the next
       word is overwritten.
     - high
     - Every window and hold close at the falling clock edge, and the copies
       are held in DICE latches (see P1). The alarm pin tells the core to
       write again.
     - write_strike: one copy held wrong for a whole cycle, then reads of
       another word and of the struck word.
   * - R5
     - With the alarm gated by the word-line pulse, a strike late in the
       pulse reaches hold after the gate has closed, and the cell is left
       half written.
     - high
     - The alarm window awin opens with the write and closes about 0.8 ns
       after the pulse. hold keeps or reopens the word line and the drivers
       within the high phase.
     - write_strike onsets swept in 50 ps steps over the whole window and
       0.3 ns past it.
   * - R6
     - Zero-count figures pass at 0 when nothing was measured, or when no
       strike made the copies disagree.
     - high
     - Every zero-count figure is planned cases less confirmed cases, and a
       failed measure leaves its vector empty, which stops the control script
       and fails the run. write_strike prints how many strikes made the copies
       disagree, held to at least one by the project row
       strike_disagreement. The planted fault that cuts hold from wl_en and
       wen must fail strike_stretch.
     - Row strike_disagreement; tests of the bench scripts with garbled
       input.
   * - R7
     - With one write and one read the access bench may see no dout edge, or
       a false one from a latch left mid-rail.
     - medium
     - Word 15 is written with A and word 0 with its inverse, and they are
       read in turn, so every bit rises and falls. The worst of all edges is
       the figure, and a missing edge fails the run.
     - access bench; tests/test_macro_benches.py checks the worst pick in
       both orders.
   * - R8
     - About 120 flip-flops clocked at 100 MHz after calibration nearly double
       the supply current, unseen in a figure of the macro alone.
     - medium
     - An integrated clock gate stops the logic's clock at cal_done. The
       figure includes the logic's output buffers, and the power bench's
       post script adds the synthesised netlist after the clock tree, on the
       kit's cell netlists, in its gated state (design notes, section 5.7).
     - power bench (row supply_current). The gated logic draws 0.089 mA at
       typical (scripts/logic_power.py alone), over the 0.02 mA budgeted.
   * - R9
     - The plan listed 32 precharge instances for 16 pairs.
     - low
     - 16 precharge instances on 32 lines.
     - tests/test_make_array.py counts the precharge and driver instances on
       each line.
   * - R10
     - CI time was budgeted three to four times too low.
     - high
     - The function rows run without mismatch, the strike bench runs on a
       one-bit slice with 0.3 ns onset steps (the 50 ps sweep is the make
       target write-strike-sweep), and the access and power benches run
       with the trims at zero. The macro bench still costs about 84 CPU
       minutes at typical, more than the plan's 20. pivtol=1e-30 and
       xtrtol=7 (L11) bring every corner to about the cost of typical.
     - The macro bench took about 3,400 s of analysis a corner after the
       read path was rebuilt (README). The landing CI run of commit 6da8521
       took 6,970 s, and that of commit 083e1ea, the first with the drawn
       pair, did not finish within 120 minutes. The benches were reordered,
       the trim bench's column became its measured capacitance, the
       leakage deck got KLU, and the hold fault moved to a 13-cycle
       held-copy deck (design notes, section 5.1). The landing CI run of
       commit 228196f did not finish within 7,200 s; the macro's benches
       now simulate the extracted pairs with their parallel fingers merged,
       the write benches a slice of bit 0 alone, and the drawn pair's
       configuration and the tests run beside the macro's (design notes,
       section 6.15). The clean-clone CI run of commit f97eedb took 113.5
       minutes and 883 CPU minutes on 8 cores (section 6.19). The landing
       CI run of commit 94535d1 did not finish within 7,200 s, and the
       whole-macro decks now ask for KLU, a fifth less time at slow; the
       clean-clone CI run of commit d190b50 still took 7,600 s here
       (section 6.23). The landing CI run of commit cc2573f did not finish
       within 7,200 s either. The macro deck now takes chgtol 1e-13, which
       its counts alone see, and leaves 24 cycles for calibration, and the
       clean-clone CI run of commit 4ba2c3e took 5,926 s here with the same
       figures (section 6.24). The finding stays open against the 30-minute
       aim.
   * - P1
     - A strike flips a data-copy register during a write. Nothing reloads it
       in that cycle, so the drivers hold the two pairs apart until the
       falling edge and the cell may settle wrong.
     - high
     - Each data copy is a DICE latch, transparent while clk is low, whose
       struck node recovers within the write.
     - write_strike_copy strikes all four storage nodes of the copy-1 latch
       and its output with the specified pulse in both writes; no write was
       wrong at any corner.
   * - P2
     - The alarm is high only while the copies disagree and always low at the
       core's next rising edge, so the core never writes again.
     - high
     - The gated alarm sets a latch, which is registered onto the alarm pin
       at the next rising edge for one cycle and then cleared.
     - write_strike judges missed_alarms on the pin as sampled by clk.
   * - P3
     - Driver or XOR mismatch in a normal write raises the alarm without a
       strike, and a core that writes again never finishes.
     - high
     - The comparator rejects the copy-to-copy skew of a normal write, sized
       from the seeded-mismatch skew (section 2, L5).
     - Project row no_false_alarm on the macro bench at every corner, and
       no_false_alarm_mismatch on the write_quiet slice with 10 seeded
       samples at every corner.

2 Findings on the first landing
===============================

The first landing was reviewed by reading every cell, the logic, the benches
and their scripts, with a one-bit probe at slow cold and fast hot, a
one-column read slice and a profile of the whole-macro decks (findings L1 to
L12). Each is kept below in the same form as section 1.

.. list-table:: Findings on the first landing, fixes and covering tests
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - Sense enable came from the fourth slow stage of the word-line chain
       and fired at a split of 0.70 V (slow cold) to 1.23 V (fast hot), so
       the amplifier sensed 0.33 V to 0.64 V below the level at which the
       calibration searched.
     - high
     - Sense enable has its own timing path, a quarter-size copy of the
       wl_en gate and four gates, with a two-inverter buffer in each sense
       pair. The calibration read discharges both lines of every pair
       together through the equaliser to the read's common mode.
     - access bench prints min_split_mv and cm_drop_mv (rows least_split at
       least 28 mV, derived in the design notes, least_split_cold at most
       200 mV and read_common_mode at most 80 mV, at slow); the trim bench
       measures the read's common mode on its own one-bit read slice.
   * - L2
     - The 8 um by 0.4 um input pair kicked the floating high line down by
       0.40 V to 0.64 V during evaluation, harmless at a large split but
       inside the decision at 100 mV.
     - high
     - Input pair 6 um by 0.3 um, latch 8 um and 3 um by 0.2 um, lighter
       latch-node buffers.
     - The trim bench drives the inputs through the real floating column
       loads with the bench switch open before sense enable, so kickback is
       inside residual_offset; access bench at slow, both temperatures.
   * - L3
     - Sense enable rose in 409 ps at slow from one chain for 16 tails, and
       the amplifier took 0.7 ns to 0.8 ns to decide.
     - medium
     - A local sense-enable buffer in each pair and lighter latch nodes.
       The drawn pair adds about 24 fF of wiring to each latch node, and the
       local buffer was enlarged for its 60 fF of sense-enable wiring.
     - access bench at slow, both edges of every bit; with the extracted
       pairs 3.054 ns at -40 C and 3.047 ns at 85 C (clean-clone CI run of
       commit 0a74ca3).
   * - L4
     - A read kept the word line open 0.4 ns to 0.7 ns after the decision,
       discharging the low line below ground at fast hot.
     - medium
     - A read's wl_en falls once sense enable has risen. A write keeps Twl
       and its stretch by hold.
     - access and power benches.
   * - L5
     - awin opened four slow stages after the edge while the drivers switch
       with fast gates, so an early strike at fast hot got no alarm, and at
       slow cold every normal write's transitions fell inside the window.
     - high
     - awin opens two fast gates after ckr, ahead of wen, stays open while
       hold keeps wen on and closes at the falling edge at the latest. The
       comparator switches restored levels, with a rejection sized from the
       copy-to-copy skew of seeded-mismatch writes (77 ps at slow).
     - write_strike at all five corners with onsets from before wen to past
       the window; write_quiet with 10 seeded samples at every corner (rows
       no_false_alarm_mismatch, copy_skew, comparator_peak). In the
       clean-clone CI run of commit 6da8521 alarms were still missed at typ,
       slow and sf; a third attempt with two comparators a line pair was
       tried and reverted (design notes, section 2.7), and strike_alarm
       stays on pending after three attempts.
   * - L6
     - The specified 100 uA strike went only to nodes hardened against it,
       so it never made the copies disagree.
     - high
     - write_strike strikes the copy-1 data inverter, the four predriver
       outputs and both bit lines, and write_strike_copy the copy latch's
       four storage nodes and its output, each with the specified pulse;
       the strikes of four times the charge stay as extra cases.
     - Row strike_disagreement counts only the specified pulse's
       disagreements.
   * - L7
     - The trim bench printed the larger step of the pair, so a sample with
       one amplifier at 1.40 mV passed beside one at 1.60 mV.
     - medium
     - The printed step is the one farther from the window's middle,
       2.0 mV.
     - tests/test_trim_search.py with 1.40 and 1.60 mV and 2.40 and 2.60 mV
       in both orders, and missing or garbled figures, which must fail.
   * - L8
     - held_copy_errors, the write time and Twl were printed and never
       judged, and the held write was followed only by reads.
     - medium
     - Rows held_copy_errors (0), flip_ratio (cell flip time over half of
       Twl, at most 1.0 at slow and sf) and strike_stretch (struck writes
       with the word line closed while hold is high for over Twl). The held
       write is followed by a write and read-back of another word.
     - write_strike and write_strike_copy; the planted fault that cuts hold
       from wl_en and wen fails strike_stretch.
   * - L9
     - The start-up bench held rst_n low for the whole run, and every window
       is gated by rst_n, so it could not fail. Release into calibration was
       never run, and cal rose two edges after release and fell at the done
       edge while clk was high.
     - medium
     - The logic holds cal high from reset and moves it only at a falling
       clock edge. The bench ramps the supply under reset, releases it and
       runs through calibration into two reads, with the threshold at 20 %
       of the supply from the end of the ramp.
     - The macro bench at every corner counts early enables, runt pulses,
       and latches and alarm off the rails, as the start-up bench did
       before finding S6 moved them; tests/test_macro_benches.py runs its
       control block on made-up waveforms with one fault of each kind;
       tests/test_sa_cal.py and the Icarus reset test check cal in reset
       and its fall at the falling edge.
   * - L10
     - The leakage figure came from a .meas card, which is not a vector in
       the control block, and the logic's output buffers sat on the macro's
       supply.
     - low
     - A meas command after run, and the logic's buffers on a supply of
       their own.
     - leakage bench at fast (stretch row).
   * - L11
     - At slow cold the sparse solver's default pivot threshold ordered the
       matrix with 55 times the fill-in, so no whole-macro deck finished, and
       the co-simulated logic forced trtol to 1.
     - high
     - pivtol=1e-30 and set xtrtol=7 in the sign-off configuration, after a
       comparison with a trtol 1, reltol 1e-4 reference run (design notes).
     - The access bench at typical under both settings; the CPU time of the
       macro bench at every corner in the README, from the CI run.
   * - L12
     - The README's results mixed several commits and a slice bench.
     - low
     - Every figure in the results table comes from one `signoff run` of one
       commit, and each recorded make-target run is named beside its
       figures.
     - README results table against the clean-clone CI run of commit
       6da8521, from which every figure of the table comes; the two sweeps
       (macro with seeded mismatch, crossings) are named beside their own
       figures.

3 Findings of the second review
===============================

The second review measured the write path and the read path at the corners,
profiled CI's cost and tried the macro as a new user would (findings S1 to
S8), then read the revised plan for the drawn DICE cell, the compact sense
pair, the hardened logic, the shared paths and replica timing (findings S9
to S20, some with measurements on the schematic). Each is kept below in the
same form as section 1. A finding that later work takes names that work and
says that its test is not built yet.

.. list-table:: Findings of the second review, fixes and covering tests
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - In a write the precharge was released at the clock edge and wen rose
       0.78 ns (typ) to 1.25 ns (slow) later, so a strike on a floating bit
       line pulled it 0.67 V from its copy with no alarm.
     - high
     - In a write the precharge is released by wen: pre_n is a NOR2 of the
       precharge request and a NOR2 of the write's enable and wen, so it
       stays low until wen has risen. After the write pulse a 1.2 um keeper
       in each driver holds the lines while the alarm window is open
       (design notes, sections 6.1 and 6.5).
     - write_strike strikes both bit lines of copy 1 with onsets from the
       clock edge through the close of the alarm window, at five corners;
       row strike_separation.
   * - S2
     - The NOR2 pull-down predriver was struck on its enabling edge and
       copy 1's line lagged copy 2's by 60 ps, 0.84 V apart, inside the skew
       that the comparator rejects.
     - high
     - Pull-down predrivers NOR2 with 1.6 um n and 4.8 um p devices, local
       wen inverter 2.4/4.8 um with the wen driver doubled, the data
       inverter 1.0/2.0 um, so the specified strike holds every node of the
       path (design notes, sections 6.4 and 6.8).
     - write_strike at five corners, every node of copy 1's path in both
       polarities; row strike_separation (below half the supply) and
       write_errors; strike_disagreement counted over every strike, strong
       ones included.
   * - S3
     - A strike of four times the charge on a copy latch's output pulled the
       lines 0.61 V apart, just over the counting level, and the line
       comparators missed it.
     - medium
     - Full-swing XORs of each bit, one on the two drivers' data inverter
       outputs and one on the copy latches' outputs d1 and d2, through
       NOR4s and a NAND4, enter the alarm gate beside the line comparators
       (design notes, sections 6.6 and 6.14).
     - write_strike_copy at five corners with onsets from 0.5 ns before the
       edge through the copy latch's closing edge, strong cases kept
       (strike_alarm_copy); write_quiet with seeded mismatch and din
       changing near the edge (no_false_alarm_mismatch).
   * - S4
     - The drawn sense pair is thirty times its active area, with 24 fF on
       each latch node and 61 fF on the local sense enable, so access at
       slow is 3.05 ns against 2.36 ns on the schematic.
     - high
     - Taken by the later work that redraws the sense pair at the cell's
       pitch.
     - Not built yet.
   * - S5
     - trim_lsb missed at sf (2.40 mV to 2.58 mV) while the range at slow
       kept margin: the step was off centre, not too spread.
     - high
     - The step followed the read's common mode at sense enable, which
       mismatch in the small gates of the word-line and sense-enable paths
       spread from 40 mV to 105 mV at slow. Those gates were enlarged, the
       unit is 1.78 um, the trim inverters are four times wider so they
       hold their nodes during a decision, and the latch-node buffers are
       doubled (design notes, section 6.2).
     - trim_lsb and trim_range with 10 samples at every corner; the sense
       pair's configuration (DRC, LVS, extracted residual). In the
       clean-clone CI run of commit f97eedb, whose samples were drawn anew,
       the largest mean step at sf was 2.50 mV, on its bound, and one slow
       sample's range was 29.4 mV, so trim_range is on the pending list
       (design notes, section 6.19).
   * - S6
     - The start-up deck repeated the macro deck's first 291.5 ns, 55 to 95
       CPU minutes a run, and slice decks ran past their last measure.
     - medium
     - The start-up measures moved into the macro deck (row startup reads
       macro.stray_enables) and the start-up deck is gone; every slice deck
       stops at its last measure.
     - CI wall time and CPU minutes in the README; macro bench start-up
       rows at five corners.
   * - S7
     - The model's offset spread is 16 % to 36 % too high, from referral
       factors at a fixed gate bias.
     - medium
     - Taken by the later work on the compact sense pair, which measures the
       referral factors.
     - Not built yet.
   * - S8
     - The trim bench read the latch nodes for a decision not settled at its
       sampling point, and applied the column's capacitance twice.
     - medium
     - A late decision counts as a failure, the column is a plain
       capacitor, and the latch-node buffers settle within the sampling
       time.
     - Row trim_late_decisions at zero, 10 samples at every corner;
       tests/test_trim_search.py with late decisions in known slots.
   * - S9
     - A replica sense enable would fire at about 0.5 V of split at 16
       words.
     - high
     - Taken by the later work on replica timing and the 64-word macro.
     - Not built yet.
   * - S10
     - A replica-timed calibration read cannot be both equal and at the
       read's common mode.
     - high
     - The calibration read keeps its gate-chain order; word 0 now closes
       eight gates after st and the equaliser waits for it (design notes,
       section 6.3). The replica's own order is taken by the later work on
       replica timing.
     - Trim bench read slice (residual_offset); the replica part is not
       built yet.
   * - S11
     - The 64-word column slice does not fit CI.
     - high
     - Taken by the later work on the 64-word macro.
     - Not built yet.
   * - S12
     - Unstruck copy skew grows with the 64-word line load.
     - medium
     - Taken by the later work on the 64-word macro.
     - Not built yet.
   * - S13
     - Any two storage nodes of one DICE cell struck together flip it.
     - high
     - Taken by the later work that draws the DICE cell with its storage
       nodes apart.
     - Not built yet.
   * - S14
     - A read upset in one amplifier leaves dout stale with no flag.
     - medium
     - Taken by the later work on hardened logic and the read flag.
     - Not built yet.
   * - S15
     - 84 of the calibration logic's 123 state bits fail on a single upset.
     - high
     - Taken by the later work on hardened logic.
     - Not built yet.
   * - S16
     - One glitch on a voted reset or cal net still reruns calibration.
     - high
     - Taken by the later work on hardened logic.
     - Not built yet.
   * - S17
     - The read flag would fire on calibration reads.
     - medium
     - Taken by the later work on the read flag.
     - Not built yet.
   * - S18
     - A two-node bench on different cells cannot fail.
     - medium-high
     - Taken by the later work on the drawn DICE cell, with a same-cell
       bench.
     - Not built yet.
   * - S19
     - Hardened logic has no supply budget left.
     - high
     - Taken by the later work on hardened logic.
     - Not built yet.
   * - S20
     - A strike on an unselected row's gate writes that word.
     - high
     - Taken by the later work on the shared paths.
     - Not built yet.

4 Findings on the datasheet
===========================

A reading of the datasheet against the built macro found the case below.

.. list-table:: Findings on the datasheet, fixes and covering runs
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - A din pin on a sg13g2_buf_1 writes no 1, and inputs need up to 217 ps
       of hold, neither stated.
     - medium
     - Drive, setup and hold in the datasheet's pins section.
     - make input-timing at five corners.
