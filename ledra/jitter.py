# ==============================================================================
# jitter.py  Period jitter estimate at 0.10 V from .noise
# ==============================================================================
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

INPUT_LEVEL       = 0.10
IDLE_LEVELS       = (0.25, 0.40)
TRIM_CODE         = 32
TRIM_BITS         = 6
VREF              = 0.5
IBIAS             = 10e-6

# ich1 is held at mid-ramp. ich2 is held above vref, so that cmp2 keeps the
# latch reset with C1 released and C2 on its switch, as during a C1 ramp. A
# free C2 leaves the latch with two operating points.
RAMP_HOLD         = 0.25
RESET_HOLD        = 0.6

# cmp1 is servoed to half of vdd, where the output inverter switches. The
# AOI211 trips higher (the latch held at 0.90 V and had flipped at 1.08 V at
# tt), so C1 stays released as it does up to the latch edge. The servo's
# corner lies near 1e-7 Hz, far below the noise span.
CROSSING_LEVEL    = 0.5

# Loop delay from a crossing to the release of the other capacitor, a round
# figure above the delay testbench's readings (under 12 ns). It is about 1 %
# of the period at 0.10 V.
LOOP_DELAY        = 15e-9

CAP_PROBE         = 1e6
POINTS_PER_DECADE = 10
GRID_PER_PERIOD   = 32

# The current span stops at 100 MHz. Above some 300 MHz the hold source and
# the metal-3 strap to C1 form a loop whose strap noise is not charge on C1.
CURRENT_SPAN      = (100.0, 100e6)
COMPARATOR_SPAN   = (100.0, 1e9)

SUM_TOLERANCE     = 0.02
FLAT_TOLERANCE    = 0.02
CONTRIBUTORS      = 6
R1                = "xvi.xr1"

SPICEINIT = ["set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue", "set num_threads=1"]


class JitterError(ValueError):
    """A simulation result that the estimate cannot be built on."""


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------
def read_raw(path):
    """Vectors of a real ngspice raw file, ASCII or binary, by name."""
    path = Path(path)
    if not path.is_file():
        raise JitterError(f"{path}: no such raw file")
    data = path.read_bytes()
    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise JitterError(f"{path}: the header ends before the values")
        line = data[position:end].decode(errors="replace")
        position = end + 1
        if line.startswith(("Binary:", "Values:")):
            kind = line.strip().rstrip(":")
            break
        if line.startswith("\t") and "Variables" in header:
            fields = line.split()
            if len(fields) < 3 or not fields[0].isdigit() or int(fields[0]) != len(names):
                raise JitterError(f"{path}: bad variable line {line!r}")
            names.append(fields[1])
            continue
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()

    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise JitterError(f"{path}: the header lacks the variable or point count") from error
    if "complex" in header.get("Flags", ""):
        raise JitterError(f"{path}: complex values, where a noise run writes real ones")
    if count != len(names) or count < 2 or points < 2:
        raise JitterError(f"{path}: {len(names)} variables listed, {count} declared, {points} points")
    if len(set(names)) != len(names):
        raise JitterError(f"{path}: a variable is listed twice")

    if kind == "Binary":
        body = data[position:]
        if len(body) != 8 * count * points:
            raise JitterError(f"{path}: {len(body)} bytes of values, {8 * count * points} expected")
        values = np.frombuffer(body, dtype="<f8")
    else:
        tokens = data[position:].decode(errors="replace").split()
        if len(tokens) != (count + 1) * points:
            raise JitterError(f"{path}: {len(tokens)} fields of values, {(count + 1) * points} expected")
        rows = [tokens[i:i + count + 1] for i in range(0, len(tokens), count + 1)]
        if [row[0] for row in rows] != [str(point) for point in range(points)]:
            raise JitterError(f"{path}: points missing or out of order")
        try:
            values = np.array([float(token) for row in rows for token in row[1:]])
        except ValueError as error:
            raise JitterError(f"{path}: {error}") from error

    table = values.reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise JitterError(f"{path}: the values hold nan or inf")
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def read_values(text, names):
    """The 'value NAME = NUMBER' lines that a deck echoes, for each name."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*value\s+(\w+)\s*=\s*(\S*)\s*$", line)
        if not match:
            continue
        name, number = match.groups()
        try:
            found[name] = float(number)
        except ValueError as error:
            raise JitterError(f"value {name}: {number!r} is not a number") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise JitterError(f"values missing from the log: {', '.join(missing)}")
    if not all(np.isfinite(found[name]) for name in names):
        raise JitterError("a value in the log is nan or inf")
    return {name: found[name] for name in names}


def run_deck(folder, name, lines):
    """Run one deck in batch ngspice in folder, and return its log."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text("\n".join(lines) + "\n")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise JitterError(f"ngspice could not start: {error}") from error
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise JitterError(f"{name}: ngspice exited with {done.returncode}, see {log}")
    for line in text.splitlines():
        stripped = line.strip().lower()
        if stripped.startswith("error") or "due to error" in stripped:
            raise JitterError(f"{name}: {line.strip()}")
        # a failed operating point falls back to a transient one, which can
        # leave the latch anywhere
        if "transient op started" in stripped:
            raise JitterError(f"{name}: the operating point needed a transient, see {log}")
    return text


