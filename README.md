# Radiation-hardened 16 x 8 DICE register file

A synchronous single-port register file of 16 words by 8 bits for IHP SG13G2,
on sg13_lv devices, for 1.08 V to 1.32 V and -40 C to 85 C. Every bit is a
twelve-transistor DICE cell, so one struck node never flips a word. Each bit
has two bit-line pairs, each read by its own StrongARM sense amplifier, and the
two decisions merge in a C-element. A write drives both pairs from two
upset-hardened data copies, and a holding block stretches the word line and
the drivers while the copies disagree. The amplifiers' offsets are trimmed at
power-up by switched MOS capacitors, set by a successive-approximation search
in SystemVerilog calibration logic that runs inside ngspice through d_cosim.

## 1 Block diagram

The blocks and the signals between them are shown below.

```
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
          | and |  |   | OR-AND latch, alarm register        |         | (d_cosim)   |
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
```

## 2 Pins

The macro's pins are listed below. The inputs pass latches that are
transparent while clk is low and close just after its rising edge, so each
input must be steady from its setup time before the edge at the clk pin
until its hold time after it (datasheet, section 3).

| pin | direction | function |
|---|---|---|
| clk | in | clock up to 100 MHz, high at least 4.5 ns and low at least 2.0 ns |
| rst_n | in | asynchronous reset, low active; its release starts calibration |
| we | in | 1 writes din to addr, 0 reads addr |
| addr[3:0] | in | word address |
| din[7:0] | in | write data, captured twice (copy 1 and copy 2), driven through at most 200 ohm (a sg13g2_buf_1 failed to write a 1 at typ, fast and fs) |
| dout[7:0] | out | read data, held from one read to the next |
| alarm | out | high for the cycle after a write in which the two data copies disagreed |
| cal_done | out | high once every amplifier is trimmed |
| vdd, vss | supply | 1.08 V to 1.32 V |

A core that sees alarm high writes the word again. Every figure below was
made with each input driven through 200 ohm with ramps of 100 ps (80 ps in
the write-slice benches).

## 3 Operation

A read opens the addressed word line at the rising clock edge. Sense enable
has its own timing path, a quarter-size copy of the word-line enable gate and
four gates, with a two-inverter buffer in each sense pair, and fires once the
split has grown to about 150 mV at slow. The read's word line closes once
sense enable has risen, so the cell stops discharging the low line. Each
amplifier's decision is held in its SR latch, and the C-element of the bit
passes the value to dout only when both amplifiers agree.

A write drives both bit-line pairs from the two data copies for one
word-line pulse (Twl). The holding block compares the copies on the bit lines
inside an alarm window that opens two fast gates after the clock edge, ahead
of the write enable, and closes about 0.8 ns after the pulse or at the
falling clock edge. A disagreement holds the word line and the drivers on
until one chain delay after it ends, and sets a latch that is registered
onto the alarm pin for the next cycle.

Calibration starts at the release of rst_n. The logic holds cal high from
reset and moves it only at a falling clock edge, so every window sees a
steady cal. Each calibration cycle holds the precharge on while word 0 opens
with the equaliser on, then releases the precharge for about a read's
discharge time, so that both lines of every pair fall together to the read's
common mode. The word line closes, the equaliser opens and sense enable
fires. The logic searches all 16 amplifiers together, a sign and then four
magnitude bits from the most significant, each step one discarded and three
counted decisions with a majority vote, with the half unit on the side
opposite the trim so that the search rounds. cal_done rises 23 cycles after
reset release.

## 4 Results

