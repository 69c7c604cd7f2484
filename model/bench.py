# ============================================================================
# bench.py
# Model bench: block simulations, prediction and transistor split
# ============================================================================

import json
import os
import sys
from pathlib import Path

import numpy as np

from model import amplifier, bitline, blocks, failure


def parameters(folder, header, netlist, supply):
    """Every model parameter from the block simulations at this corner."""
    reference = blocks.transistor_split(folder, header, netlist)
    drop = reference["read_cm_drop"]
    lines, words, grid = blocks.cell_current(folder, header, netlist, supply)
    timing, time, word = blocks.timing(folder, header, netlist, drop)
    spread = blocks.mismatch(folder, header, netlist, supply)
    frequency, density, current_per_gm = blocks.input_noise(folder, header, netlist, supply, drop)
    nodes = blocks.node_capacitance(folder, header, netlist, supply)
    return {
        "reference": reference,
        "current": bitline.ReadCurrent(lines, words, grid),
        "capacitance": blocks.line_capacitance(folder, header, netlist, supply, drop),
        "timing": timing,
        "word": (time, word),
        "spread": spread,
        "noise": (frequency, density),
        "current_per_gm": current_per_gm,
        "unit": blocks.trim_unit(folder, header, netlist, supply),
        "nodes": nodes,
    }


def predict(values, supply):
    time, word = values["word"]
    sense = values["timing"]["timing_sense"]
    begin = values["timing"]["timing_start"]
    split_v = bitline.split(values["current"], values["capacitance"], time, word, supply, begin, sense)
    spread = values["spread"]
    node = values["nodes"]["latch_node"] + values["nodes"]["drain_node"]
    return {
        "split_mv": 1e3 * split_v,
        "offset_sigma_mv": amplifier.offset_sigma_mv(spread),
        "lsb_mv": amplifier.lsb_mv(values["unit"], node, values["current_per_gm"]),
        "noise_mv": amplifier.noise_mv(*values["noise"], values["timing"]["timing_integrate"]),
    }


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        supply = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"model: {missing} is not set", file=sys.stderr)
        return 2

    try:
        values = parameters(folder, header, netlist, supply)
        model = predict(values, supply)
    except (blocks.ModelError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # compare both pairs of the slice with the one prediction
    reference = values["reference"]
    transistor = {pair: 1e3 * reference[f"read_split{pair}"] for pair in (1, 2)}
    errors = {pair: bitline.split_error_pct(model["split_mv"], value) for pair, value in transistor.items()}
    least = min(transistor.values())
    probability = failure.read_failure(least, model["lsb_mv"], model["offset_sigma_mv"], model["noise_mv"])
    exponent = failure.log10_read_failure(least, model["lsb_mv"], model["offset_sigma_mv"], model["noise_mv"])

    timing = values["timing"]
    spread = values["spread"]
    print(f"# blocks: read current {1e6 * values['current'](supply - reference['read_cm_drop'], supply):.2f} uA "
          f"at the read's common mode, line {1e15 * values['capacitance']:.2f} fF, "
          f"word line to sense enable {1e12 * (timing['timing_sense'] - timing['timing_word_rise']):.0f} ps, "
          f"integration {1e12 * timing['timing_integrate']:.0f} ps")
    print("# mismatch: " + ", ".join(f"{name} {1e3 * item['sigma_vt']:.2f} mV" for name, item in spread.items())
          + f"; trim unit {1e15 * values['unit']:.2f} fF on {1e15 * values['nodes']['latch_node']:.1f} fF"
          f" and {1e15 * values['nodes']['drain_node']:.1f} fF")
    print(f"# split at sense enable: model {model['split_mv']:.1f} mV, transistors "
          f"{transistor[1]:.1f} mV and {transistor[2]:.1f} mV")
    print(f"# read failure: log10 probability {exponent:.1f}, noise an estimate from .noise")
    print(f"split_model_mv = {model['split_mv']:.3f}")
    print(f"split_transistor_mv = {least:.3f}")
    print(f"split_error_pct = {max(errors.values()):.3f}")
    print(f"offset_sigma_mv = {model['offset_sigma_mv']:.4f}")
    print(f"lsb_mv = {model['lsb_mv']:.4f}")
    print(f"noise_mv = {model['noise_mv']:.5f}")
    print(f"read_fail_ppm = {1e6 * probability:.6g}")

    # predicted line for the datasheet's read plot
    time, word = values["word"]
    moments, levels = bitline.curve(values["current"], values["capacitance"], time, word, supply,
                                    values["timing"]["timing_start"], values["timing"]["timing_sense"])
    np.savetxt(folder / "model_line.txt", np.column_stack([moments, levels]), header="time line", comments="")

    target = os.environ.get("MODEL_PARAMETERS")
    if target:
        keep = {name: round(float(model[name]), 5) for name in ("offset_sigma_mv", "noise_mv", "lsb_mv")}
        keep["corner"] = os.environ.get("SIGNOFF_CORNER", "")
        keep["generator"] = "python3 -m model.bench, run by make model-parameters"
        Path(target).write_text(json.dumps(keep, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