# ------------------------------------------------------------------------------
# Device noise
# ------------------------------------------------------------------------------
def device_spectra(vectors, total="onoise_spectrum"):
    """Noise power density of each device at the output, as (all, flicker).

    A device's own vector holds its whole density, and its parts carry a
    suffix (.id, .rd, _thermal and so on), of which .1overf and _1overf are
    flicker. ngspice writes densities in V/sqrt(Hz), so they are squared,
    and the devices must add up to the total."""
    if "frequency" not in vectors or total not in vectors:
        raise JitterError(f"the noise run lacks frequency or {total}")
    sources = {name[len("onoise") + 1:]: values for name, values in vectors.items()
               if re.match(r"onoise[._]", name) and name != total}
    devices = {}
    for name, values in sources.items():
        parent = re.match(r"(.+)[._]\w+$", name)
        if parent and parent.group(1) in sources:
            continue
        flicker = sources.get(name + ".1overf", sources.get(name + "_1overf"))
        flicker = np.zeros_like(values) if flicker is None else flicker
        devices[name] = (values ** 2, flicker ** 2)
    if not devices:
        raise JitterError("the noise run holds no device contributions")

    added = sum(power for power, _ in devices.values())
    expected = vectors[total] ** 2
    if np.any(np.abs(added - expected) > SUM_TOLERANCE * expected):
        worst = np.max(np.abs(added / np.maximum(expected, 1e-300) - 1))
        raise JitterError(f"the devices miss {total} by {100 * worst:.1f} %")
    return devices


def instance_of(device, prefix=""):
    """Instance path of a noise source below prefix, without the kit's own
    wrappers (the M inside each FET, the body and head of a poly resistor)."""
    path = device.split(".", 1)[1] if re.match(r"[a-z]\.", device) else device
    if prefix and path.startswith(prefix + "."):
        path = path[len(prefix) + 1:]
    else:
        path = path.removeprefix("xdut.")
    return re.sub(r"(\.x0)?\.(msky130_\w+|rhead|rbody)$", "", path)


def extracted_devices(netlist_text, cell="ledra_osc"):
    """Gate and channel nets of each transistor of one cell. Extraction
    renumbers devices and splits them into fingers, so contributors in the
    layout view are named and added by their nets."""
    devices = {}
    for fields in subcircuits(netlist_text).get(cell, {}).get("lines", []):
        if fields[0].lower().startswith("x") and len(fields) > 5 and "fet" in fields[5]:
            drain, gate, source = fields[1:4]
            devices[fields[0].lower()] = f"g={gate} {'/'.join(sorted((drain, source)))}"
    return devices


def label(instance, described):
    block, _, name = instance.partition(".")
    if block == "xosc" and name in described:
        return f"xosc[{described[name]}]"
    return instance


# ------------------------------------------------------------------------------
# Period response
# ------------------------------------------------------------------------------
@dataclass
class Ramp:
    current: float
    cap: float
    vref: float = VREF
    delay: float = LOOP_DELAY

    @property
    def slope(self):
        return self.current / self.cap

    @property
    def duration(self):
        # the held capacitor starts at I R_on, some 0.2 mV, taken as zero
        return self.vref / self.slope

    @property
    def period(self):
        return 2 * (self.duration + self.delay)


# Each weight is the period jitter variance (s^2) per unit of one-sided power
# density at f. Jitter is the rms difference of adjacent periods over
# sqrt(2). Noise slower than a period moves adjacent periods alike and
# cancels. That part is a slow frequency wander, which the counter's gate
# averages. For noise that is white over a period the result is the plain rms
# period jitter.
def differencing(f, ramp):
    return 2 * np.sin(np.pi * f * ramp.period) ** 2


