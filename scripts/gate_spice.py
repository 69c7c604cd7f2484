#!/usr/bin/env python3
# ============================================================================
# gate_spice.py
# Gate netlist to a SPICE subcircuit on kit cells
# ============================================================================
import argparse
import json
import subprocess
import sys
import tempfile
from pathlib import Path


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------
def kit_pins(text):
    """Pin order of every .subckt in the kit's cell netlist."""
    cells = {}
    lines = text.splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt":
            continue
        pins = words[2:]
        for follow in lines[number + 1:]:
            if not follow.startswith("+"):
                break
            pins += follow[1:].split()
        cells[words[1]] = pins
    return cells


# ----------------------------------------------------------------------------
# Port names
# ----------------------------------------------------------------------------
def port_nodes(name, width, groups):
    """Node names of a port's bits, LSB first: clk, dec0, trim_p3_1."""
    if width == 1:
        return [name]
    size = groups.get(name)
    if size:
        if width % size:
            raise NetlistError(f"{name} has {width} bits, not a multiple of {size}")
        return [f"{name}{bit // size}_{bit % size}" for bit in range(width)]
    return [f"{name}{bit}" for bit in range(width)]


# ----------------------------------------------------------------------------
# Conversion
# ----------------------------------------------------------------------------
def convert(netlist, top, cells, groups, supply=("vdd", "vss")):
    """SPICE text of the top module of a Yosys JSON netlist."""
    modules = netlist.get("modules", {})
    if top not in modules:
        raise NetlistError(f"the netlist has no module {top}")
    module = modules[top]

    nodes = {}
    order = []
    for name, port in module["ports"].items():
        names = port_nodes(name, len(port["bits"]), groups)
        for bit, node in zip(port["bits"], names):
            if isinstance(bit, str):
                raise NetlistError(f"port {node} is tied to the constant {bit}")
            if bit in nodes:
                raise NetlistError(f"ports {nodes[bit]} and {node} share one net")
            nodes[bit] = node
        order += names
    if set(order) & set(supply):
        raise NetlistError("a port is named like a supply pin")

    def node(bit):
        if isinstance(bit, str):
            raise NetlistError(f"a cell pin is tied to the constant {bit}")
        return nodes.get(bit, f"n{bit}")

    lines = [f".subckt {top}"]
    words = order + list(supply)
    for start in range(0, len(words), 8):
        lines.append("+ " + " ".join(words[start:start + 8]))

    floating = 0
    for count, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in cells:
            raise NetlistError(f"{name} is a {kind}, which the kit's netlist does not define")
        connections = cell["connections"]
        extra = set(connections) - set(cells[kind])
        if extra:
            raise NetlistError(f"{name} ({kind}) has pins {sorted(extra)} that the kit's cell lacks")
        pins = []
        for pin in cells[kind]:
            if pin == "VDD":
                pins.append(supply[0])
            elif pin == "VSS":
                pins.append(supply[1])
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise NetlistError(f"{name}.{pin} has {len(bits)} bits")
                pins.append(node(bits[0]))
            else:
                floating += 1
                pins.append(f"open{floating}")
        lines.append(f"X{count} {' '.join(pins)} {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def yosys_json(verilog, liberty, top, folder):
    path = Path(folder) / f"{top}.json"
    script = (f"read_liberty -lib {liberty}; read_verilog {verilog}; "
              f"hierarchy -check -top {top}; write_json {path}")
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    if result.returncode != 0 or not path.is_file():
        raise NetlistError(f"yosys could not read {verilog}:\n{result.stderr}")
    return json.loads(path.read_text())


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Writes a gate netlist as a SPICE subcircuit.")
    parser.add_argument("--verilog", required=True, help="synthesised gate netlist")
    parser.add_argument("--liberty", required=True, help="Liberty of the cells, read as black boxes")
    parser.add_argument("--cells", required=True, help="the kit's cell SPICE netlist")
    parser.add_argument("--top", required=True)
    parser.add_argument("--group", action="append", default=[], metavar="PORT=BITS",
                        help="name a packed port's bits PORT<word>_<bit>")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()

    try:
        groups = {}
        for entry in arguments.group:
            port, _, size = entry.partition("=")
            groups[port] = int(size)
        with tempfile.TemporaryDirectory() as folder:
            netlist = yosys_json(arguments.verilog, arguments.liberty, arguments.top, folder)
        cells = kit_pins(Path(arguments.cells).read_text())
        text = convert(netlist, arguments.top, cells, groups)
    except (NetlistError, OSError, ValueError) as error:
        print(f"gate_spice: {error}", file=sys.stderr)
        return 1

    # The kit's cells are left for the deck to include, once.
    title = f"* {arguments.top} on kit cells, from {arguments.verilog}\n\n"
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(title + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
