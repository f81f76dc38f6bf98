# ==============================================================================
# logic.py  Period counter testbenches in Icarus, model stimulus
# ==============================================================================
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ledra.model import TYPICAL, frequency

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "ledra_counter.sv"
BENCH = ROOT / "tests" / "logic" / "ledra_counter_tb.sv"
RESET_BENCH = ROOT / "tests" / "logic" / "ledra_counter_reset_tb.sv"
KIT_VERILOG = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "verilog"

# FUNCTIONAL selects the kit models without specify blocks. Their clock gate
# has no delay, so the gated clock edge lands in the time step of the clk edge
# that makes it. UNIT_DELAY is defined
# empty because the kit flops and latches name it as their delay, and Icarus
# warns on every use of an undefined macro.
DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=")

CLOCK_PERIOD = 50e-9
CODE_MAX = (1 << 20) - 1
INPUTS = (0.10, 0.30, 0.45)
TRIMS = (0, 32, 63)
GATES = (0, 1, 2, 3)
CODES_PER_CASE = 2
TAIL_CYCLES = 10
MAX_STROBES = 64
RESET_MIN_CYCLES = 256
SEED = 1

# stopped oscillator case
STOP_INPUT, STOP_TRIM, STOP_GATE = 0.30, 32, 0
STOP_CYCLES = CODE_MAX + 1000


class LogicError(Exception):
    pass


# ------------------------------------------------------------------------------
# Expected codes
# ------------------------------------------------------------------------------

def gate_periods(gate):
    if gate not in GATES:
        raise ValueError(f"gate must be one of {GATES}, got {gate!r}")
    return 1 << (4 + 2 * gate)


def expected_code(period_ps, gate, clock_ps):
    """Code and overflow for a gate over fout periods of period_ps."""
    if period_ps <= 0 or clock_ps <= 0:
        raise ValueError("periods must be positive")
    count = gate_periods(gate) * period_ps / clock_ps
    if count >= CODE_MAX:
        return float(CODE_MAX), 1
    return count, 0


def half_period_ps(freq):
    if not freq > 0:
        raise ValueError(f"frequency must be positive, got {freq!r}")
    return round(0.5e12 / freq)


def clock_ps(clk_period):
    value = round(clk_period * 1e12)
    if value <= 0 or value % 2 or abs(value - clk_period * 1e12) > 1e-3:
        raise ValueError(f"clock period must be an even number of ps, got {clk_period!r} s")
    return value


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

@dataclass
class Case:
    gate: int
    run: int
    offset_ps: int
    tail_ps: int
    segments: list                  # (high ps, low ps, periods)
    expected: list = None           # (code, overflow) per strobe; None leaves it unchecked
    v_in: float = -1.0
    trim: int = -1

    def checks(self):
        return 0 if self.expected is None else 3 + 2 * len(self.expected)


def pair_segments(halves):
    """Consecutive high and low halves (ps) as (high, low, periods) runs. An
    odd last half is a high one with no low after it."""
    halves = [int(h) for h in halves]
    if not halves:
        raise ValueError("no half periods")
    if min(halves) < 1:
        raise ValueError("every half period must be 1 ps or longer")
    if len(halves) % 2:
        halves.append(0)
    segments = []
    for high, low in zip(halves[::2], halves[1::2]):
        if segments and segments[-1][:2] == (high, low):
            segments[-1] = (high, low, segments[-1][2] + 1)
        else:
            segments.append((high, low, 1))
    return segments