def common_weight(f, ramp):
    """Current noise that charges both capacitors, each over its own ramp."""
    tau = ramp.duration
    window = tau ** 2 * np.sinc(f * tau) ** 2 * 4 * np.cos(np.pi * f * (tau + ramp.delay)) ** 2
    return window / ramp.current ** 2 * differencing(f, ramp)


def branch_weight(f, ramp):
    """Current noise of one mirror output, which charges its own capacitor.
    The other output is an independent copy of it."""
    tau = ramp.duration
    return 2 * tau ** 2 * np.sinc(f * tau) ** 2 / ramp.current ** 2 * differencing(f, ramp)


def crossing_weight(f, ramp):
    """Input noise of one comparator at its crossing. Both comparators cross
    once a period, independently."""
    return 2 * differencing(f, ramp) / ramp.slope ** 2


def frequency_grid(span, ramp):
    step = 1.0 / (GRID_PER_PERIOD * ramp.period)
    return np.arange(span[0], span[1] + step / 2, step)


def resample(freq, power, grid):
    """Density on the fine grid, interpolated in log-log."""
    floor = 1e-300
    logs = np.interp(np.log(grid), np.log(freq), np.log(np.maximum(power, floor)))
    return np.where(logs <= np.log(floor) + 1, 0.0, np.exp(logs))


def integrate(freq, power, grid, weight):
    return float(np.trapezoid(resample(freq, power, grid) * weight, grid))


@dataclass
class Part:
    white: float = 0.0
    flicker: float = 0.0

    @property
    def total(self):
        return self.white + self.flicker


def budget(freq, devices, grid, weight_of, scale=1.0, prefix=""):
    """Weighted variance of each instance, white and flicker apart.
    weight_of(instance) picks the weight, and scale refers the output
    density to the input."""
    parts = {}
    for device, (power, flicker) in devices.items():
        instance = instance_of(device, prefix)
        weight = weight_of(instance)
        part = parts.setdefault(instance, Part())
        part.white += integrate(freq, np.maximum(power - flicker, 0.0) * scale, grid, weight)
        part.flicker += integrate(freq, flicker * scale, grid, weight)
    return parts


def summed(parts):
    return Part(sum(p.white for p in parts.values()), sum(p.flicker for p in parts.values()))


def is_branch(instance):
    """Devices of the C1 output of the mirror and of the core beyond it."""
    block, _, name = instance.partition(".")
    return block == "xosc" or (block == "xmirror" and name.startswith(("xma", "xca")))


def density_at(freq, power, target):
    return float(np.exp(np.interp(np.log(target), np.log(freq), np.log(np.maximum(power, 1e-300)))))


def jitter_pct(variance, period):
    if not variance >= 0 or not period > 0:
        raise JitterError("the variance is negative or the period is not positive")
    return 100.0 * np.sqrt(variance) / period


# ------------------------------------------------------------------------------
# Channel netlist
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
    """Ports, instances (name, cell, nets) and element lines of each .subckt."""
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
    cell's instance name and nets."""
    for name, child, nets in cells.get(top, {}).get("instances", []):
        if child == cell:
            return path, top, name, nets
        if child in cells:
            found = find_cell(cells, child, cell, path + (name,))
            if found:
                return found
    return None


@dataclass
class Core:
    """Where ledra_osc sits in the channel under xdut."""
    prefix: str
    parent: str
    instance: str
    nets: dict

    def net(self, port):
        return f"{self.prefix}.{self.nets[port]}"

    def node(self, name):
        return f"{self.prefix}.{self.instance}.{name}"


def locate_core(top_text, netlist_text, top="ledra", cell="ledra_osc"):
    cells = subcircuits(top_text)
    found = find_cell(cells, top, cell)
    if not found:
        raise JitterError(f"no {cell} below {top} in the top netlist")
    path, parent, instance, nets = found
    ports = subcircuits(netlist_text).get(cell, {}).get("ports")
    if not ports or len(ports) != len(nets):
        raise JitterError(f"{cell} is missing from the cell netlist or its ports differ")
    return Core(".".join(("xdut",) + path), parent, instance, dict(zip(ports, nets)))


