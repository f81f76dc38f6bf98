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

from ledra.netlist import NetlistError, locate, subcircuits, wire_loads
from ledra.waveform import WaveformError, read_raw

INPUT_LEVEL       = 0.10
IDLE_LEVELS       = (0.25, 0.40, 0.15)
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

# counter of the longest gate
GATE_PERIODS      = 1024
CLOCK             = 20e6

# Flicker makes period jitter and code noise grow with the time they are
# watched over, so both are deviations from the mean over a stated record. At
# 0.10 V a 1 s record holds about 340 of the longest gates.
RECORD            = 1.0

# The spans start a decade below 1/RECORD, under which the record's own mean
# takes out all but a few per mille. The current span stops at 100 MHz. Above
# some 300 MHz the hold source and the metal-3 strap to C1 form a loop whose
# strap noise is not charge on C1.
CURRENT_SPAN      = (0.1, 100e6)
COMPARATOR_SPAN   = (0.1, 1e9)

# folding grid
LOG_POINTS        = 1201
GRID_PER_LOBE     = 16
ALIAS_POINTS      = 65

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


# Each weight is |H(f)|^2, the variance of one period (s^2) per unit of
# one-sided power density at f.
def common_weight(f, ramp):
    """Current noise that charges both capacitors, each over its own ramp."""
    tau = ramp.duration
    return tau ** 2 * np.sinc(f * tau) ** 2 * 4 * np.cos(np.pi * f * (tau + ramp.delay)) ** 2 / ramp.current ** 2


def branch_weight(f, ramp):
    """Current noise of one mirror output, which charges its own capacitor.
    The other output is an independent copy of it."""
    tau = ramp.duration
    return 2 * tau ** 2 * np.sinc(f * tau) ** 2 / ramp.current ** 2


def crossing_weight(f, ramp):
    """Input noise of one comparator at its crossing. Both comparators cross
    once a period, independently."""
    return np.full_like(f, 2 / ramp.slope ** 2)


def shared_crossing_weight(f, ramp):
    """Noise that reaches both comparators alike, as from their common bias
    line, half a period apart."""
    return 4 * np.cos(np.pi * f * ramp.period / 2) ** 2 / ramp.slope ** 2


WEIGHTS = {
    "common":          common_weight,
    "branch":          branch_weight,
    "crossing":        crossing_weight,
    "shared_crossing": shared_crossing_weight,
}


def resample(freq, power, points):
    """Density at the given points, interpolated in log-log."""
    floor = 1e-300
    logs = np.interp(np.log(points), np.log(freq), np.log(np.maximum(power, floor)))
    return np.where(logs <= np.log(floor) + 1, 0.0, np.exp(logs))


# ------------------------------------------------------------------------------
# Period sequence
# ------------------------------------------------------------------------------
# The oscillator samples its noise once a period, so the sequence of period
# deviations holds the density folded into 0 to 1/(2T). Noise near each
# harmonic of fout lands near zero, where the gate sums it whole.
class PeriodSequence:
    """Folding grid and kernels of the period sequence of one ramp."""

    def __init__(self, span, ramp, record=RECORD):
        period = ramp.period
        half = 1 / (2 * period)
        if not record > GATE_PERIODS * period:
            raise JitterError(f"a record of {record:g} s is shorter than one gate of {GATE_PERIODS} periods")
        if span[0] > 0.1 / record:
            raise JitterError(f"the noise run starts at {span[0]:g} Hz, above a tenth of 1/record")
        if span[1] < 2 / period:
            raise JitterError(f"the noise run stops at {span[1]:g} Hz, below twice fout")
        self.span = span
        self.period = period
        self.record = record

        # baseband grid
        step = 1 / (GRID_PER_LOBE * GATE_PERIODS * period)
        self.grid = np.unique(np.concatenate([np.geomspace(span[0], half, LOG_POINTS),
                                              np.arange(span[0], half, step), [half]]))

        # images above half of fout
        self.coarse = np.linspace(0.0, half, ALIAS_POINTS)
        harmonics = np.arange(1, int(span[1] * period) + 2)[:, None] / period
        images = np.concatenate([harmonics + self.coarse, harmonics - self.coarse])
        self.inside = (images >= span[0]) & (images <= span[1])
        self.images = images[self.inside]

        self.weights = {name: (weight(self.grid, ramp), weight(self.images, ramp))
                        for name, weight in WEIGHTS.items()}
        record_mean = 1 - np.sinc(self.grid * record) ** 2
        ratio = np.sin(np.pi * self.grid * GATE_PERIODS * period) / np.sin(np.pi * self.grid * period)
        self.kernels = {
            "period": record_mean,
            "cycle":  2 * np.sin(np.pi * self.grid * period) ** 2,
            "gate":   ratio ** 2 * record_mean,
        }

    @property
    def periods(self):
        return self.record / self.period

    def fold(self, freq, power, weight):
        """Weighted density of the period sequence on the baseband grid."""
        on_grid, on_images = self.weights[weight]
        images = np.zeros(self.inside.shape)
        images[self.inside] = resample(freq, power, self.images) * on_images
        aliased = np.interp(self.grid, self.coarse, images.sum(axis=0))
        return resample(freq, power, self.grid) * on_grid + aliased

    def integrate(self, folded, kind):
        return float(np.trapezoid(folded * self.kernels[kind], self.grid))