The datasheet, doc/datasheet.rst, gives every figure over the corners, the
model, the calibration logic and the drawn sense pair, each marked as coming
from the model, the schematic or the extracted layout, with the run that made
it; its tables of sections 4 to 7, 9 and 11 come from the run named below,
the input timing and the model's table from runs of their own on the
circuits of commit b81a23f, and the layout's from an earlier run. The main
figures below come from ngspice on the schematic netlists with the drawn
sense pairs extracted (capacitance only, parallel fingers merged), in the clean-clone CI
run of commit f97eedb on this machine (`.ci/run` with an empty HOME): 113.5
minutes and 883 CPU minutes on 8 cores, of which the macro bench took 87 to
93 CPU minutes a corner. That run ended SIGNOFF FAIL for
signoff/regfile.toml, because trim_range missed by 0.6 mV in one of its 50
samples and was not yet on the pending list, and SIGNOFF PASS for
signoff/sense_pair.toml; trim_range is listed now (design notes, section
6.19), so the same run would end SIGNOFF OPEN. The last finished CI run
before it, of commit 0d7a90e, took 98 minutes and 706 CPU minutes. The
clean-clone CI run of commit d190b50, on the same circuits with the
whole-macro decks on KLU, gave every figure below again and exited 0
(SIGNOFF OPEN, every failure on the pending list, and SIGNOFF PASS for the
drawn pair), but took 7,600 s here, over the 120 minutes that CI allows.
Its macro bench took 88 to 89 minutes a corner and its benches about 880
CPU minutes of ngspice (design notes, section 6.23). The macro deck now
takes a looser charge tolerance, which only its counts see, and starts its
accesses after 24 cycles of calibration; the clean-clone CI run of commit
4ba2c3e gave every figure below again, exited 0 (SIGNOFF OPEN and SIGNOFF
PASS as before) and took 5,926 s, with the macro bench at 51 to 56 minutes
a corner and about 690 CPU minutes of ngspice (design notes, section
6.24).

| figure | limit | result | corners |
|---|---|---|---|
| write-read errors, checkerboard and inverse, calibration through the logic | 0 | 0 | all five |
| calibration cycles from reset release | at most 40 | 23 | all five |
| read access, clock pin to dout | at most 4.0 ns | 2.533 ns at -40 C, 2.564 ns at 85 C | slow |
| least split at sense enable | 28 mV to 200 mV | 158.3 mV at -40 C, 153.0 mV at 85 C | slow |
| residual offset after trim | at most 4 mV | 0.12 mV to 2.66 mV | all five, 10 samples each |
| trim step | 1.5 mV to 2.5 mV | 2.05 mV to 2.28 mV at slow, 2.26 mV to 2.50 mV at sf | slow, sf |
| trim range | at least 30 mV | 29.4 mV in one slow sample (unmet), 30.3 mV and more in the other 49 | all five |
| late decisions in the trim bench | 0 | 0 | all five |
| upsets after a 200 uA strike in hold | 0 | 0 | all five |
| write errors, 100 uA strikes on a copy's driver, lines and latch | 0 | 0 | all five |
| largest separation of the copies' lines, specified strike | below half the supply | 0.276 (typ), 0.361 (slow), 0.128 (fast), 0.428 (sf), 0.164 (fs) of the supply | all five |
| missed alarms of strikes that made the copies disagree | 0 | 2 at slow, sf and fs, all strikes of four times the charge on the local enable (unmet); 0 on the copy latches | all five |
| strikes that made the copies disagree | at least 1 | driver and lines: 0 at typ and fast (unmet), 2 at slow, 3 at sf, 2 at fs; copy latches: 6, 16, 0, 12 and 4 | all five |
| alarms in unstruck writes | 0 | 0 in the macro bench, 0 in 50 seeded write_quiet samples | all five |
| stray enables through power-up and calibration | 0 | 0 | all five |
| supply current, 100 MHz, alternating reads and writes, pseudo-random data (about 60 % of the data bits toggling from one write to the next) | at most 0.6 mA | 0.590 mA (macro 0.556, logic 0.035); with every data bit toggling 0.616 mA, above the limit | typ |
| standby leakage a bit (stretch), clk held low | at most 4 nA | 30.8 nA (unmet); 1,493 nA with clk stopped high, where sense enable stays on | fast |
| logic bench failures, unknown outputs after reset | 0 | 0, 0 | RTL |
| logic setup and hold slack, violations | at least 0 ns, 0 | 1.786 ns, 0.127 ns, 0 | slow and fast Liberty |

The copy skew of unstruck writes was 0.63 ps to 9.17 ps and the
comparator's peak at most 0.012 of the supply over the 50 write_quiet
samples. The drawn pair's configuration in the same run passed the kit's
DRC deck and LVS, and its residual offset on Magic's unmerged netlist was
at most 1.04 mV in ten samples at slow.