def wire_loads(top_text, parent, nets):
    """The estimated wire loads of parent on the given nets."""
    loads = []
    for fields in subcircuits(top_text)[parent]["lines"]:
        if fields[0].lower().startswith("cw_") and len(fields) == 4 and fields[1] in nets:
            loads.append(f"{fields[0]} {fields[1]} 0 {fields[3]}")
    return loads


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def current_deck(header, netlist, top, core):
    """Channel A at 0.10 V and code 32, with ich1 and ich2 held. The hold
    sources reach the nets inside the channel by their hierarchical names."""
    trims = " ".join("trim_high" if TRIM_CODE >> bit & 1 else "trim_low" for bit in range(TRIM_BITS))
    return [
        "Ledra jitter, current noise into C1",
        f".include {header}",
        f".include {netlist}",
        f".include {top}",
        "",
        "vsupply   vdd       0          {vdd}",
        f"ibias     vdd       ibias      {IBIAS}",
        f"vdrive_a  drive_a   0          dc {INPUT_LEVEL} ac 1",
        f"vdrive_b  drive_b   0          dc {IDLE_LEVELS[0]}",
        f"vdrive_c  drive_c   0          dc {IDLE_LEVELS[1]}",
        "rin_a     drive_a   vin_a      1k",
        "rin_b     drive_b   vin_b      1k",
        "rin_c     drive_c   vin_c      1k",
        f"vref      vref      0          dc {VREF}",
        "ven       en        0          dc {vdd}",
        "vsel0     sel0      0          dc 0",
        "vsel1     sel1      0          dc 0",
        "vhigh     trim_high 0          dc {vdd}",
        "vlow      trim_low  0          dc 0",
        "",
        "xdut vdd 0 vin_a vin_b vin_c vref ibias en sel0 sel1",
        f"+ {trims}",
        f"+ {trims}",
        f"+ {trims}",
        "+ fout ledra",
        "xfout     fout      0 0 vdd vdd fout_load sky130_fd_sc_hd__buf_2",
        "cfout     fout_load 0          50f",
        "",
        f"vhold1    hold1     0          dc {RAMP_HOLD}",
        f"vsense    hold1     {core.net('ich1')} dc 0",
        "hsense    sense     0          vsense 1",
        f"vhold2    {core.net('ich2')} 0 dc {RESET_HOLD}",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let ramp_current = -vsense#branch",
        f"let released = v({core.node('q')})",
        "echo \"value ramp_current = $&ramp_current\"",
        "echo \"value released = $&released\"",
        "",
        "* timing capacitance at ich1",
        "alter vdrive_a acmag = 0",
        "alter vhold1 acmag = 1",
        f"ac lin 1 {CAP_PROBE:g} {CAP_PROBE:g}",
        f"let timing_cap = imag(vsense#branch)/(2*pi*{CAP_PROBE:g})",
        "echo \"value timing_cap = $&timing_cap\"",
        "",
        "* current noise into ich1, referred to the channel A input",
        "alter vhold1 acmag = 0",
        "alter vdrive_a acmag = 1",
        f"noise v(sense) vdrive_a dec {POINTS_PER_DECADE} {CURRENT_SPAN[0]:g} {CURRENT_SPAN[1]:g} 1",
        "setplot noise1",
        "set filetype=binary",
        "write current.raw",
        ".endc",
        ".end",
    ]


def comparator_deck(header, netlist, loads):
    """ledra_bias and ledra_osc alone, with ich1 servoed to the crossing."""
    return [
        "Ledra jitter, comparator noise at the crossing",
        f".include {header}",
        f".include {netlist}",
        "",
        "vsupply   vdd       0          {vdd}",
        f"ibias     vdd       ibias      {IBIAS}",
        "vactive   active    0          dc {vdd}",
        "vactiveb  active_b  0          dc 0",
        f"vref      vref      0          dc {VREF}",
        "",
        "xbias ibias active active_b vbp vbn vbc vbcmp vbdac vdd 0 ledra_bias",
        "xosc ich1 ich2 vref active active_b vbcmp fout vdd 0 ledra_osc",
        "xfout     fout      0 0 vdd vdd fout_load sky130_fd_sc_hd__buf_2",
        "cfout     fout_load 0          50f",
        *loads,
        "",
        f"vhold2    ich2      0          dc {RESET_HOLD}",
        "vprobe    ich1      hold       dc 0 ac 1",
        "",
        "* DC servo, open above a microhertz",
        "eservo    hold      vref       filt 0 1",
        "gservo    filt      0          xosc.cmp1 target 1m",
        f"vtarget   target    0          dc {{{CROSSING_LEVEL}*vdd}}",
        "rservo    filt      0          1k noisy=0",
        "cservo    filt      0          1k",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let crossing = v(ich1)",
        "let output = v(xosc.cmp1)",
        "let released = v(xosc.q)",
        "echo \"value crossing = $&crossing\"",
        "echo \"value output = $&output\"",
        "echo \"value released = $&released\"",
        f"noise v(xosc.cmp1) vprobe dec {POINTS_PER_DECADE} {COMPARATOR_SPAN[0]:g} {COMPARATOR_SPAN[1]:g} 1",
        "setplot noise1",
        "set filetype=binary",
        "write comparator.raw",
        ".endc",
        ".end",
    ]


