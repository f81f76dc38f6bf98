#!/usr/bin/env python3
# ==============================================================================
# ledra_osc.py  Oscillator core layout, written with gdstk
# ==============================================================================

import argparse
import pathlib
import sys

import gdstk

# ------------------------------------------------------------------------------
# Layers (layer, datatype)
# ------------------------------------------------------------------------------
NWELL  = (64, 20)
DIFF   = (65, 20)
TAP    = (65, 44)
POLY   = (66, 20)
LICON  = (66, 44)
NPC    = (95, 20)
NSDM   = (93, 44)
PSDM   = (94, 20)
LVTN   = (125, 44)
LI1    = (67, 20)
MCON   = (67, 44)
MET1   = (68, 20)
VIA1   = (68, 44)
MET2   = (69, 20)
VIA2   = (69, 44)
MET3   = (70, 20)
M3RES  = (70, 13)
CAPM   = (89, 44)
VIA3   = (70, 44)
MET4   = (71, 20)

PIN_TYPE   = 16
LABEL_TYPE = 5

# Minimum spacing between shapes of different nets, used by the own net check
SPACING = {LI1: 0.17, MET1: 0.14, MET2: 0.14, MET3: 0.3, MET4: 0.3}

GRID = 0.005

# ------------------------------------------------------------------------------
# Floorplan, um
# ------------------------------------------------------------------------------
# Rows from the bottom: vdd rail, PMOS, routing channel, NMOS, vss rail, the
# two top-plate buses and the MIM quad. The quad's axis is x = 0.
RAIL_HALF_WIDTH = 58.0
VDD_RAIL        = (0.0, 1.2)
P_GATE_LINE     = 6.5
TRACK_BASE      = 7.4
TRACK_PITCH     = 0.5
TRACK_HALF      = 0.16
STUB_HALF       = 0.13

# Channel tracks, bottom (PMOS side) to top (NMOS side). Where a PMOS and an
# NMOS stub share an x, the PMOS stub's track must lie lower.
TRACKS = [
    "vbcmp", "gain", "active", "tail", "diode", "vref", "stage", "upper",
    "lower", "reset_b", "f_pre", "out", "fout", "active_b", "state_b", "hold",
    "q_pre", "state", "cap", "q", "qb",
]
N_GATE_LINE = TRACK_BASE + TRACK_PITCH * (len(TRACKS) - 1) + 0.9
N_DIFF_TOP  = N_GATE_LINE + 5.5
VSS_RAIL    = (N_DIFF_TOP + 0.8, N_DIFF_TOP + 2.0)

BUS2       = (VSS_RAIL[1] + 1.5, VSS_RAIL[1] + 3.5)
BUS1       = (VSS_RAIL[1] + 4.5, VSS_RAIL[1] + 6.5)
PLATE_Y0   = VSS_RAIL[1] + 8.0
UNIT       = 50.0
UNIT_GAP   = 4.0
PLATE_EDGE = 1.0
STRAP      = 2.0

# Comparator inner edge, and the centre block's switch offset
CMP_INNER     = 17.0
SWITCH_X      = 13.0
P_LOGIC_SHIFT = 1.0  # offsets the PMOS latch row so the track order has no cycle


def track_y(name):
    return TRACK_BASE + TRACK_PITCH * TRACKS.index(name)


# ------------------------------------------------------------------------------
# Drawing with net tags
# ------------------------------------------------------------------------------
def on_grid(value):
    steps = round(value / GRID)
    if abs(steps * GRID - value) > 1e-6:
        raise ValueError(f"{value} is off the {GRID} um grid")
    return steps * GRID


