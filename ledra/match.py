# ==============================================================================
# match.py  Trim search and channel match in one ngspice session
# ==============================================================================
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from ledra.measure import crossings
from ledra.ngshared import Session, SimulationError
from ledra.trim import (CHANNELS, FULL_INPUT, LOW_INPUT, MID_CODE, SimulatorBackend, TrimError, gain, select,
                        trim_channel)

BITS = 6
MATCH_INPUT = 0.30
# A trial measures the first whole period after a code change. The trim
# settling run (make trim-settle, extracted core, trtol=1) found that period
# within 0.002 % of the sixth one for code steps of 1 to 63.
# The first measure after an input change still lets two periods settle,
# because one long-run sample read its first trial 4 LSB high without them.
TRIAL_SETTLE, TRIAL_MEASURE = 0, 1
INPUT_SETTLE = 2
FINAL_SETTLE, FINAL_MEASURE = 2, 4
RUN_LIMIT = 40
STEP = "2n"

# unselected inputs, chosen unequal to each other and to every selected level
IDLE_LEVELS = {LOW_INPUT: (0.25, 0.40), FULL_INPUT: (0.20, 0.35), MATCH_INPUT: (0.15, 0.40)}


def spread_pct(freqs, full_scale):
    if full_scale <= 0:
        raise ValueError("full scale must be positive")
    values = list(freqs)
    if len(values) < 2:
        raise ValueError("a spread needs two channels at least")
    return (max(values) - min(values)) / full_scale * 100.0


class ChannelRun:
    """One transient of one channel, halted to change code or input."""

    def __init__(self, session, channel, vdd, period_guess, step=STEP):
        self.session = session
        self.step = step
        self.channel = channel
        self.half = vdd / 2
        self.vdd = vdd
        self.period = period_guess
        self.simulated = 0.0
        self.started = False

    def set_code(self, code):
        for bit in range(BITS):
            level = self.vdd if (code >> bit) & 1 else 0.0
            self.session.command(f"alter vt{self.channel}{bit} dc={level}")

    def set_input(self, level):
        idle = iter(IDLE_LEVELS[level])
        for channel in CHANNELS:
            value = level if channel == self.channel else next(idle)
            self.session.command(f"alter vvin_{channel} dc={value}")

    def frequency(self, settle, count):
        # count only edges after the last change, which took effect at the
        # time simulated so far
        start = self.simulated
        needed = settle + count + 1
        for _ in range(RUN_LIMIT):
            found = len(self._edges(start)) if self.started else 0
            stop = self.simulated + max(needed - found, 1) * self.period * 1.2
            self.session.run_until(stop, first=None if self.started else f"tran {self.step} 10m")
            self.started = True
            self.simulated = self.session.vector("time")[-1]
            edges = self._edges(start)
            if len(edges) >= needed:
                window = edges[settle:settle + count + 1]
                self.period = (window[-1] - window[0]) / count
                return 1.0 / self.period
        raise SimulationError(f"channel {self.channel}: fewer than {needed} periods after {RUN_LIMIT} runs")

    def _edges(self, start):
        time = self.session.vector("time")
        fout = self.session.vector("v(fout)")
        edges = crossings(time, fout, self.half, "rise")
        return edges[edges > start]


def netlist(header, cells, root, vdd):
    lines = ["* ledra match", f".include {header}", f".include {cells}",
             f".include {root / 'spice' / 'ledra.spice'}",
             ".param code_a = 32", ".param code_b = 32", ".param code_c = 32", ".param t_en = 0.2u",
             f".include {root / 'bench' / 'drive.spice'}"]
    for channel in CHANNELS:
        lines.append(f"vvin_{channel} vin_{channel}_s 0 dc 0.3")
    # trtol=1 as in the transfer testbench, whose comment gives the reason
    lines += ["vsel0 sel0_s 0 dc 0", "vsel1 sel1_s 0 dc 0", ".option klu method=gear trtol=1", ".end"]
    return lines


def parse_codes(text):
    """Held trim codes as 'a,b,c', each 0 to 63."""
    if not re.fullmatch(r"\d+,\d+,\d+", text or ""):
        raise ValueError(f"codes must be three integers 'a,b,c', got {text!r}")
    codes = [int(part) for part in text.split(",")]
    if any(code >= 1 << BITS for code in codes):
        raise ValueError(f"codes must lie in 0 to {(1 << BITS) - 1}, got {text!r}")
    return dict(zip(CHANNELS, codes))


def codes_for_seed(path, seed):
    """Held codes of one mismatch sample from a file of 'seed,a,b,c' lines."""
    found = None
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.strip().split(",", 1)
        if len(fields) != 2 or not fields[0].isdigit():
            raise ValueError(f"{path}:{number}: expected 'seed,a,b,c', got {line!r}")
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
    held.add_argument("--codes", type=parse_codes, help="hold these codes and skip the search, as 'a,b,c'")
    held.add_argument("--codes-file", type=Path, help="held codes of each sample, as 'seed,a,b,c' lines")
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


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    session, vdd = channel_session("match.log")
    seed = os.environ.get("SIGNOFF_SEED", "")
    print(f"# seed {seed}")
    if options.codes_file:
        options.codes = codes_for_seed(options.codes_file, seed)

    backend = Trials(session, vdd, ChannelRun, options.step,
                     (INPUT_SETTLE, TRIAL_SETTLE, TRIAL_MEASURE, FINAL_SETTLE, FINAL_MEASURE))
    trimmed, untrimmed, codes = {}, {}, {}
    slope, full_scale = gain(backend)
    target = slope * LOW_INPUT
    for channel in CHANNELS:
        untrimmed[channel] = backend.measure(channel, MATCH_INPUT, MID_CODE, precise=True)
        if options.codes:
            codes[channel] = options.codes[channel]
        else:
            codes[channel] = trim_channel(backend, channel, target)
        trimmed[channel] = backend.measure(channel, MATCH_INPUT, codes[channel], precise=True)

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
    print(f"untrimmed_pct = {spread_pct(untrimmed.values(), full_scale):.4f}")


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
