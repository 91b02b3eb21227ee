"""Yosys JSON netlist of the sequencer to a SPICE subcircuit of sg13g2_stdcell instances."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
SEQUENCER_PORTS = "CLK RST_N CE WE PRE_N WLEN WAEN WEN RDEN BIAS".split()
SUPPLIES = ("VDD", "VSS")


class NetlistError(Exception):
    """The netlist has a cell, pin or constant that can't be written as SPICE."""


def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    return Path(root) / STDCELL / relative


def read_subckts(path):
    """{cell: [ports]} from the .subckt lines of a SPICE library."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such cell library")
    cells = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = words[2:]
    if not cells:
        raise NetlistError(f"{path}: no .subckt in it")
    return cells


def read_outputs(path):
    """{cell: {output pins}} from a Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such Liberty file")
    outputs = {}
    blocks = re.split(r"\bcell\s*\(\s*\"?([\w$]+)\"?\s*\)", path.read_text())
    for name, body in zip(blocks[1::2], blocks[2::2]):
        pins = re.findall(r"\bpin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{[^{}]*?direction\s*:\s*\"?output", body)
        outputs[name] = set(pins)
    if not outputs:
        raise NetlistError(f"{path}: no cell in it")
    return outputs


def load_top(path, top):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    try:
        design = json.loads(path.read_text())
        modules = design["modules"]
    except (ValueError, KeyError, TypeError) as error:
        raise NetlistError(f"{path}: not a Yosys JSON netlist ({error})") from None
    if top not in modules:
        raise NetlistError(f"{path}: no module {top} (there are {', '.join(modules)})")
    return modules[top]


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\")).strip("_") or "n"


def convert(module, top, port_order, cells, outputs):
    """SPICE text of one flat module."""
    ports = module.get("ports", {})
    if sorted(ports) != sorted(port_order):
        raise NetlistError(f"ports {sorted(ports)} are not {sorted(port_order)}")

    # net names: ports first, then public wires, then numbered
    names = {}
    for port in port_order:
        bits = ports[port]["bits"]
        if len(bits) != 1:
            raise NetlistError(f"port {port} is {len(bits)} bits wide")
        if not isinstance(bits[0], int):
            raise NetlistError(f"port {port} is tied to the constant {bits[0]}")
        if bits[0] in names:
            raise NetlistError(f"ports {names[bits[0]]} and {port} are the same net")
        names[bits[0]] = port
    taken = set(names.values()) | set(SUPPLIES)
    for wire, info in sorted(module.get("netnames", {}).items()):
        bits = info.get("bits", [])
        if info.get("hide_name"):
            continue
        for index, bit in enumerate(bits):
            name = spice_name(wire) + (f"_{index}" if len(bits) > 1 else "")
            if isinstance(bit, int) and bit not in names and name not in taken:
                names[bit] = name
                taken.add(name)

    def net(bit):
        if bit not in names:
            name = f"n{bit}"
            while name in taken:
                name += "_"
            names[bit] = name
            taken.add(name)
        return names[bit]

    # instances
    lines = []
    drivers = {}
    readers = []
    for number, (cell_name, cell) in enumerate(sorted(module.get("cells", {}).items())):
        kind = cell.get("type", "")
        if kind not in cells:
            raise NetlistError(f"cell {cell_name} of type {kind} is not in the cell library")
        connections = cell.get("connections", {})
        pins = [pin for pin in cells[kind] if pin not in SUPPLIES]
        extra = set(connections) - set(pins)
        if extra:
            raise NetlistError(f"cell {cell_name} ({kind}) has no pin {', '.join(sorted(extra))}")
        words = []
        for pin in cells[kind]:
            if pin in SUPPLIES:
                words.append(pin)
                continue
            bits = connections.get(pin)
            if not bits or len(bits) != 1:
                raise NetlistError(f"pin {pin} of cell {cell_name} ({kind}) is not connected")
            bit = bits[0]
            if not isinstance(bit, int):
                raise NetlistError(f"pin {pin} of cell {cell_name} ({kind}) is tied to the constant {bit!r}; "
                                   "synthesis must map constants to tie cells (hilomap)")
            if pin in outputs.get(kind, ()):
                if bit in drivers:
                    raise NetlistError(f"net {net(bit)} has two drivers, {drivers[bit]} and {cell_name}")
                drivers[bit] = cell_name
            else:
                readers.append((bit, pin, cell_name))
            words.append(net(bit))
        lines.append(f"x{number} {' '.join(words)} {kind}")

    # every input pin and output port must be driven
    inputs = {ports[port]["bits"][0] for port in port_order if ports[port]["direction"] == "input"}
    for bit, pin, cell_name in readers:
        if bit not in drivers and bit not in inputs:
            raise NetlistError(f"pin {pin} of cell {cell_name} reads the undriven net {net(bit)}")
    for port in port_order:
        if ports[port]["direction"] == "output" and ports[port]["bits"][0] not in drivers:
            raise NetlistError(f"output {port} has no driver")

    header = f".subckt {top} {' '.join(port_order)} {' '.join(SUPPLIES)}"
    return "\n".join([f"* {top}: sg13g2_stdcell netlist from Yosys", header, *lines, f".ends {top}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("--top", default="sequencer")
    parser.add_argument("--ports", default=" ".join(SEQUENCER_PORTS), help="subcircuit port order, VDD VSS follow")
    parser.add_argument("--cells", help="SPICE cell library (default: the kit's sg13g2_stdcell)")
    parser.add_argument("--liberty", help="Liberty file for pin directions (default: the kit's typical)")
    args = parser.parse_args(argv)
    try:
        cells = read_subckts(args.cells or kit_file("spice/sg13g2_stdcell.spice"))
        outputs = read_outputs(args.liberty or kit_file("lib/sg13g2_stdcell_typ_1p20V_25C.lib"))
        module = load_top(args.netlist, args.top)
        text = convert(module, args.top, args.ports.split(), cells, outputs)
    except NetlistError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