def model_cases(params, clock, seed=SEED):
    """Cases at every input, trim and gate, then a stopped oscillator and a
    case with run low. The phase of fout against clk comes from seed."""
    rng = np.random.default_rng(seed)
    tail_ps = TAIL_CYCLES * clock
    cases = []
    for v_in in INPUTS:
        for trim in TRIMS:
            half = half_period_ps(frequency(params, v_in, trim))
            for gate in GATES:
                periods = CODES_PER_CASE * gate_periods(gate) + 1
                cases.append(Case(gate, 1, int(rng.integers(clock)), tail_ps, [(half, half, periods)],
                                  [expected_code(2 * half, gate, clock)] * CODES_PER_CASE, v_in, trim))

    # A normal code, a gate that saturates over the long low half, then a
    # gate opened by the first edge after it.
    half = half_period_ps(frequency(params, STOP_INPUT, STOP_TRIM))
    periods = gate_periods(STOP_GATE)
    normal = expected_code(2 * half, STOP_GATE, clock)
    segments = [(half, half, periods), (half, STOP_CYCLES * clock, 1), (half, half, periods + 1)]
    cases.append(Case(STOP_GATE, 1, int(rng.integers(clock)), tail_ps, segments,
                      [normal, (float(CODE_MAX), 1), normal], STOP_INPUT, STOP_TRIM))

    cases.append(Case(STOP_GATE, 0, int(rng.integers(clock)), tail_ps, [(half, half, 2 * periods + 1)],
                      [], STOP_INPUT, STOP_TRIM))
    return cases


def write_stimulus(path, cases, clock):
    lines = [f"clock {clock}", f"cases {len(cases)}"]
    for index, case in enumerate(cases, 1):
        expected = -1 if case.expected is None else len(case.expected)
        if expected > MAX_STROBES:
            raise ValueError(f"case {index}: more than {MAX_STROBES} strobes expected")
        lines.append(f"case {index} {case.v_in:.3f} {case.trim} {case.gate} {case.run} "
                     f"{case.offset_ps} {case.tail_ps} {len(case.segments)} {expected}")
        for number, (high, low, periods) in enumerate(case.segments):
            if low == 0 and (number < len(case.segments) - 1 or periods != 1):
                raise ValueError(f"case {index}: only the last half may stand without a low half")
            lines.append(f"seg {high} {low} {periods}")
        for code, overflow in case.expected or []:
            lines.append(f"code {code:.3f} {overflow}")
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------

CASE_LINE = re.compile(r"case (\d+) (-?\d+\.\d+) (-?\d+) ([0-3]) ([01])")
STROBE_LINE = re.compile(r"strobe (\d+) (\d+) (\d+|[xXzZ]) ([01xXzZ])")
FAIL_LINE = re.compile(r"fail (\d+) (.+)")
SUMMARY_LINE = re.compile(r"summary checks (\d+) failures (\d+)")
ERROR_LINE = re.compile(r"error (.+)")
RESET_LINE = re.compile(r"reset cycles (\d+) unknowns (\d+)")


@dataclass
class Output:
    cases: list = field(default_factory=list)
    strobes: dict = field(default_factory=dict)    # case: [(code, overflow)], None where unknown
    messages: list = field(default_factory=list)
    checks: int = 0
    failures: int = 0


def known(text):
    return int(text) if text.isdigit() else None


def parse_output(text):
    """Lines of the counter testbench; anything else is an error."""
    output = Output()
    summary = None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if summary is not None:
            raise LogicError(f"line {number}: output after the summary: {line!r}")
        if match := ERROR_LINE.fullmatch(line):
            raise LogicError(f"testbench stopped: {match.group(1)}")
        if match := CASE_LINE.fullmatch(line):
            index = int(match.group(1))
            if index != len(output.cases) + 1:
                raise LogicError(f"line {number}: case {index} out of order")
            output.cases.append(index)
            output.strobes[index] = []
        elif match := STROBE_LINE.fullmatch(line):
            index = int(match.group(1))
            if index not in output.strobes:
                raise LogicError(f"line {number}: strobe of unannounced case {index}")
            output.strobes[index].append((known(match.group(3)), known(match.group(4))))
        elif match := FAIL_LINE.fullmatch(line):
            output.messages.append(f"case {match.group(1)}: {match.group(2)}")
        elif match := SUMMARY_LINE.fullmatch(line):
            summary = match
        else:
            raise LogicError(f"line {number}: unparsed {line!r}")
    if summary is None:
        raise LogicError("the testbench printed no summary line")
    output.checks, output.failures = int(summary.group(1)), int(summary.group(2))
    if output.failures != len(output.messages):
        raise LogicError(f"summary counts {output.failures} failures, {len(output.messages)} were printed")
    return output


