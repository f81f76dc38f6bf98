# ==============================================================================
# netlist.py  Subcircuits, placements and wire loads of SPICE netlists
# ==============================================================================
from dataclasses import dataclass


class NetlistError(ValueError):
    """A netlist that lacks the cell or the ports a bench needs."""


# ------------------------------------------------------------------------------
# Subcircuits
# ------------------------------------------------------------------------------
def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Ports, instances (name, cell, nets) and element lines of each .subckt.
    Parameters (fields holding '=') are dropped."""
    cells = {}
    current = None
    for line in joined_lines(text):
        fields = [field for field in line.split() if "=" not in field]
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1:
            current = cells[fields[1]] = {"ports": fields[2:], "instances": [], "lines": []}
        elif keyword == ".ends":
            current = None
        elif current is not None:
            current["lines"].append(fields)
            if keyword.startswith("x") and len(fields) > 2:
                current["instances"].append((keyword, fields[-1], fields[1:-1]))
    return cells


def find_cell(cells, top, cell, path=()):
    """Instance path from top to the parent of cell, that parent, and the
    cell's instance name and nets. The first instance found wins."""
    for name, child, nets in cells.get(top, {}).get("instances", []):
        if child == cell:
            return path, top, name, nets
        if child in cells:
            found = find_cell(cells, child, cell, path + (name,))
            if found:
                return found
    return None


# ------------------------------------------------------------------------------
# Placement of a cell below the top
# ------------------------------------------------------------------------------
@dataclass
class Placement:
    """Where one instance of a cell sits under the bench's instance of top."""
    prefix:   str
    parent:   str
    instance: str
    nets:     dict

    def net(self, port):
        return f"{self.prefix}.{self.nets[port]}"

    def node(self, name):
        return f"{self.prefix}.{self.instance}.{name}"


def locate(top_text, cell_text, cell, top="ledra", root="xdut"):
    """Placement of cell below top, whose bench instance is root. The cell's
    ports come from cell_text, the netlist that the bench simulates."""
    found = find_cell(subcircuits(top_text), top, cell)
    if not found:
        raise NetlistError(f"no {cell} below {top} in the top netlist")
    path, parent, instance, nets = found
    ports = subcircuits(cell_text).get(cell, {}).get("ports")
    if not ports or len(ports) != len(nets):
        raise NetlistError(f"{cell} is missing from the cell netlist or its ports differ")
    return Placement(".".join((root,) + path), parent, instance, dict(zip(ports, nets)))


# ------------------------------------------------------------------------------
# Estimated wire loads
# ------------------------------------------------------------------------------
def wire_loads(top_text, parent, nets):
    """The estimated wire loads (cw_ capacitors) of parent on the given nets,
    as element lines to ground. A drawn block has lost its loads, so the list
    may be short or empty."""
    cells = subcircuits(top_text)
    if parent not in cells:
        raise NetlistError(f"no subcircuit {parent} in the top netlist")
    loads = []
    for fields in cells[parent]["lines"]:
        if fields[0].lower().startswith("cw_") and len(fields) == 4 and fields[1] in nets:
            loads.append(f"{fields[0]} {fields[1]} 0 {fields[3]}")
    return loads
