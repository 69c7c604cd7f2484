#!/usr/bin/env python3
# ============================================================================
# sa_cal_io.py
# Types out the calibration logic's d_cosim subcircuit
# ============================================================================
"""Write benches/sa_cal_io.spice, or print it with --stdout."""

import argparse
import pathlib

LANES = 16
BITS = 4
PER_LINE = 8

INPUTS = ["clk", "rst_n"] + [f"dec{lane}" for lane in range(LANES)]
OUTPUTS = (["cal", "cal_done"]
           + [f"trim_p{lane}_{bit}" for lane in range(LANES) for bit in range(BITS)]
           + [f"trim_n{lane}_{bit}" for lane in range(LANES) for bit in range(BITS)]
           + [f"half_p{lane}" for lane in range(LANES)]
           + [f"half_n{lane}" for lane in range(LANES)])

RULE = "* " + "=" * 76
THIN = "* " + "-" * 76


def wrapped(first, names):
    """A SPICE line with its names spread over continuation lines."""
    lines = [first]
    for start in range(0, len(names), PER_LINE):
        lines.append("+ " + " ".join(names[start:start + PER_LINE]))
    return lines


def bridge(instance, inner, outer, model):
    lines = wrapped(instance + " [", inner)
    lines.append("+ ] [")
    lines += wrapped("", outer)[1:]
    lines.append(f"+ ] {model}")
    return lines


def section(title):
    return ["", THIN, f"* {title}", THIN]


def netlist():
    lines = [RULE, "* sa_cal_io.spice", "* Calibration logic in d_cosim with its pin bridges", RULE,
             "* Typed out by benches/sa_cal_io.py. The kit's cells come from the",
             "* including deck, and $ROOT is the project's root.",
             "*",
             "* ngspice 45 reads the 100th and later nodes of an instance line as",
             "* parameters where a parameter has their name. A node vdd there becomes",
             "* a floating node {vdd}, so an instance ties the supply ports to nodes",
             "* such as vdd_pin, never to vdd.",
             ""]
    lines += wrapped(".subckt sa_cal_io", INPUTS + OUTPUTS + ["vdd", "vss"])

    lines += section("Inputs")
    lines += ["* The bridges are referred to ground, so vss must be node 0."]
    lines += bridge("ainputs", INPUTS, [f"{name}_d" for name in INPUTS], "sa_cal_in")
    lines += [".model sa_cal_in adc_bridge in_low={vdd/2} in_high={vdd/2}",
              "+ rise_delay=50p fall_delay=50p"]

    lines += section("Logic")
    lines += ["* The build folder holds the library made by `make cosim`. The delay",
              "* stands for the flip-flops' clock to output."]
    lines += bridge("alogic", [f"{name}_d" for name in INPUTS], [f"{name}_d" for name in OUTPUTS],
                    "sa_cal_logic")
    lines += ['.model sa_cal_logic d_cosim simulation="$ROOT/build/sa_cal/sa_cal_cosim.so"',
              "+ delay=300p"]

    lines += section("Outputs")
    lines += bridge("aoutputs", [f"{name}_d" for name in OUTPUTS], [f"{name}_a" for name in OUTPUTS],
                    "sa_cal_out")
    lines += [".model sa_cal_out dac_bridge out_low=0 out_high={vdd}",
              "+ t_rise=50p t_fall=50p"]
    lines += [""]
    width = max(len(name) for name in OUTPUTS)
    lines += [f"xbuf_{name:<{width}} {name:<{width}} {name + '_a':<{width + 2}} vdd vss sg13g2_buf_1"
              for name in OUTPUTS]

    lines += ["", ".ends sa_cal_io"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stdout", action="store_true", help="print instead of writing the file")
    arguments = parser.parse_args()
    text = netlist()
    if arguments.stdout:
        print(text, end="")
    else:
        pathlib.Path(__file__).with_suffix(".spice").write_text(text)


if __name__ == "__main__":
    main()