Three runs beside the sign-off patterns are make targets, run on the
circuits of commit b81a23f (`signoff sim`, schematic, with the drawn pairs
extracted in the whole-macro decks). `make input-timing` gives the setup
and hold times of the datasheet, section 3, at the five corners (about 20
CPU minutes a corner).
`make power-toggle` writes a checkerboard and its inverse in turn, so that
every data bit and every dout toggles, and gave 0.581 mA for the macro and
0.616 mA with the logic at typ, over the 0.6 mA limit, so the target fails
(about 41 CPU minutes). `make leakage-clock-high` holds clk high and gave
1,493 nA a bit at fast (about 7 CPU minutes).

Two sweeps are too long for CI and are run by make targets; their results
are below, failures too.

`make macro-mismatch` runs the macro bench (calibration through the logic,
checkerboard and inverse on all 16 words) with two seeded-mismatch samples
at each of the five corners. Its run on commit 6da8521 (`signoff sim`,
schematic) gave 0 write-read errors, 23 calibration cycles and 0 alarms in
unstruck writes in all ten samples, with 3,112 s to 3,965 s of ngspice
analysis a sample.

`make crossings` runs each block's shortest bench at the fast corner at the
low supply, 1.08 V, and 85 C (the access bench at -40 C too), the crossing
that the ranges allow beside slow, which is already cold at 1.08 V. Every
bench runs nominal, and trim, hold_strike, write_strike, access and the
start-up counts also with two seeded-mismatch samples. Its run on the
circuits of commit 2258b9c (`signoff sim`, schematic with the drawn pairs
extracted) gave:

| bench | result at fast, 1.08 V |
|---|---|
| access | 1.612 ns at -40 C and 1.633 ns at 85 C nominal, 1.655 ns and 1.647 ns in the two samples, 0 errors; least split 171.3 mV and 165.1 mV; common-mode drop 53.9 mV and 57.4 mV |
| trim, 2 samples | residual 1.50 mV and 1.74 mV, step 3.46 mV and 3.50 mV, range 50.5 mV and 50.7 mV, no late decision |
| hold_strike | 0 upsets, nominal and in both samples |
| write_strike | 0 write errors, 0 disagreements and so 0 missed alarms, largest separation 0.215 of the supply nominal and 0.235 and 0.233 in the samples |
| start-up counts | 0 stray enables, runt pulses or mid-rail nodes, 23 calibration cycles, no false alarm, nominal and in both samples |

The trim step there is over the 2.5 mV that the specification judges at
slow and sf, and stays listed in `signoff/pending` as a case of the
crossing. The missed alarms that the crossing gave on commit 6da8521 are
gone. The target now runs the start-up counts even when the first run
misses a row (design notes, section 6.16); they were run by hand this
time, with the target's own command. The crossing ran before the slice
decks' row decoder cut and rshunt (commit a377dbd), which leave the
write_strike figures above to be rerun.

## 5 Drawn sense pair

One bit's sense pair, with both amplifiers, their trim arrays and half
units, the trim inverters, buffers and SR latches, is drawn by
`layout/sense_pair.py` from the kit's SG13_dev PCells and written to
build/gds/sense_pair.gds by `make layout`. The matched devices are split
into units of two fingers and placed A B B A between dummies, the p and n
trim arrays are mirror images about each amplifier's centre, and amplifier 2
is the mirror image of amplifier 1. The critical pairs (oa and ob, da and
db, bl and blb) run on nested tracks with the row's rail as a shield on both
sides. Design notes, section 4, gives the plan and the failures met.

![Layout of the sense pair](doc/sense_pair_layout.png)

`signoff run signoff/sense_pair.toml` judges the drawn pair alone: the kit's
DRC deck, LVS against cells/sense_pair.spice, Magic's extraction with
capacitance, and the residual offset after the trim search on the extracted
pair with ten seeded samples at slow. `python3 layout/rules.py` measures two
of the kit's rules on the same GDS (every N+ area outside a well within
20 um of a substrate tie, LU.b, and the spacing beside wide lines on Metal1
to Metal5). The macro's configuration, signoff/regfile.toml, names the GDS
as the sense pair's layout and Magic's extraction with each group of
parallel fingers merged into one device as its netlist, so every bench of
the macro simulates the extracted pairs (254 devices of Magic's netlist as
130, design notes, section 6.15); the pair's own configuration judges
Magic's netlist unmerged.