@dataclass
class Part:
    white: float = 0.0
    flicker: float = 0.0

    @property
    def total(self):
        return self.white + self.flicker


KINDS = ("period", "cycle", "gate")


def budget(freq, devices, sequence, weight_of, scale=1.0, prefix=""):
    """Variance of each instance for each kind of figure, white and flicker
    apart. weight_of(instance) names the weight, and scale refers the output
    density to the input."""
    parts = {kind: {} for kind in KINDS}
    for device, (power, flicker) in devices.items():
        instance = instance_of(device, prefix)
        weight = weight_of(instance)
        white = sequence.fold(freq, np.maximum(power - flicker, 0.0) * scale, weight)
        slow = sequence.fold(freq, flicker * scale, weight)
        for kind in KINDS:
            part = parts[kind].setdefault(instance, Part())
            part.white += sequence.integrate(white, kind)
            part.flicker += sequence.integrate(slow, kind)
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


def code_counts(variance, clock=CLOCK):
    """rms code noise of a gate whose length has the given variance (s^2)."""
    if not variance >= 0 or not clock > 0:
        raise JitterError("the variance is negative or the clock is not positive")
    return clock * np.sqrt(variance)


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
        f"vdrive_d  drive_d   0          dc {IDLE_LEVELS[2]}",
        "rin_a     drive_a   vin_a      1k",
        "rin_b     drive_b   vin_b      1k",
        "rin_c     drive_c   vin_c      1k",
        "rin_d     drive_d   vin_d      1k",
        f"vref      vref      0          dc {VREF}",
        "ven       en        0          dc {vdd}",
        "vsel0     sel0      0          dc 0",
        "vsel1     sel1      0          dc 0",
        "vhigh     trim_high 0          dc {vdd}",
        "vlow      trim_low  0          dc 0",
        "",
        "xdut vdd 0 vin_a vin_b vin_c vin_d vref ibias en sel0 sel1",
        f"+ {trims}",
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
def current_part(vectors, ramp, prefix="", record=RECORD):
    devices = device_spectra(vectors)
    freq = vectors["frequency"]
    sequence = PeriodSequence((freq[0], freq[-1]), ramp, record)
    return budget(freq, devices, sequence, lambda instance: "branch" if is_branch(instance) else "common",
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


def is_shared(instance):
    """Devices of the bias block, whose vbcmp feeds both comparators."""
    return instance.partition(".")[0] == "xbias"


def comparator_part(vectors, ramp, record=RECORD):
    """Input noise of the comparator as its own response filters it: the
    output density over the low-frequency gain squared."""
    devices = device_spectra(vectors)
    gain = low_frequency_gain(vectors)
    freq = vectors["frequency"]
    sequence = PeriodSequence((freq[0], freq[-1]), ramp, record)
    parts = budget(freq, devices, sequence,
                   lambda instance: "shared_crossing" if is_shared(instance) else "crossing",
                   scale=1.0 / gain ** 2)
    return parts, gain


def input_noise(vectors, gain, record=RECORD):
    """rms input noise of one comparator over the record."""
    freq = vectors["frequency"]
    grid = np.geomspace(freq[0], freq[-1], LOG_POINTS * 4)
    power = resample(freq, vectors["onoise_spectrum"] ** 2, grid) / gain ** 2
    return float(np.sqrt(np.trapezoid(power * (1 - np.sinc(grid * record) ** 2), grid)))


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
    core = locate(top_text, netlist_text, "ledra_osc")
    described = extracted_devices(netlist_text)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")

    ramp, current_vectors, current = measure_current(folder, header, netlist, top, core, vdd)
    loads = wire_loads(top_text, core.parent, {core.nets[port] for port in ("ich1", "ich2", "vbcmp")})
    values, comparator_vectors, comparator, gain = measure_comparator(folder, header, netlist, loads,
                                                                      ramp, vdd)

    # sums of each kind
    sums = {kind: (summed(current[kind]), summed(comparator[kind])) for kind in KINDS}
    variance = {kind: from_current.total + from_comparator.total
                for kind, (from_current, from_comparator) in sums.items()}
    current_sum, comparator_sum = sums["period"]
    r1 = r1_variance(current["period"])
    f_osc = 1 / ramp.period
    density = density_at(current_vectors["frequency"], current_vectors["onoise_spectrum"] ** 2, f_osc)

    print("# Estimates from .noise at the 0.10 V operating point. ngspice has no periodic")
    print("# noise analysis and its devices are silent in transient, so no run measures them.")
    print(f"# Period jitter is the rms deviation of one period from the mean period over a "
          f"{RECORD:g} s record")
    print(f"# ({RECORD / ramp.period:.0f} periods), flicker included. Cycle jitter is the rms "
          f"difference of adjacent")
    print("# periods over sqrt(2), in which flicker slower than a period cancels. Code noise is")
    print(f"# the rms deviation of one code of the {GATE_PERIODS}-period gate at "
          f"{CLOCK * 1e-6:g} MHz from the mean code")
    print("# over the record, flicker included and the count quantisation at the gate edges not.")
    print(f"# ramp {ramp.current * 1e6:.3f} uA into {ramp.cap * 1e12:.3f} pF, slope "
          f"{ramp.slope * 1e-6:.4f} V/us, period {ramp.period * 1e6:.4f} us with "
          f"{LOOP_DELAY * 1e9:.0f} ns loop delays")
    for kind, (from_current, from_comparator) in sums.items():
        print(f"# {kind:6s} current white {np.sqrt(from_current.white) * 1e9:8.4f} ns, flicker "
              f"{np.sqrt(from_current.flicker) * 1e9:8.4f} ns; comparator white "
              f"{np.sqrt(from_comparator.white) * 1e9:8.4f} ns, flicker "
              f"{np.sqrt(from_comparator.flicker) * 1e9:8.4f} ns rms")
    print(f"# comparator gain {gain:.0f} at cmp1 {values['output']:.3f} V, input "
          f"{values['crossing'] * 1e3:.3f} mV, noise bandwidth "
          f"{noise_bandwidth(comparator_vectors, gain) * 1e-6:.1f} MHz")
    print(f"# R1 holds {100 * r1 / current_sum.total:.2f} % of the current part")
    total = variance["period"]
    for name, pct in ranked(current["period"], total, lambda instance: instance.split(".")[0]):
        if pct < 0.01:
            break
        print(f"# block       {name:44s} {pct:6.2f} % of the period variance, current")
    for name, pct in ranked(current["period"], total)[:CONTRIBUTORS]:
        print(f"# contributor {name:44s} {pct:6.2f} % of the period variance, current")
    for name, pct in ranked(comparator["period"], total,
                            lambda instance: label(instance, described))[:CONTRIBUTORS]:
        print(f"# contributor {name:44s} {pct:6.2f} % of the period variance, comparator")

    print(f"f_estimate_mhz = {f_osc * 1e-6:.5f}")
    print(f"ich_noise_pa_rthz = {np.sqrt(density) * 1e12:.4f}")
    print(f"current_jitter_ns = {np.sqrt(current_sum.total) * 1e9:.4f}")
    print(f"comparator_noise_uv = {input_noise(comparator_vectors, gain) * 1e6:.2f}")
    print(f"comparator_jitter_ns = {np.sqrt(comparator_sum.total) * 1e9:.4f}")
    print(f"r1_share_pct = {100 * r1 / total:.3f}")
    print(f"jitter_ns = {np.sqrt(total) * 1e9:.4f}")
    print(f"jitter_pct = {jitter_pct(total, ramp.period):.5f}")
    print(f"cycle_jitter_pct = {jitter_pct(variance['cycle'], ramp.period):.5f}")
    print(f"code_noise_counts = {code_counts(variance['gate']):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (JitterError, NetlistError, WaveformError, KeyError, OSError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        sys.exit(1)
