# ==============================================================================
# match.py  Trim search, channel match and held-code match
# ==============================================================================
import argparse
import os
import re
import sys
import time
from pathlib import Path

from ledra.measure import crossings
from ledra.ngshared import Session, SimulationError
from ledra.trim import (CHANNELS, FULL_INPUT, LOW_INPUT, MID_CODE, Periods, SimulatorBackend, TrimError, gain,
                        select, trim_channel)

BITS = 6
MATCH_INPUT = 0.30
# A measure starts on the first edge after the change it follows, half a
# period later. After every kind of change of the search (code, input,
# select) the error lay in that first half period alone, and the next half
# periods were within 0.005 %. A new transient lets two periods go by,
# because the first half period after en is 8 % short and the second 0.04 %.
PERIODS = Periods(start=2, change=0.5, trial=1, final=2)
# One period per held read. Single periods scattered by less than 0.01 %, and
# against two-period reads the held spreads of sample 1 moved by 0.006 % at most.
HELD_COUNT = 1
STEP = "2n"

# A halt that meets no fout edge ends after HALT_PERIODS periods, and a run
# gives up after HALT_TRIES halts without the edge it waits for.
HALT_PERIODS = 4
HALT_TRIES = 6

# unselected inputs, chosen unequal to each other and to every selected level
IDLE_LEVELS = {LOW_INPUT: (0.25, 0.40, 0.20), FULL_INPUT: (0.20, 0.35, 0.10), MATCH_INPUT: (0.15, 0.40, 0.25)}

# held-code conditions as (temperature in C, supply in V)
HELD_CONDITIONS = ((-40, 1.62), (-40, 1.98), (105, 1.62), (105, 1.98))
SUPPLY_NODES = ("v(vdd)", "v(vbench)", "v(en_s)")
SUPPLY_TOLERANCE = 1e-3


def spread_pct(freqs, full_scale):
    if full_scale <= 0:
        raise ValueError("full scale must be positive")
    values = list(freqs)
    if len(values) < 2:
        raise ValueError("a spread needs two channels at least")
    return (max(values) - min(values)) / full_scale * 100.0


# ------------------------------------------------------------------------------
# Edge-halted transient
# ------------------------------------------------------------------------------

class ChannelRun:
    """One transient of the channel, halted just past an edge of fout wherever
    the code, the input or the select changes, and resumed."""

    def __init__(self, session, channel, vdd, period_guess, step=STEP):
        self.session = session
        self.step = step
        self.channel = channel
        self.half = vdd / 2
        self.vdd = vdd
        self.period = period_guess
        self.simulated = 0.0
        self.started = False
        self.high = False
        self.edge = None

    def set_code(self, code, channel=None):
        for bit in range(BITS):
            level = self.vdd if (code >> bit) & 1 else 0.0
            self.session.command(f"alter vt{channel or self.channel}{bit} dc={level}")

    def set_input(self, level):
        idle = iter(IDLE_LEVELS[level])
        for channel in CHANNELS:
            value = level if channel == self.channel else next(idle)
            self.session.command(f"alter vvin_{channel} dc={value}")

    def select(self, channel):
        select(self.session, channel, self.vdd)
        self.channel = channel

    def frequency(self, settle, count):
        """Mean frequency over count periods, the first of which starts settle
        periods after the last change. A run halted at an edge makes its
        changes there, and settle may hold half periods, which puts the first
        period between falling edges where the change was at a rising one.
        A run not yet started counts from its first edge."""
        halves = 2 * settle
        if halves != int(halves) or halves < 0 or count < 1:
            raise ValueError(f"settle must be whole or half periods and count positive, got {settle}, {count}")
        edges = [self.edge] if self.edge is not None else [self.next_edge()]
        first, last = int(halves), int(halves) + 2 * count
        while len(edges) <= last:
            edges.append(self.next_edge())
        self.period = (edges[last] - edges[first]) / count
        return 1.0 / self.period

    def next_edge(self):
        """Run on to just past the next edge of fout, either way; its time."""
        falling = self.high
        kind, sign = ("fall", "<") if falling else ("rise", ">")
        for _ in range(HALT_TRIES):
            time, fout = self._halt(f"v(fout) {sign} {self.half:.6g}")
            if self.high != falling:
                edges = crossings(time[-2:], fout[-2:], self.half, kind)
                if len(edges) != 1 or (self.edge is not None and edges[0] <= self.edge):
                    raise SimulationError(f"channel {self.channel}: halt at {self.simulated:.6e} s is past no new edge")
                self.edge = float(edges[0])
                return self.edge
        raise SimulationError(f"channel {self.channel}: fout does not {kind} in {HALT_TRIES} halts "
                              f"of {HALT_PERIODS} periods after {self.simulated:.6e} s")

    def _halt(self, condition):
        # 'delete all' drops the save list with the old stops, and an analysis
        # resumed without it keeps every node, so the saves are given again
        guard = self.simulated + HALT_PERIODS * self.period
        self.session.command("delete all")
        for vector in self.session.saves:
            self.session.command(f"save {vector}")
        self.session.command(f"stop when {condition}")
        self.session.command(f"stop when time > {guard:.6e}")
        self.session.command("resume" if self.started else f"tran {self.step} 10m")
        self.started = True
        time, fout = self.session.vector("time"), self.session.vector("v(fout)")
        self.simulated = float(time[-1])
        self.high = bool(fout[-1] >= self.half)
        return time, fout


