#!/usr/bin/env python3
# ==============================================================================
# fanout_buffers.py  Buffer high-fanout nets of a mapped netlist
# ==============================================================================

import argparse
import json
import sys
from pathlib import Path

MAX_FANOUT = 16
BUFFER     = "sky130_fd_sc_hd__buf_2"

# The clock tree is left as mapped, with its skew. OpenSTA checks its slew.
CLOCK_PINS = {"CLK", "GATE"}


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
# Sinks
# ------------------------------------------------------------------------------

def sinks_by_net(module):
    """{net bit: [(cell, pin, index)]} over the input pins of every cell."""
    sinks = {}
    for cell_name, cell in module["cells"].items():
        directions = cell.get("port_directions")
        if directions is None:
            raise NetlistError(f"{cell_name} has no pin directions")
        for pin, bits in cell["connections"].items():
            if pin not in directions:
                raise NetlistError(f"{cell_name} pin {pin} has no direction")
            if directions[pin] != "input":
                continue
            for index, bit in enumerate(bits):
                if not isinstance(bit, str):
                    sinks.setdefault(bit, []).append((cell_name, pin, index))
    return sinks


def groups(items, size):
    """Split items into the fewest groups of at most size, as equal as can be."""
    count = -(-len(items) // size)
    base, extra = divmod(len(items), count)
    out, start = [], 0
    for group in range(count):
        end = start + base + (1 if group < extra else 0)
        out.append(items[start:end])
        start = end
    return out


# ------------------------------------------------------------------------------
# Buffering
# ------------------------------------------------------------------------------

def buffer_module(module, max_fanout=MAX_FANOUT, buffer=BUFFER):
    """Drive each group of at most max_fanout sinks of a larger net from a
    buffer of its own. Returns {net bit: buffers added}."""
    if max_fanout < 2:
        raise ValueError("the fanout limit must be 2 or more")
    next_bit = 1 + max([bit for net in module["netnames"].values() for bit in net["bits"]
                        if not isinstance(bit, str)], default=1)
    added = {}
    for net, sinks in sorted(sinks_by_net(module).items()):
        if len(sinks) <= max_fanout or any(pin in CLOCK_PINS for _, pin, _ in sinks):
            continue
        added[net] = 0
        for group in groups(sinks, max_fanout):
            name = f"fanout_{net}_{added[net]}"
            module["cells"][name] = {
                "hide_name": 0, "type": buffer, "parameters": {}, "attributes": {},
                "port_directions": {"A": "input", "X": "output"},
                "connections": {"A": [net], "X": [next_bit]},
            }
            module["netnames"][f"{name}_out"] = {"hide_name": 0, "bits": [next_bit], "attributes": {}}
            for cell_name, pin, index in group:
                module["cells"][cell_name]["connections"][pin][index] = next_bit
            next_bit += 1
            added[net] += 1
    return added


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Buffer high-fanout nets of a Yosys JSON netlist.")
    parser.add_argument("json")
    parser.add_argument("output")
    parser.add_argument("--top", required=True)
    parser.add_argument("--max-fanout", type=int, default=MAX_FANOUT)
    args = parser.parse_args(argv)

    try:
        design = json.loads(Path(args.json).read_text())
        if args.top not in design.get("modules", {}):
            raise NetlistError(f"module {args.top} is not in {args.json}")
        added = buffer_module(design["modules"][args.top], args.max_fanout)
    except (OSError, ValueError, KeyError, TypeError, NetlistError) as error:
        print(f"fanout_buffers: {error}", file=sys.stderr)
        return 1

    Path(args.output).write_text(json.dumps(design, indent=1) + "\n")
    print(f"{args.output}: {sum(added.values())} buffers on {len(added)} nets")
    return 0


if __name__ == "__main__":
    sys.exit(main())
