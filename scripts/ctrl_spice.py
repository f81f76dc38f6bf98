#!/usr/bin/env python3
# ==============================================================================
# ctrl_spice.py  Yosys JSON netlist to kit-cell SPICE subcircuit
# ==============================================================================

import argparse
import json
import re
import sys
from pathlib import Path

SUPPLY_PINS = {
    "VPWR": "vdd",
    "VPB":  "vdd",
    "VGND": "vss",
    "VNB":  "vss",
}


DESCRIPTIONS = {
    "ledra_ctrl":    "Control logic",
    "ledra_digital": "Control logic and period counter",
}


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------

def read_kit(path):
    """Return {cell: (pins, transistor count)} from the kit's SPICE library."""
    cells = {}
    name = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            cells[name] = [words[2:], 0]
        elif keyword == ".ends":
            name = None
        elif name and keyword.startswith(("x", "m")):
            cells[name][1] += 1
    return {cell: (pins, count) for cell, (pins, count) in cells.items()}


# ------------------------------------------------------------------------------
# Net naming
# ------------------------------------------------------------------------------

def port_order(module):
    order = []
    for name, port in module["ports"].items():
        bits = port["bits"]
        if len(bits) == 1:
            order.append((name, bits[0]))
        else:
            order.extend((f"{name}{i}", bit) for i, bit in enumerate(bits))
    return order


def net_names(module, ports):
    names = {}
    for name, bit in ports:
        if isinstance(bit, str):
            raise NetlistError(f"port {name} is tied to constant {bit}")
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {name} share one net")
        names[bit] = name

    for name, net in module["netnames"].items():
        if net.get("hide_name"):
            continue
        base = re.sub(r"[^A-Za-z0-9_]", "_", name)
        bits = net["bits"]
        for i, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            names[bit] = base if len(bits) == 1 else f"{base}_{i}"
    return names


def instance_name(cell_name, cell_type, index):
    if not cell_name.startswith("$"):
        return "x" + re.sub(r"[^A-Za-z0-9]+", "_", cell_name).strip("_")
    short = cell_type.removeprefix("sky130_fd_sc_hd__")
    return f"x{short}_{index}"


# ------------------------------------------------------------------------------
# Top-level port check
# ------------------------------------------------------------------------------

def top_instance_nodes(path, subckt):
    """Nodes of the one instance of subckt in a hand-written netlist."""
    statements = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            statements.append(line)
    found = [s.split() for s in statements
             if s.split()[0].lower().startswith("x") and s.split()[-1] == subckt]
    if len(found) != 1:
        raise NetlistError(f"{path} holds {len(found)} instances of {subckt}")
    return found[0][1:-1]


# ------------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------------

def write_spice(design, top, kit, source, out, order=None):
    if top not in design["modules"]:
        raise NetlistError(f"module {top} is not in {source}")
    module = design["modules"][top]
    ports = port_order(module)
    names = net_names(module, ports)

    # Yosys need not keep the declared port order, so the hand-written
    # instance fixes it
    if order is not None:
        by_name = dict(ports)
        if sorted(by_name) != sorted(name for name in order if name not in ("vdd", "vss")):
            raise NetlistError("the instance's ports are not the module's ports")
        ports = [(name, by_name[name]) for name in order if name not in ("vdd", "vss")]

    lines = []
    transistors = 0
    counts = {}
    for index, (cell_name, cell) in enumerate(module["cells"].items()):
        cell_type = cell["type"]
        if cell_type not in kit:
            raise NetlistError(f"{cell_name} is {cell_type}, which the kit lacks")
        pins, devices = kit[cell_type]
        nodes = []
        for pin in pins:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            bits = cell["connections"].get(pin)
            if not bits:
                raise NetlistError(f"{cell_name} leaves pin {pin} open")
            bit = bits[0]
            if isinstance(bit, str):
                raise NetlistError(f"{cell_name} ties pin {pin} to constant {bit}")
            nodes.append(names.setdefault(bit, f"n{bit}"))
        lines.append(" ".join([instance_name(cell_name, cell_type, index)]
                              + nodes + [cell_type]))
        transistors += devices
        counts[cell_type] = counts.get(cell_type, 0) + 1

    port_names = [name for name, _ in ports] + ["vdd", "vss"]
    header = [
        f"* Generated by scripts/ctrl_spice.py from {source}",
        "* " + "=" * 78,
        f"* {top}.spice  {DESCRIPTIONS.get(top, 'Logic')} as sky130_fd_sc_hd cells",
        "* " + "=" * 78,
        "",
        f"* {len(lines)} cells, {transistors} transistors",
    ]
    subckt = [f".subckt {top}"]
    for i in range(0, len(port_names), 8):
        subckt.append(("+ " if i else "") + " ".join(port_names[i:i + 8]))
    text = "\n".join(header + [""] + [subckt[0] + " " + subckt[1]]
                     + subckt[2:] + lines + [f".ends {top}", ""])
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    return port_names, len(lines), transistors, counts


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a Yosys netlist as kit-cell SPICE.")
    parser.add_argument("json")
    parser.add_argument("output")
    parser.add_argument("--top", default="ledra_ctrl")
    parser.add_argument("--kit", required=True, help="kit SPICE library")
    parser.add_argument("--check", help="netlist whose one instance of the top fixes the port order")
    args = parser.parse_args(argv)

    try:
        design = json.loads(Path(args.json).read_text())
        kit = read_kit(args.kit)
        expected = top_instance_nodes(args.check, args.top) if args.check else None
        ports, cells, transistors, counts = write_spice(
            design, args.top, kit, args.json, args.output, expected)
        if expected is not None and expected != ports:
            Path(args.output).unlink()
            raise NetlistError(f"port order differs from {args.check}")
    except (OSError, ValueError, NetlistError) as error:
        print(f"ctrl_spice: {error}", file=sys.stderr)
        return 1

    print(f"{args.output}: {cells} cells, {transistors} transistors")
    for cell_type, count in sorted(counts.items()):
        print(f"  {count:4d}  {cell_type}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