# ------------------------------------------------------------------------------
# Held codes
# ------------------------------------------------------------------------------

def condition_commands(temp, vdd):
    """Commands that move a loaded circuit to temp and vdd. alterparam only
    acts through reset, and reset restores the deck's .temp, so the
    temperature comes last."""
    return [f"alterparam vdd={vdd:g}", "reset", f"option temp={temp:g}"]


def analysis_temperature(text):
    """Temperature of the last analysis that an ngspice log reports."""
    found = re.findall(r"Doing analysis at TEMP = (\S+)", text)
    if not found:
        raise SimulationError("the log reports no analysis temperature")
    try:
        return float(found[-1])
    except ValueError:
        raise SimulationError(f"garbled analysis temperature {found[-1]!r}") from None


def check_condition(session, log_path, temp, vdd):
    """The run's temperature from its log and its supplies from the saved nodes."""
    used = analysis_temperature(Path(log_path).read_text(errors="replace"))
    if abs(used - temp) > 0.01:
        raise SimulationError(f"the run simulated {used:g} C, not {temp:g} C")
    for node in SUPPLY_NODES:
        level = float(session.vector(node)[-1])
        if abs(level - vdd) > SUPPLY_TOLERANCE:
            raise SimulationError(f"{node} is {level:.4f} V in the run at {vdd:g} V")


def held_frequencies(session, log_path, codes, temp, vdd, step=STEP):
    """Full scale of channel A and f(0.3 V) of every channel with the codes
    held, in one transient at temp and vdd. Returns (full scale, {channel: f})."""
    session.command("destroy all")
    for command in condition_commands(temp, vdd):
        session.command(command)
    run = ChannelRun(session, "a", vdd, 1.0 / (3.3e6 * FULL_INPUT), step)
    run.select("a")
    for channel in CHANNELS:
        run.set_code(MID_CODE if channel == "a" else codes[channel], channel)
    run.set_input(FULL_INPUT)
    full_scale = run.frequency(PERIODS.start, PERIODS.final)
    check_condition(session, log_path, temp, vdd)

    freqs = {}
    for channel in CHANNELS:
        if channel != run.channel:
            run.select(channel)
        else:
            run.set_code(codes[channel])
        run.set_input(MATCH_INPUT)
        freqs[channel] = run.frequency(PERIODS.change, HELD_COUNT)
    return full_scale, freqs


# ------------------------------------------------------------------------------
# Deck and arguments
# ------------------------------------------------------------------------------

def netlist(header, cells, root, vdd):
    lines = ["* ledra match", f".include {header}", f".include {cells}",
             f".include {root / 'spice' / 'ledra.spice'}",
             ".param code_a = 32", ".param code_b = 32", ".param code_c = 32", ".param code_d = 32",
             ".param t_en = 0.2u",
             f".include {root / 'bench' / 'drive.spice'}"]
    for channel in CHANNELS:
        lines.append(f"vvin_{channel} vin_{channel}_s 0 dc 0.3")
    # trtol=1 as in the transfer testbench, whose comment gives the reason
    lines += ["vsel0 sel0_s 0 dc 0", "vsel1 sel1_s 0 dc 0", ".option klu method=gear trtol=1", ".end"]
    return lines


def parse_codes(text):
    """Held trim codes as 'a,b,c,d', each 0 to 63."""
    if not re.fullmatch(r"\d+,\d+,\d+,\d+", text or ""):
        raise ValueError(f"codes must be four integers 'a,b,c,d', got {text!r}")
    codes = [int(part) for part in text.split(",")]
    if any(code >= 1 << BITS for code in codes):
        raise ValueError(f"codes must lie in 0 to {(1 << BITS) - 1}, got {text!r}")
    return dict(zip(CHANNELS, codes))


def codes_for_seed(path, seed):
    """Held codes of one mismatch sample from a file of 'seed,a,b,c,d' lines."""
    found = None
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.strip().split(",", 1)
        if len(fields) != 2 or not fields[0].isdigit():
            raise ValueError(f"{path}:{number}: expected 'seed,a,b,c,d', got {line!r}")
        if fields[0] == str(seed):
            if found is not None:
                raise ValueError(f"{path}: seed {seed} is listed twice")
            found = parse_codes(fields[1])
    if found is None:
        raise ValueError(f"{path}: no codes for seed {seed}")
    return found


