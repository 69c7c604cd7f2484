=============
Design review
=============

1 Findings on the plan
======================

The plan of the macro was reviewed before design work, by reading and
arithmetic only, and a second reading of the plan added three cases (S1 to
S3). Each finding is kept below with its failing case, its severity, the fix or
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
       binds. trim_lsb binds there and trim_lsb_reported prints the step
       elsewhere. A current-source tail was rejected, since its shared bias
       node would let one strike upset all 16 amplifiers.
     - Trim bench at every corner with 10 seeded samples (rows trim_lsb,
       trim_lsb_reported, trim_range, residual_offset).
   * - R2
     - A comparator-driven search truncates, so a 6.29 mV offset with a
       2.1 mV step ends at code 2 and leaves 2.09 mV, which with the other
       errors passes 4 mV.
     - high
     - A half unit is switched onto the side opposite the trim during the
       magnitude steps, so the search rounds. It is released at cal_done.
     - tests/test_sa_cal.py runs the logic in ngspice through d_cosim with
       offsets of k + 0.3 and k + 0.7 LSB of both signs, which must end at k
       and k + 1. The trim bench runs the same search on the transistors.
   * - R3
     - Calibrating with the lines at VDD while a read senses about 50 mV lower
       moves a 30 mV trim by about 3 mV.
     - high
     - The planned fix (word 0 read with the equaliser on, so both lines fall
       to the read's common mode) failed on transistors: the cell discharges
       the pair by several hundred mV within the pulse and the PMOS
       equaliser cannot hold the lines together (design notes, section
       1.7). A calibration read now keeps the word line closed and searches
       at the precharge level. The finding stays open.
     - The trim bench searches at the precharge level and measures the
       residual at an estimated read common mode (0.3 V below VDD), so the
       error is inside residual_offset. The recorded comparison and a
       calibration at the read's common mode are pending.
   * - R4
     - A strike that flips a copy register holds the copies apart for the
       rest of the cycle, hold stays high past the next edge, and the next
       word is overwritten.
     - high
     - Every window and hold close at the falling clock edge, and the copies
       are held in DICE latches (see S1). The alarm pin tells the core to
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
       wen is not built yet (pending).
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
       figure includes the logic's output buffers now. Its synthesised
       netlist is not built yet (pending).
     - power bench.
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
       minutes at typical, more than the plan's 20, so the finding is open.
     - The macro bench at typical took 5,034 s of analysis on one core. A
       whole CI run was not timed yet (pending).
   * - S1
     - A strike flips a data-copy register during a write. Nothing reloads it
       in that cycle, so the drivers hold the two pairs apart until the
       falling edge and the cell may settle wrong.
     - high
     - Each data copy is a DICE latch, transparent while clk is low, whose
       struck node recovers within the write.
     - write_strike strikes a storage node inside each copy latch as well as
       the copy node.
   * - S2
     - The alarm is high only while the copies disagree and always low at the
       core's next rising edge, so the core never writes again.
     - high
     - The gated alarm sets a latch, which is registered onto the alarm pin
       at the next rising edge for one cycle and then cleared.
     - write_strike judges missed_alarms on the pin as sampled by clk.
   * - S3
     - Driver or XOR mismatch in a normal write raises the alarm without a
       strike, and a core that writes again never finishes.
     - high
     - The XOR switches only on a real disagreement and awin opens after the
       drivers have settled.
     - Project row no_false_alarm on the macro bench at every corner. The
       seeded-mismatch run of the slice is not built yet (pending).