# ------------------------------------------------------------------------------
# Estimate
# ------------------------------------------------------------------------------
def current_part(vectors, ramp, prefix=""):
    devices = device_spectra(vectors)
    freq = vectors["frequency"]
    grid = frequency_grid((freq[0], freq[-1]), ramp)
    common = common_weight(grid, ramp)
    branch = branch_weight(grid, ramp)
    return budget(freq, devices, grid, lambda instance: branch if is_branch(instance) else common,
                  prefix=prefix)


def low_frequency_gain(vectors):
    """Gain from the noise input to the output at the low end, which must
    be flat over the first decade."""
    freq = vectors["frequency"]
    source = vectors.get("inoise_spectrum")
    if source is None or "onoise_spectrum" not in vectors:
        raise JitterError("the noise run lacks inoise_spectrum or onoise_spectrum")
    first = freq <= freq[0] * 10
    if not np.all(source[first] > 0):
        raise JitterError("the input noise is zero at the low end")
    gain = vectors["onoise_spectrum"][first] / source[first]
    if not gain[0] > 0 or np.max(np.abs(gain / gain[0] - 1)) > FLAT_TOLERANCE:
        raise JitterError("the gain is not flat over the first decade, so the DC point is not linear")
    return float(gain[0])


def comparator_part(vectors, ramp):
    """Input noise of the comparator as its own response filters it: the
    output density over the low-frequency gain squared."""
    devices = device_spectra(vectors)
    gain = low_frequency_gain(vectors)
    freq = vectors["frequency"]
    grid = frequency_grid((freq[0], freq[-1]), ramp)
    weight = crossing_weight(grid, ramp)
    return budget(freq, devices, grid, lambda instance: weight, scale=1.0 / gain ** 2), gain


def noise_bandwidth(vectors, gain):
    freq = vectors["frequency"]
    response = (vectors["onoise_spectrum"] / vectors["inoise_spectrum"] / gain) ** 2
    return float(np.trapezoid(response, freq))


def r1_variance(parts):
    """R1's part of the jitter variance. R1 must make noise, or the kit's
    poly resistor has gone silent in .noise and the estimate is void."""
    part = parts.get(R1)
    if part is None:
        raise JitterError(f"R1 ({R1}) is missing from the noise sources")
    if not part.total > 0:
        raise JitterError(f"R1 ({R1}) makes no noise, so the analysis cannot be trusted")
    return part.total


def ranked(parts, total, key=lambda instance: instance):
    """Shares in percent of total, largest first, added up by key."""
    merged = {}
    for instance, part in parts.items():
        merged[key(instance)] = merged.get(key(instance), 0.0) + part.total
    return [(name, 100.0 * value / total) for name, value in
            sorted(merged.items(), key=lambda item: item[1], reverse=True)]


def check_released(values, vdd, what):
    if values["released"] > 0.1 * vdd:
        raise JitterError(f"{what}: q is at {values['released']:.3f} V, so C1 is not released")


def measure_current(folder, header, netlist, top, core, vdd):
    log = run_deck(folder, "current", current_deck(header, netlist, top, core))
    values = read_values(log, ["ramp_current", "timing_cap", "released"])
    check_released(values, vdd, "current")
    if not (values["ramp_current"] > 0 and values["timing_cap"] > 0):
        raise JitterError("current: the ramp current or the timing capacitance is not positive")
    ramp = Ramp(values["ramp_current"], values["timing_cap"])
    vectors = read_raw(folder / "current.raw")
    return ramp, vectors, current_part(vectors, ramp, core.prefix)