The drawn pair is 113.1 um by 65.0 um (7,352 um2) and carries 516 fF of
extracted wiring in all. In `signoff run signoff/sense_pair.toml` on the
tree committed as 0a74ca3 it passed the kit's DRC deck with no violation, matched
its schematic in LVS (162 devices and 29 ports), and its own row, the
residual offset after the trim search on the extracted pair alone, was
0.35 mV to 1.27 mV in ten seeded samples at slow (at most 4 mV); the verdict
was SIGNOFF PASS. The layout fault (tests/faults/swapped_trim_weights.patch,
the p array's binary weights swapped in a copy of the layout script) failed
LVS there. `python3 layout/rules.py` found no violation of LU.b or of the
wide-metal spacing.

The table below compares the read path at slow with the sense pair's
schematic and with the extracted pair, in the same netlists otherwise. The
schematic no longer carries estimated wire loads on the sense pair's nodes,
since the drawn pair replaced them. Every figure is from `signoff sim` on
the circuits committed as 0a74ca3: the access bench (nominal, -40 C and 85 C) and the
trim bench of signoff/regfile.toml (ten seeded samples at slow and at sf;
steps, ranges and residuals are given over both amplifiers of every sample).
The schematic trim run was made before the first buffer inverter's pull-up
was raised from 0.15 um to 0.3 um (design notes, section 4.6), and it has
no sf figures.

| figure | limit | schematic | extracted |
|---|---|---|---|
| read access, clock pin to dout, slow | at most 4.0 ns | 2.358 ns at -40 C, 2.360 ns at 85 C | 3.054 ns at -40 C, 3.047 ns at 85 C |
| least split at sense enable, slow | 28 mV to 200 mV | 163.2 mV at -40 C, 145.3 mV at 85 C | 189.0 mV at -40 C, 181.3 mV at 85 C |
| common-mode drop at sense enable, slow | at most 80 mV | 51.7 mV at -40 C, 59.8 mV at 85 C | 63.7 mV at -40 C, 60.3 mV at 85 C |
| residual offset after trim, slow | at most 4 mV | 0.12 mV to 2.43 mV | 0.12 mV to 1.27 mV |
| trim step, slow | 1.5 mV to 2.5 mV | 4.13 mV to 4.57 mV | 2.20 mV to 2.40 mV |
| trim range, slow | at least 30 mV | 61.8 mV to 68.3 mV | 32.9 mV to 35.9 mV |
| trim step and range, sf | 1.5 mV to 2.5 mV, at least 30 mV | not run | step 2.34 mV to 2.55 mV (6 samples over 2.5 mV, unmet), range 35.0 mV to 38.2 mV |

The clean-clone `.ci/run` of commit 0a74ca3, whose macro benches all
simulate the extracted pairs, ended SIGNOFF OPEN for signoff/regfile.toml
(spec 20 of 29 items, every failure on `signoff/pending`) and SIGNOFF PASS
for signoff/sense_pair.toml. In it the macro gave 0 write-read errors and
23 calibration cycles at all five corners, the residual offset was 0.35 mV
to 2.66 mV over 50 samples (the largest at fast), the trim range at least
32.9 mV, the supply current 0.467 mA at typ (at most 0.6 mA), and the read
path at slow the figures of the table above. The run took 120.8 minutes
here, sharing the cores with another macro run for its first 20 minutes.

The drawn wiring adds about 24 fF to each latch node, against the 1 fF that
the schematic had estimated. It slows the decision by about 0.7 ns at slow
and dilutes the trim, whose unit was widened from 0.41 um to 2.1 um on the
extracted pair (design notes, section 4.4); with the schematic the same unit
gives a step of 4.1 mV to 4.6 mV at slow, over the 2.5 mV of trim_lsb. The local sense-enable buffer
and its wiring load the macro's sae line more than the schematic's buffer
did, so its driver in the control block was doubled to keep the split at
slow under 200 mV (design notes, section 4.5).

## 6 Files

The design files are listed below.

| path | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; dice_array.spice and regfile.spice are typed by scripts/make_array.py |
| rtl/ | the calibration logic sa_cal and its d_cosim wrapper |
| benches/ | ngspice testbenches; macro, access, power and leakage are typed by scripts/make_macro_benches.py, write_strike, write_strike_copy, write_quiet and held_copy by scripts/make_write_strike.py, input_timing by scripts/make_input_timing.py |
| scripts/ | the netlist and bench scripts, the trim search, the main job, the finger merge of the extracted sense pair, the logic's gate-level SPICE writer and supply-current bench, and the datasheet's plots |
| model/ | the Python model of the read path (bit-line development, offset spread, trim quantisation, latch noise) and its bench |
| logic/ | the self-checking bench of the calibration logic around the model and the reset test, in Icarus Verilog |
| flow/ | the OpenROAD flow of the calibration logic (configuration, constraints and its script) |
| signoff/ | the sign-off configurations of the macro and of the drawn sense pair, the locked limits and the pending list; signoff/sweeps/ holds the configurations of recorded runs that CI does not run |
| layout/ | the layout script of the sense pair, the picture script and the own rule script (LU.b and wide-metal spacing) |
| doc/ | the datasheet with its plots, the design review table, the design notes and the layout picture |
| tests/ | pytest tests of the scripts and the logic, with their inputs in tests/cases/ and the planted faults in tests/faults/ |

## 7 Use

The project needs `signoff`, the sign-off tool installed on the machine, which
judges every figure against the locked limits. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item
is on the pending list, `signoff/pending`.

On a fresh machine with the IHP kit under `$PDK_ROOT`, the main job (the macro
bench at the typical corner, printing its figures) is

    make setup macro

It prints each stage and corner as it starts with its elapsed time, and
ends with the figures in their units and the folder that holds the full
result. The bench is one ngspice process a corner; at typical it took
91 minutes in the CI run of commit f97eedb, with all eight cores busy.
`make macro CORNERS=all` runs the five corners side by side.

and the tests (the own rule script on the drawn sense pair, then pytest and
`signoff run` of the drawn pair's configuration, each on one process, beside
`signoff run` of the macro's configuration, whose report comes first) are

    make setup test

`make setup` installs what the project uses (Debian's make, g++ and rsync, and
numpy, scipy and pytest from PyPI, and KLayout's Python module where the
machine lacks it) and checks for the tools of the machine image (ngspice,
Verilator, Icarus Verilog, KLayout, Yosys, OpenROAD, signoff, the IHP kit and
the OpenROAD flow scripts under `$FLOW_HOME`). Both targets build the
calibration logic with Verilator, the sense pair's GDS with KLayout, its
extraction by Magic (through `signoff extract`) with each group of parallel
fingers merged into one device (`make extracted`), and the logic's netlist
after the clock tree from source first. The datasheet's
plots need matplotlib, which `make setup` does not install. CI runs `.ci/run`, which calls `make setup test`.
`make picture` redraws doc/sense_pair_layout.png from the GDS, and
`make datasheet-plots` reruns the three recorded runs behind the datasheet's
other plots and redraws them. `make model-parameters` rewrites
model/parameters_typ.json, the model's parameters at typical that the logic
bench reads, from the model bench. `make flow` runs the OpenROAD flow of the
calibration logic alone, and `make logic-netlist` writes its netlist after
the clock tree as a SPICE subcircuit on the kit's cells.

Three longer runs are make targets: `make -j 4 write-strike-sweep` (write
strikes with onsets in 50 ps steps from the clock edge through the alarm
window at the five corners, in four decks of five processes each, about
500 CPU minutes as scaled from CI's write_strike bench), `make crossings` (each block's shortest bench at fast,
1.08 V, 85 C) and `make macro-mismatch` (the macro bench with seeded
mismatch at every corner). The results of the last two are in section 4,
failures too. The write-strike sweep has not been run on the current
circuits, so no result of it is given; CI's write_strike bench strikes the
same nodes with onsets in 0.3 ns steps.