def parse_reset(text):
    """Unknown outputs counted by the reset testbench."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) != 1 or not (match := RESET_LINE.fullmatch(lines[0])):
        raise LogicError(f"expected one 'reset cycles C unknowns M' line, got {text.strip()[:200]!r}")
    cycles, unknowns = int(match.group(1)), int(match.group(2))
    if cycles < RESET_MIN_CYCLES:
        raise LogicError(f"the reset test sampled {cycles} cycles, fewer than {RESET_MIN_CYCLES}")
    return unknowns


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------

def kit_models():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_VERILOG
    files = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for path in files:
        if not path.is_file():
            raise LogicError(f"kit model {path} not found")
    return files


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} not found on PATH")
    return path


def tail(text, count=12):
    return "\n".join(text.strip().splitlines()[-count:])


def compile_bench(bench, top, folder):
    """Bench, counter and the kit cells as libraries into folder/top.vvp.
    Any message from the compiler fails it."""
    folder = Path(folder)
    image = folder / f"{top}.vvp"
    libraries = []
    for path in kit_models():
        libraries += ["-l", str(path)]
    command = [tool("iverilog"), "-g2012", *DEFINES, "-s", top, "-o", str(image),
               str(bench), str(RTL), *libraries]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or result.stdout.strip() or result.stderr.strip():
        raise LogicError(f"iverilog on {bench.name} (exit {result.returncode}):\n"
                         f"{tail(result.stdout + result.stderr)}")
    return image


def simulate(image, folder, arguments=()):
    folder = Path(folder)
    command = [tool("vvp"), "-n", str(image), *arguments]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    (folder / f"{image.stem}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or result.stderr.strip():
        raise LogicError(f"vvp {image.name} (exit {result.returncode}):\n{tail(result.stderr or result.stdout)}")
    return result.stdout


def run_cases(cases, folder, clock):
    """Counter testbench over cases; the output, checked for completeness."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stimulus = folder / "logic_stimulus.txt"
    write_stimulus(stimulus, cases, clock)
    image = compile_bench(BENCH, "ledra_counter_tb", folder)
    output = parse_output(simulate(image, folder, [f"+stimulus={stimulus.name}"]))
    if output.cases != list(range(1, len(cases) + 1)):
        raise LogicError(f"the testbench ran {len(output.cases)} of {len(cases)} cases")
    expected_checks = sum(case.checks() for case in cases)
    if output.checks != expected_checks:
        raise LogicError(f"the testbench made {output.checks} checks, {expected_checks} expected")
    return output


def run_reset(folder):
    image = compile_bench(RESET_BENCH, "ledra_counter_reset_tb", folder)
    return parse_reset(simulate(image, folder))


def counter_codes(half_periods, gate, folder, clk_period=CLOCK_PERIOD):
    """(code, overflow) of every valid strobe when fout follows half_periods
    (s, high first) with run high from the start."""
    clock = clock_ps(clk_period)
    gate_periods(gate)
    case = Case(gate, 1, 0, TAIL_CYCLES * clock, pair_segments(round(h * 1e12) for h in half_periods))
    strobes = run_cases([case], folder, clock).strobes[1]
    for number, (code, overflow) in enumerate(strobes):
        if code is None or overflow is None:
            raise LogicError(f"strobe {number}: code or overflow unknown")
    return strobes


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise LogicError("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    clock = clock_ps(CLOCK_PERIOD)
    cases = model_cases(TYPICAL, clock)
    output = run_cases(cases, folder, clock)

    for index, case in enumerate(cases, 1):
        codes = " ".join(str(code) if not overflow else f"{code}(overflow)"
                         for code, overflow in output.strobes[index]) or "none"
        wanted = " ".join(f"{code:.1f}" for code, _ in case.expected) or "none"
        print(f"# case {index:2d}: {case.v_in:.2f} V, trim {case.trim:2d}, gate {case.gate}, "
              f"run {case.run}: codes {codes}, expected {wanted}")
    for message in output.messages:
        print(f"# fail {message}")
    print(f"# {output.checks} checks")

    unknowns = run_reset(folder)
    print(f"failures = {output.failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, ValueError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
