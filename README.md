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

## 2 Results

RESULTS_TABLE

## 3 Files

The design files are listed below.

| path | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; dice_array.spice and regfile.spice are typed by scripts/make_array.py |
| rtl/ | the calibration logic sa_cal and its d_cosim wrapper |
| benches/ | ngspice testbenches; macro, access, power, startup and leakage are typed by scripts/make_macro_benches.py |
| scripts/ | the netlist and bench scripts and the trim search |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and the design notes |
| tests/ | pytest tests of the scripts and the logic, with their inputs in tests/cases/ |

## 4 Use

The project needs `signoff`, the sign-off tool installed on the machine, which
judges every figure against the locked limits. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item
is on the pending list, `signoff/pending`.

On a fresh machine with the IHP kit under `$PDK_ROOT`, the main job (the macro
bench at the typical corner, printing its figures) is

    make setup macro

and the tests (pytest, then `signoff run` on each configuration in signoff/) are

    make setup test

`make setup` installs what the project uses (Debian's make, g++ and rsync, and
numpy, scipy and pytest from PyPI) and checks for the tools of the machine image
(ngspice, Verilator, Icarus Verilog, signoff and the IHP kit). Both targets
build the calibration logic from source with Verilator first. CI runs
`.ci/run`, which calls `make setup test`.