class Canvas:
    """Cells of the core, and every metal shape with the net that it carries."""

    def __init__(self, library):
        self.library = library
        self.cells = {}
        self.tagged = []

    def cell(self, name):
        if name not in self.cells:
            self.cells[name] = self.library.new_cell(name)
        return self.cells[name]

    def rect(self, cell, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((on_grid(x0), on_grid(x1)))
        y0, y1 = sorted((on_grid(y0), on_grid(y1)))
        if x1 - x0 < GRID or y1 - y0 < GRID:
            raise ValueError(f"empty shape on {layer} at ({x0}, {y0})")
        self.cell(cell).add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        if net is not None and layer in SPACING:
            self.tagged.append((layer, net, (x0, y0, x1, y1), cell))

    def square(self, cell, layer, x, y, half, net=None):
        self.rect(cell, layer, x - half, y - half, x + half, y + half, net)

    def label(self, layer, text, x, y, kind=PIN_TYPE):
        self.cell("ledra_osc").add(gdstk.Label(text, (on_grid(x), on_grid(y)), layer=layer[0], texttype=kind))

    def check_nets(self):
        """Shapes of different nets on one layer must keep their spacing."""
        faults = []
        for layer, space in SPACING.items():
            shapes = sorted((s for s in self.tagged if s[0] == layer), key=lambda s: s[2][0])
            for i, (_, net, box, _) in enumerate(shapes):
                for _, other, near, _ in shapes[i + 1:]:
                    if near[0] >= box[2] + space - 1e-6:
                        break
                    if other == net:
                        continue
                    dx = max(near[0] - box[2], box[0] - near[2], 0.0)
                    dy = max(near[1] - box[3], box[1] - near[3], 0.0)
                    if max(dx, dy) < space - 1e-6:
                        faults.append(f"{layer}: {net} {box} against {other} {near}")
        return faults


# ------------------------------------------------------------------------------
# Contacts and vias
# ------------------------------------------------------------------------------
def mcon_pad(canvas, cell, x, y, net):
    canvas.square(cell, MCON, x, y, 0.085)
    canvas.square(cell, MET1, x, y, 0.16, net)


def via1_stack(canvas, cell, x, y, net):
    canvas.square(cell, VIA1, x, y, 0.075)
    canvas.square(cell, MET1, x, y, 0.16, net)
    canvas.rect(cell, MET2, x - STUB_HALF, y - 0.16, x + STUB_HALF, y + 0.16, net)


def via_array(canvas, cell, layer, x0, y0, x1, y1, size, space, margin):
    """An array of square cuts filling a box, margin clear of its edges."""
    pitch = size + space
    columns = int((x1 - x0 - 2 * margin - size) / pitch + 1e-6) + 1
    rows = int((y1 - y0 - 2 * margin - size) / pitch + 1e-6) + 1
    left = x0 + (x1 - x0 - (columns - 1) * pitch) / 2
    bottom = y0 + (y1 - y0 - (rows - 1) * pitch) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = round((left + i * pitch) / GRID) * GRID, round((bottom + j * pitch) / GRID) * GRID
            canvas.square(cell, layer, x, y, size / 2)


# ------------------------------------------------------------------------------
# MOSFET
# ------------------------------------------------------------------------------
class Row:
    """A device row: its gate contact line, the side its rail is on, the rail edge."""

    def __init__(self, kind, gate_line, sign, rail_edge):
        self.kind, self.gate_line, self.sign, self.rail_edge = kind, gate_line, sign, rail_edge


P_ROW = Row("p", P_GATE_LINE, +1, VDD_RAIL[1])
N_ROW = Row("n", N_GATE_LINE, -1, VSS_RAIL[0])
RAIL_NET = {"p": "vdd", "n": "vss"}

CONTACT_GAP = 0.1  # licon to gate, above the 0.055 minimum, so pads of 0.32 fit

# The gain stage and the output inverter swing their drains against their
# gates, so their gate contacts sit further out to keep the two stubs apart.
# A femtofarad of coupling there doubled the comparator delay at ss_cold.
FAR = 2.0


def mos_width(w, l, nf, reach=0.5):
    pitch = l + 2 * CONTACT_GAP + 0.17
    return 0.145 + nf * pitch + reach + 0.165


def mos(canvas, cell, row, x0, w, l, nf, d, g, s, mirror=False, lvt=False, fingers=None, reach=0.5):
    """Draw a MOSFET of nf fingers, gate contact line at local y = 0 and the
    diffusion below it, and the gate contact reach beyond the last strip.
    fingers, if given, names each finger's device for an
    interdigitated pair ("a" or "b"), with strips named in d as a list.
    Returns [(net, [(x, y) for a via1])], strips and gates apart."""
    side = -1 if mirror else 1

    def at(x, y):
        return x0 + side * x, row.gate_line + row.sign * y

    def box(layer, xa, ya, xb, yb, net=None):
        (ax, ay), (bx, by) = at(xa, ya), at(xb, yb)
        canvas.rect(cell, layer, ax, ay, bx, by, net)

    pitch = l + 2 * CONTACT_GAP + 0.17
    strips = [0.145 + i * pitch for i in range(nf + 1)]
    gates = [0.145 + 0.085 + CONTACT_GAP + i * pitch for i in range(nf)]
    top, bottom = -0.5, -0.5 - w
    middle = (top + bottom) / 2
    contact_x = strips[-1] + reach
    terminals = {}

    # diffusion and implant marker
    box(DIFF, 0, bottom, strips[-1] + 0.145, top)
    if lvt:
        box(LVTN, -0.45, bottom - 0.35, contact_x + 0.45, 0.4)

    # strips: licon column and li1
    count = max(1, int((w - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
    column = [middle + (j - (count - 1) / 2) * 0.34 for j in range(count)]
    if fingers is None:
        names = [s if i % 2 == 0 else d for i in range(nf + 1)]
    else:
        names = d
    for x, net in zip(strips, names):
        for y in column:
            (cx, cy) = at(x, y)
            canvas.square(cell, LICON, cx, cy, 0.085)
        low = min(column[0] - 0.085 - 0.08, middle - 0.2, bottom + 0.115)
        high = max(column[-1] + 0.085 + 0.08, middle + 0.2, top - 0.115)
        box(LI1, x - 0.085, low, x + 0.085, high, net)

    # strip metal: pads for one finger, bars for more
    def strip_pad(x, y, net):
        cx, cy = at(x, y)
        mcon_pad(canvas, cell, cx, cy, net)
        terminals.setdefault(("strip", net), []).append((cx, cy))

    if nf == 1:
        for x, net in zip(strips, names):
            strip_pad(x, middle, net)
        source_y = middle
    else:
        if w < 1.0:
            raise ValueError("fingered devices need w >= 1")
        bar_y = {"rail": bottom + 0.2, "channel": top - 0.2}
        groups = {}
        for x, net in zip(strips, names):
            groups.setdefault(net, []).append(x)
        # The source bar lies on the rail side and the drain bar on the
        # channel side; a strip net that is neither gets its own pads.
        place = {s: "rail"} if fingers is None else {s: "rail", d[0]: "channel"}
        if fingers is None:
            place[d] = "channel"
        for net, xs in groups.items():
            where = place.get(net)
            if where is None:
                for x in xs:
                    strip_pad(x, middle, net)
                continue
            y = bar_y[where]
            for x in xs:
                strip_pad(x, y, net)
            box(MET1, xs[0] - 0.16, y - 0.16, xs[-1] + 0.16, y + 0.16, net)
        source_y = bar_y["rail"]

    # source straps to the rail
    if s == RAIL_NET[row.kind]:
        rail = (row.rail_edge - row.gate_line) * row.sign
        for x, net in zip(strips, names):
            if net == s:
                box(MET1, x - 0.16, rail - 0.1, x + 0.16, source_y + 0.16, s)

    # gates
    for x in gates:
        box(POLY, x, bottom - 0.13, x + l, 0.165)
    if fingers is None:
        box(POLY, gates[0], -0.165, contact_x + 0.165, 0.165)
        contacts = [(contact_x, g)]
    else:
        contacts = [(x + l / 2, g[name]) for x, name in zip(gates, fingers)]
    for x, net in contacts:
        cx, cy = at(x, 0)
        box(POLY, x - 0.165, -0.165, x + 0.165, 0.165)
        canvas.square(cell, LICON, cx, cy, 0.085)
        canvas.square(cell, NPC, cx, cy, 0.185)
        canvas.square(cell, LI1, cx, cy, 0.165, net)
        mcon_pad(canvas, cell, cx, cy, net)
        terminals.setdefault(("gate", net), []).append((cx, cy))
    return [(net, points) for (_, net), points in terminals.items()]


# ------------------------------------------------------------------------------
# Routing by named tracks
# ------------------------------------------------------------------------------
class Router:
    """Vertical metal-2 stubs from device pads to horizontal metal-1 tracks."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.spans = {}

    def stub(self, cell, x, y, track, net):
        ty = track_y(track)
        via1_stack(self.canvas, cell, x, y, net)
        self.canvas.rect(cell, MET2, x - STUB_HALF, min(y, ty) - 0.16, x + STUB_HALF, max(y, ty) + 0.16, net)

        # A stub from the other row that lands next to one of its own net
        # shares that via, joined on metal 2, since two vias would collide.
        stubs = self.spans.setdefault((track, net), [])
        near = [other for _, other in stubs if abs(other - x) < 0.45]
        if near:
            self.canvas.rect(cell, MET2, min(x, near[0]) - STUB_HALF, ty - 0.16, max(x, near[0]) + STUB_HALF, ty + 0.16, net)
            return
        via1_stack(self.canvas, cell, x, ty, net)
        stubs.append((cell, x))

    def tracks(self, top):
        """A track stays in a comparator's cell when only that cell uses it."""
        for (track, net), stubs in self.spans.items():
            cells = {cell for cell, _ in stubs}
            cell = cells.pop() if len(cells) == 1 else top
            xs = [x for _, x in stubs]
            ty = track_y(track)
            self.canvas.rect(cell, MET1, min(xs) - 0.16, ty - TRACK_HALF, max(xs) + 0.16, ty + TRACK_HALF, net)


def pack(items, x0, gap, mirror=False):
    """x origins of devices laid side by side from x0, outward."""
    places, x = [], x0
    for width, extra in items:
        x += extra
        places.append(-x if mirror else x)
        x += width + gap
    return places


# ------------------------------------------------------------------------------
# Comparator, one side of the axis
# ------------------------------------------------------------------------------
def comparator(canvas, router, cell, side, cap, out):
    """Drawn for the right side and mirrored for the left, so the two are
    images of each other about the quad's axis."""
    mirror = side < 0
    net = {name: f"{cell}_{name}" for name in ("tail", "diode", "stage", "gain")}
    net.update(inp=cap, inn="vref", out=out)
    track = {wire: name for name, wire in net.items()}
    track.update({cap: "cap", out: "out", "vref": "vref"})

    def wire(name):
        return net.get(name, name)

    # PMOS row: clamp, inverter, then the lvt group
    p_devices = [
        ("xclampp", dict(w=0.42, l=0.15, nf=1, d="gain",  g="active", s="vdd")),
        ("xoutp",   dict(w=1,    l=0.15, nf=1, d="out",   g="gain",   s="vdd", reach=FAR)),
        ("xgload",  dict(w=4,    l=1,    nf=4, d="gain",  g="vbcmp",  s="vdd", lvt=True)),
        ("xpair",   None),
        ("xtail",   dict(w=4,    l=1,    nf=8, d="tail",  g="vbcmp",  s="vdd", lvt=True)),
    ]
    widths = []
    for name, spec in p_devices:
        if spec is None:
            widths.append((mos_width(4, 0.5, 4) - 0.5 + 0.165, 0))
        else:
            extra = 1.2 if name == "xgload" else 0
            widths.append((mos_width(spec["w"], spec["l"], spec["nf"], spec.get("reach", 0.5)), extra))
    places = pack(widths, CMP_INNER, 0.6, mirror)
    pads = []
    for (name, spec), x in zip(p_devices, places):
        if spec is None:
            # Input pair, ABBA: xinp on the outer fingers, xinn on the inner
            # two, both sharing the tail strips and each with one finger of
            # each current direction.
            strips = [wire(n) for n in ("diode", "tail", "stage", "tail", "diode")]
            found = mos(canvas, cell, P_ROW, x, 4, 0.5, 4, d=strips, g={"a": cap, "b": "vref"},
                        s=wire("tail"), mirror=mirror, lvt=True, fingers=["a", "b", "b", "a"])
        else:
            spec = dict(spec, d=wire(spec["d"]), g=wire(spec["g"]), s=wire(spec["s"]))
            found = mos(canvas, cell, P_ROW, x, mirror=mirror, **spec)
        pads += found

    # NMOS row: clamp, inverter, gain stage, mirror load
    n_devices = [
        ("xclampn", dict(w=0.42, l=0.15, nf=1, d="stage", g="active_b", s="vss")),
        ("xoutn",   dict(w=0.5,  l=0.15, nf=1, d="out",   g="gain",     s="vss", reach=FAR)),
        ("xgain",   dict(w=1,    l=0.5,  nf=1, d="gain",  g="stage",    s="vss", reach=FAR)),
        ("xload2",  dict(w=1,    l=0.5,  nf=1, d="stage", g="diode",    s="vss")),
        ("xload1",  dict(w=1,    l=0.5,  nf=1, d="diode", g="diode",    s="vss")),
    ]
    widths = [(mos_width(spec["w"], spec["l"], spec["nf"], spec.get("reach", 0.5)), 0) for _, spec in n_devices]
    places = pack(widths, CMP_INNER, 0.6, mirror)
    for (name, spec), x in zip(n_devices, places):
        spec = dict(spec, d=wire(spec["d"]), g=wire(spec["g"]), s=wire(spec["s"]))
        pads += mos(canvas, cell, N_ROW, x, mirror=mirror, **spec)

    # stubs: one pad of each terminal, every gate of the pair
    for terminal, points in pads:
        if terminal in ("vdd", "vss"):
            continue
        for x, y in points if terminal in (cap, "vref") else points[:1]:
            router.stub(cell, x, y, track.get(terminal, terminal), terminal)


# ------------------------------------------------------------------------------
# Centre block: switches, latch, drivers
# ------------------------------------------------------------------------------
def centre(canvas, router, cell):
    def draw(row, x, spec, mirror=False):
        found = mos(canvas, cell, row, x, mirror=mirror, **spec)
        for terminal, points in found:
            if terminal in ("vdd", "vss"):
                continue
            for px, py in points[:1]:
                router.stub(cell, px, py, TRACK_OF.get(terminal, terminal), terminal)
        return dict(found)

    # discharge and reset switches, mirrored pairs
    switch = dict(w=5, l=0.15, nf=4, s="vss")
    reset = dict(w=1, l=0.15, nf=1, g="active_b", s="vss")
    width_reset = mos_width(1, 0.15, 1)
    found = {}
    found["xsw1"] = draw(N_ROW, -SWITCH_X, dict(switch, d="c1", g="q"), mirror=True)
    found["xsw2"] = draw(N_ROW, SWITCH_X, dict(switch, d="c2", g="qb"))
    x_reset = SWITCH_X - 0.6 - width_reset
    found["xrst1"] = draw(N_ROW, -x_reset, dict(reset, d="c1"), mirror=True)
    found["xrst2"] = draw(N_ROW, x_reset, dict(reset, d="c2"))

    # latch and drivers, NMOS
    n_logic = [
        dict(w=0.5, l=0.15, nf=1, d="state_b", g="cmp1",     s="vss"),
        dict(w=0.5, l=0.15, nf=1, d="state_b", g="active_b", s="vss"),
        dict(w=1,   l=0.15, nf=1, d="state_b", g="reset_b",  s="hold"),
        dict(w=1,   l=0.15, nf=1, d="hold",    g="state",    s="vss"),
        dict(w=1,   l=0.15, nf=1, d="state",   g="state_b",  s="vss"),
        dict(w=0.5, l=0.15, nf=1, d="q_pre",   g="state",    s="vss"),
        dict(w=1,   l=0.15, nf=1, d="q",       g="q_pre",    s="vss"),
        dict(w=1,   l=0.15, nf=1, d="qb",      g="state",    s="vss"),
        dict(w=0.5, l=0.15, nf=1, d="f_pre",   g="q_pre",    s="vss"),
        dict(w=1,   l=0.15, nf=1, d="fout",    g="f_pre",    s="vss"),
        dict(w=0.5, l=0.15, nf=1, d="reset_b", g="cmp2",     s="vss"),
    ]
    widths = [(mos_width(spec["w"], spec["l"], spec["nf"]), 0) for spec in n_logic]
    total = sum(width for width, _ in widths) + 0.6 * (len(widths) - 1)
    for spec, x in zip(n_logic, pack(widths, -total / 2, 0.6)):
        draw(N_ROW, x, spec)

    # latch and drivers, PMOS
    p_logic = [
        dict(w=3,    l=0.35, nf=1, d="upper",   g="cmp1",     s="vdd",   lvt=True),
        dict(w=3,    l=0.35, nf=1, d="lower",   g="active_b", s="upper", lvt=True),
        dict(w=3,    l=0.35, nf=1, d="state_b", g="reset_b",  s="lower", lvt=True),
        dict(w=3,    l=0.35, nf=1, d="state_b", g="state",    s="lower", lvt=True),
        dict(w=2,    l=0.15, nf=1, d="state",   g="state_b",  s="vdd"),
        dict(w=1,    l=0.15, nf=1, d="q_pre",   g="state",    s="vdd"),
        dict(w=0.42, l=1,    nf=1, d="q",       g="q_pre",    s="vdd"),
        dict(w=0.42, l=1,    nf=1, d="qb",      g="state",    s="vdd"),
        dict(w=1,    l=0.15, nf=1, d="f_pre",   g="q_pre",    s="vdd"),
        dict(w=2,    l=0.15, nf=1, d="fout",    g="f_pre",    s="vdd"),
        dict(w=1,    l=0.15, nf=1, d="reset_b", g="cmp2",     s="vdd"),
    ]
    widths = [(mos_width(spec["w"], spec["l"], spec["nf"]), 1.2 if n == 4 else 0) for n, spec in enumerate(p_logic)]
    total = sum(width + extra for width, extra in widths) + 0.6 * (len(widths) - 1)
    for spec, x in zip(p_logic, pack(widths, -total / 2 + P_LOGIC_SHIFT, 0.6)):
        draw(P_ROW, x, spec)
    return found


# Nets that share one track index on either side of the axis
TRACK_OF = {"c1": "cap", "c2": "cap", "cmp1": "out", "cmp2": "out"}


# ------------------------------------------------------------------------------
# Rails, taps, wells and implants
# ------------------------------------------------------------------------------
def rails(canvas, cell):
    half = RAIL_HALF_WIDTH

    # vdd rail on an n-tap, PMOS well and implants
    y0, y1 = VDD_RAIL
    canvas.rect(cell, MET1, -half, y0, half, y1, "vdd")
    tap_rail(canvas, cell, -half + 0.5, half - 0.5, (y0 + y1) / 2, "vdd")
    canvas.rect(cell, NSDM, -half + 0.3, y0 + 0.1, half - 0.3, y1 - 0.1)
    canvas.rect(cell, PSDM, -half + 0.3, y1 - 0.1, half - 0.3, P_GATE_LINE + 0.5)
    canvas.rect(cell, NWELL, -half, y0 - 0.5, half, P_GATE_LINE + 0.5)

    # vss rail on a p-tap, NMOS implant
    y0, y1 = VSS_RAIL
    canvas.rect(cell, MET1, -half, y0, half, y1, "vss")
    tap_rail(canvas, cell, -half + 0.5, half - 0.5, (y0 + y1) / 2, "vss")
    canvas.rect(cell, PSDM, -half + 0.3, y0 + 0.1, half - 0.3, y1 - 0.1)
    canvas.rect(cell, NSDM, -half + 0.3, N_GATE_LINE - 0.5, half - 0.3, y0 + 0.1)


def tap_rail(canvas, cell, x0, x1, y, net):
    canvas.rect(cell, TAP, x0, y - 0.25, x1, y + 0.25)
    canvas.rect(cell, LI1, x0, y - 0.25, x1, y + 0.25, net)
    count = int((x1 - x0 - 0.4) / 0.5)
    for i in range(count):
        x = x0 + 0.3 + i * 0.5
        canvas.square(cell, LICON, x, y, 0.085)
        canvas.square(cell, MCON, x, y, 0.085)


# ------------------------------------------------------------------------------
# MIM quad and top-plate routing
# ------------------------------------------------------------------------------
# C1 takes the top-left and bottom-right units, C2 the other diagonal. The
# outer units reach their bus down the side, the lower ones straight down, so
# each pair has one long and one short strap. The two pairs must cross, so the
# C2 bus lies 3 um below the C1 bus and its straps are that much longer.
def unit_box(column, row):
    x0 = UNIT_GAP / 2 if column > 0 else -UNIT_GAP / 2 - UNIT
    y0 = PLATE_Y0 + PLATE_EDGE + (UNIT + UNIT_GAP if row > 0 else 0)
    return x0, y0, x0 + UNIT, y0 + UNIT


UNITS = {
    "xc1a": (-1, +1, "c1"),
    "xc1b": (+1, -1, "c1"),
    "xc2a": (+1, +1, "c2"),
    "xc2b": (-1, -1, "c2"),
}
BUS_OF = {"c1": BUS1, "c2": BUS2}


def quad(canvas, cell):
    edge = UNIT + UNIT_GAP / 2 + PLATE_EDGE
    plate = (-edge, PLATE_Y0, edge, PLATE_Y0 + 2 * edge)
    canvas.rect(cell, MET3, *plate, "vss")

    # units: capm, via3 columns under a metal-4 frame
    # Metal 4 over a unit is extracted as capacitance to the bottom plate,
    # which capm shields in silicon: a solid plate gave 240 fF a unit. So the
    # top plate is reached by three stripes (edges and centre, which carries
    # the label) and two edge bars only.
    for name, (column, row, net) in UNITS.items():
        x0, y0, x1, y1 = unit_box(column, row)
        canvas.rect(cell, CAPM, x0, y0, x1, y1)
        canvas.rect(cell, MET4, x0, y0, x1, y0 + 1.2, net)
        canvas.rect(cell, MET4, x0, y1 - 1.2, x1, y1, net)
        for i in range(3):
            x = x0 + 1 + 24 * i
            canvas.rect(cell, MET4, x - 0.25, y0, x + 0.25, y1, net)
            for j in range(25):
                canvas.square(cell, VIA3, x, y0 + 1 + 2 * j, 0.1)
        canvas.label(MET4, net, (x0 + x1) / 2, (y0 + y1) / 2, LABEL_TYPE)

    # straps and buses
    side_x = edge + 4.0
    spans = {"c1": [], "c2": []}
    for name, (column, row, net) in UNITS.items():
        x0, y0, x1, y1 = unit_box(column, row)
        bus = BUS_OF[net]
        if row > 0:
            middle = (y0 + y1) / 2
            outer = column * side_x
            inner = column * (edge - PLATE_EDGE)
            canvas.rect(cell, MET4, outer, middle - STRAP / 2, inner - column * 1.0, middle + STRAP / 2, net)
            canvas.rect(cell, MET4, outer - column * STRAP, bus[0], outer, middle + STRAP / 2, net)
            x = outer - column * STRAP / 2
        else:
            x = (x0 + x1) / 2
            canvas.rect(cell, MET4, x - STRAP / 2, bus[0], x + STRAP / 2, y0 + 1.0, net)
        via_array(canvas, cell, VIA3, x - STRAP / 2, bus[0], x + STRAP / 2, bus[1], 0.2, 0.2, 0.3)
        spans[net].append(x)

    # buses end in the top-plate straps, res_generic_m3, and the mirror inputs
    for net, port, column in (("c1", "ich1", -1), ("c2", "ich2", +1)):
        bus = BUS_OF[net]
        outer = column * (side_x + 2.0)
        inner = max(spans[net], key=lambda x: -column * x) - column * STRAP / 2
        canvas.rect(cell, MET3, outer, bus[0], inner, bus[1], net)
        body = column * (side_x + 4.0)
        canvas.rect(cell, M3RES, outer, bus[0], body, bus[1])
        canvas.rect(cell, MET3, outer, bus[0], body, bus[1])
        pad = column * (side_x + 6.0)
        canvas.rect(cell, MET3, body, bus[0], pad, bus[1], port)
        canvas.label(MET3, port, (body + pad) / 2, (bus[0] + bus[1]) / 2)
        canvas.label(MET3, net, (outer + inner) / 2, (bus[0] + bus[1]) / 2, LABEL_TYPE)

    # bottom plate to the vss rail
    # Via2 stays below the capm edge.
    for x in (-30.0, 0.0, 30.0):
        canvas.rect(cell, MET2, x - 1, VSS_RAIL[0] + 0.1, x + 1, PLATE_Y0 + 0.9, "vss")
        via_array(canvas, cell, VIA2, x - 1, PLATE_Y0, x + 1, PLATE_Y0 + 0.9, 0.2, 0.2, 0.15)
        via_array(canvas, cell, VIA1, x - 1, VSS_RAIL[0], x + 1, VSS_RAIL[1], 0.15, 0.17, 0.2)


def risers(canvas, cell, switches):
    """c1 and c2 from their buses down to the switch drain bars."""
    for name, net in (("xsw1", "c1"), ("xsw2", "c2")):
        bus = BUS_OF[net]
        for x, y in switches[name][net]:
            via1_stack(canvas, cell, x, y, net)
            canvas.rect(cell, MET2, x - 0.3, bus[0], x + 0.3, bus[1], net)
            canvas.rect(cell, MET2, x - STUB_HALF, y - 0.16, x + STUB_HALF, bus[1], net)
            via_array(canvas, cell, VIA2, x - 0.3, bus[0], x + 0.3, bus[1], 0.2, 0.2, 0.1)


# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
def labels(canvas, router):
    canvas.label(MET1, "vdd", 0, sum(VDD_RAIL) / 2)
    canvas.label(MET1, "vss", 0, sum(VSS_RAIL) / 2)
    for net in ("vref", "active", "active_b", "vbcmp"):
        canvas.label(MET1, net, 0, track_y(net))
    for net, kind in (("fout", PIN_TYPE), ("state", LABEL_TYPE)):
        xs = [x for _, x in router.spans[(net, net)]]
        canvas.label(MET1, net, (min(xs) + max(xs)) / 2, track_y(net), kind)


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
def build():
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    canvas = Canvas(library)
    router = Router(canvas)
    top = canvas.cell("ledra_osc")
    for name in ("ledra_osc_cmp1", "ledra_osc_cmp2"):
        canvas.cell(name)
        top.add(gdstk.Reference(canvas.cells[name]))

    comparator(canvas, router, "ledra_osc_cmp2", +1, "c2", "cmp2")
    comparator(canvas, router, "ledra_osc_cmp1", -1, "c1", "cmp1")
    switches = centre(canvas, router, "ledra_osc")
    rails(canvas, "ledra_osc")
    quad(canvas, "ledra_osc")
    risers(canvas, "ledra_osc", switches)
    router.tracks("ledra_osc")
    labels(canvas, router)

    faults = canvas.check_nets()
    if faults:
        raise SystemExit("net spacing:\n  " + "\n  ".join(faults[:20]))
    return library


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the oscillator core's GDS")
    parser.add_argument("--out", default="build/gds/ledra_osc.gds")
    args = parser.parse_args(argv)
    library = build()
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    print(f"wrote {out}")


if __name__ == "__main__":
    sys.exit(main())