def parse_step(text):
    if not re.fullmatch(r"\d+(\.\d+)?[pn]", text or ""):
        raise ValueError(f"step must be a number of ns or ps such as 2n, got {text!r}")
    return text


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m ledra.match")
    parser.add_argument("--step", default=STEP, type=parse_step, help="transient step")
    held = parser.add_mutually_exclusive_group()
    held.add_argument("--codes", type=parse_codes, help="hold these codes and skip the search, as 'a,b,c,d'")
    held.add_argument("--codes-file", type=Path, help="held codes of each sample, as 'seed,a,b,c,d' lines")
    try:
        return parser.parse_args(argv)
    except SystemExit as stop:
        raise ValueError("bad arguments") from stop


def channel_session(log_name):
    """The whole channel loaded into a shared ngspice, from the signoff run's
    header and netlist; returns the session and the supply."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    session = Session(log_path=folder / log_name)
    for setting in ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1", "set norefvalue"):
        session.command(setting)
    session.load(netlist(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path.cwd(), vdd))
    session.saves = ["v(fout)"]
    return session, vdd


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    log_path = Path(os.environ["SIGNOFF_DIR"]) / "match.log"
    session, vdd = channel_session(log_path.name)
    session.saves = ["v(fout)", *SUPPLY_NODES]
    temp = float(os.environ["SIGNOFF_TEMP"])
    seed = os.environ.get("SIGNOFF_SEED", "")
    print(f"# seed {seed}")
    if options.codes_file:
        options.codes = codes_for_seed(options.codes_file, seed)

    # trim at the run's own temperature and supply, one transient
    backend = Trials(session, vdd, ChannelRun, options.step, PERIODS)
    trimmed, untrimmed, codes = {}, {}, {}
    slope, full_scale = gain(backend)
    check_condition(session, log_path, temp, vdd)
    target = slope * LOW_INPUT
    for channel in CHANNELS:
        if options.codes:
            codes[channel] = options.codes[channel]
        else:
            codes[channel] = trim_channel(backend, channel, target)
        trimmed[channel] = backend.measure(channel, MATCH_INPUT, codes[channel], precise=True)
        untrimmed[channel] = backend.measure(channel, MATCH_INPUT, MID_CODE, precise=True)
    print(f"# trim: {backend.run.simulated * 1e6:.1f} us simulated, cpu {time.process_time():.0f} s")

    for channel in CHANNELS:
        print(f"# channel {channel}: code {codes[channel]}, f(0.3 V) {untrimmed[channel] / 1e6:.5f} MHz "
              f"at code 32, {trimmed[channel] / 1e6:.5f} MHz trimmed")
    print(f"# full scale of channel a {full_scale / 1e6:.5f} MHz, trim target {target / 1e6:.5f} MHz")
    print(f"full_scale_mhz = {full_scale / 1e6:.6f}")
    for channel in CHANNELS:
        print(f"code_{channel} = {codes[channel]}")
        print(f"trimmed_{channel}_mhz = {trimmed[channel] / 1e6:.6f}")
        print(f"untrimmed_{channel}_mhz = {untrimmed[channel] / 1e6:.6f}")
    print(f"match_pct = {spread_pct(trimmed.values(), full_scale):.4f}")
    print(f"untrimmed_pct = {spread_pct(untrimmed.values(), full_scale):.4f}", flush=True)

    # codes held over temperature and supply, one transient a condition
    for held_temp, held_vdd in HELD_CONDITIONS:
        held_full, held = held_frequencies(session, log_path, codes, held_temp, held_vdd, options.step)
        listed = " ".join(f"{channel} {held[channel] / 1e6:.5f}" for channel in CHANNELS)
        print(f"# held at {held_temp:g} C and {held_vdd:g} V: full scale {held_full / 1e6:.5f} MHz, "
              f"f(0.3 V) {listed} MHz")
        print(f"held_pct = {spread_pct(held.values(), held_full):.4f}", flush=True)
    print(f"# cpu {time.process_time():.0f} s in all")


class Trials(SimulatorBackend):
    """The simulator back end, printing each trial of the search."""

    def measure(self, channel, level, code, precise=False):
        value = super().measure(channel, level, code, precise)
        if level == LOW_INPUT and not precise:
            print(f"# channel {channel}: code {code:2d}, f(0.10 V) {value / 1e6:.5f} MHz")
        return value


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, TrimError, KeyError, ValueError, OSError) as error:
        print(f"match: {error}", file=sys.stderr)
        sys.exit(1)