def measure_comparator(folder, header, netlist, loads, ramp, vdd):
    log = run_deck(folder, "comparator", comparator_deck(header, netlist, loads))
    values = read_values(log, ["crossing", "output", "released"])
    check_released(values, vdd, "comparator")
    if abs(values["output"] - CROSSING_LEVEL * vdd) > 0.05 * vdd:
        raise JitterError(f"comparator: cmp1 rests at {values['output']:.3f} V, off its linear point")
    if abs(values["crossing"] - VREF) > 0.02:
        raise JitterError(f"comparator: the crossing lies at {values['crossing']:.4f} V, far from vref")
    vectors = read_raw(folder / "comparator.raw")
    parts, gain = comparator_part(vectors, ramp)
    return values, vectors, parts, gain


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    top = Path.cwd() / "spice" / "ledra.spice"
    top_text = top.read_text()
    netlist_text = Path(netlist).read_text()
    core = locate_core(top_text, netlist_text)
    described = extracted_devices(netlist_text)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")

    ramp, current_vectors, current = measure_current(folder, header, netlist, top, core, vdd)
    r1 = r1_variance(current)
    loads = wire_loads(top_text, core.parent, {core.nets[port] for port in ("ich1", "ich2", "vbcmp")})
    values, comparator_vectors, comparator, gain = measure_comparator(folder, header, netlist, loads,
                                                                      ramp, vdd)

    # parts and densities
    current_sum = summed(current)
    comparator_sum = summed(comparator)
    variance = current_sum.total + comparator_sum.total
    f_osc = 1 / ramp.period
    density = density_at(current_vectors["frequency"], current_vectors["onoise_spectrum"] ** 2, f_osc)
    input_noise = np.sqrt(comparator_sum.total / 2) * ramp.slope

    print("# Estimate from .noise at the 0.10 V operating point. ngspice has no periodic")
    print("# noise analysis and its devices are silent in transient, so no run measures it.")
    print("# Period jitter is the rms difference of adjacent periods over sqrt(2). Flicker")
    print("# slower than a period moves adjacent periods alike and is left out as a slow")
    print("# frequency wander, which the counter's gate averages.")
    print(f"# ramp {ramp.current * 1e6:.3f} uA into {ramp.cap * 1e12:.3f} pF, slope "
          f"{ramp.slope * 1e-6:.4f} V/us, period {ramp.period * 1e6:.4f} us with "
          f"{LOOP_DELAY * 1e9:.0f} ns loop delays")
    print(f"# current     white {np.sqrt(current_sum.white) * 1e9:.4f} ns, "
          f"flicker {np.sqrt(current_sum.flicker) * 1e9:.4f} ns rms")
    print(f"# comparator  white {np.sqrt(comparator_sum.white) * 1e9:.4f} ns, "
          f"flicker {np.sqrt(comparator_sum.flicker) * 1e9:.4f} ns rms")
    print(f"# comparator gain {gain:.0f} at cmp1 {values['output']:.3f} V, input "
          f"{values['crossing'] * 1e3:.3f} mV, noise bandwidth "
          f"{noise_bandwidth(comparator_vectors, gain) * 1e-6:.1f} MHz")
    print(f"# R1 holds {100 * r1 / current_sum.total:.2f} % of the current part")
    for name, pct in ranked(current, variance, lambda instance: instance.split(".")[0]):
        if pct < 0.01:
            break
        print(f"# block       {name:44s} {pct:6.2f} % of the variance, current")
    for name, pct in ranked(current, variance)[:CONTRIBUTORS]:
        print(f"# contributor {name:44s} {pct:6.2f} % of the variance, current")
    for name, pct in ranked(comparator, variance, lambda instance: label(instance, described))[:CONTRIBUTORS]:
        print(f"# contributor {name:44s} {pct:6.2f} % of the variance, comparator")

    print(f"f_estimate_mhz = {f_osc * 1e-6:.5f}")
    print(f"ich_noise_pa_rthz = {np.sqrt(density) * 1e12:.4f}")
    print(f"current_jitter_ns = {np.sqrt(current_sum.total) * 1e9:.4f}")
    print(f"comparator_noise_uv = {input_noise * 1e6:.2f}")
    print(f"comparator_jitter_ns = {np.sqrt(comparator_sum.total) * 1e9:.4f}")
    print(f"r1_share_pct = {100 * r1 / variance:.3f}")
    print(f"jitter_ns = {np.sqrt(variance) * 1e9:.4f}")
    print(f"jitter_pct = {jitter_pct(variance, ramp.period):.5f}")


if __name__ == "__main__":
    try:
        main()
    except (JitterError, KeyError, OSError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        sys.exit(1)
