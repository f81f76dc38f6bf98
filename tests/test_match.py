# ==============================================================================
# test_match.py  Trim search, spreads and held reads, known answers
# ==============================================================================
import math
import re
from pathlib import Path

import numpy as np
import pytest

from ledra import match
from ledra.match import (HELD_CONDITIONS, ChannelRun, analysis_temperature, arguments, check_condition,
                         codes_for_seed, condition_commands, held_frequencies, parse_codes, parse_step, spread_pct)
from ledra.ngshared import SimulationError
from ledra.trim import CHANNELS, FULL_INPUT, LOW_INPUT, MID_CODE, Periods, SimulatorBackend, gain, trim_channel

CASES = Path(__file__).parent / "cases"


# ------------------------------------------------------------------------------
# Spreads, codes and arguments
# ------------------------------------------------------------------------------

def test_spread_both_orders():
    assert spread_pct([1.50, 1.47, 1.49], 1.5) == pytest.approx(2.0)
    assert spread_pct([1.47, 1.49, 1.50], 1.5) == pytest.approx(2.0)
    assert spread_pct([1.49, 1.50, 1.47], 1.5) == pytest.approx(2.0)


def test_spread_of_four_channels_both_orders():
    assert spread_pct([1.003, 1.000, 1.006, 1.001], 1.5) == pytest.approx(0.4)
    assert spread_pct([1.006, 1.001, 1.000, 1.003], 1.5) == pytest.approx(0.4)


def test_spread_over_full_scale_not_mean():
    assert spread_pct([1.0, 1.1], 2.0) == pytest.approx(5.0)


@pytest.mark.parametrize("values,full", [([1.0], 1.5), ([], 1.5), ([1.0, 1.1], 0.0), ([1.0, 1.1], -1.0)])
def test_spread_rejects_bad_input(values, full):
    with pytest.raises(ValueError):
        spread_pct(values, full)


def test_codes_parsed_in_channel_order():
    assert parse_codes("31,0,63,7") == {"a": 31, "b": 0, "c": 63, "d": 7}
    assert parse_codes("7,63,0,31") == {"a": 7, "b": 63, "c": 0, "d": 31}


@pytest.mark.parametrize("text", ["", None, "31,32,33", "31,32,33,34,35", "31;32;33;34", "31,-2,33,34",
                                  "31,64,33,34", "a,b,c,d", "31,32,33,"])
def test_codes_garbled_fail(text):
    with pytest.raises(ValueError):
        parse_codes(text)


def test_step_parsed():
    assert parse_step("1n") == "1n"
    assert parse_step("0.5n") == "0.5n"
    for text in ("", "2", "2 n", "-1n", "1u", "fast"):
        with pytest.raises(ValueError):
            parse_step(text)


def test_arguments_default_search_and_bad_input():
    options = arguments([])
    assert options.step == "2n" and options.codes is None
    options = arguments(["--step", "1n", "--codes", "30,35,29,33"])
    assert options.step == "1n" and options.codes == {"a": 30, "b": 35, "c": 29, "d": 33}
    for argv in (["--codes", "30,35,29"], ["--bogus"], ["--codes", "30,35,29,33", "--codes-file", "x.csv"]):
        with pytest.raises(ValueError):
            arguments(argv)


def test_codes_for_seed(tmp_path):
    table = tmp_path / "codes.csv"
    table.write_text("11,30,35,29,31\n7,33,31,28,36\n")
    assert codes_for_seed(table, 7) == {"a": 33, "b": 31, "c": 28, "d": 36}
    assert codes_for_seed(table, "11") == {"a": 30, "b": 35, "c": 29, "d": 31}
    with pytest.raises(ValueError):
        codes_for_seed(table, 8)


@pytest.mark.parametrize("text", ["7,33,31,28\n", "seed,a,b,c,d\n", "7;33;31;28;36\n",
                                  "7,33,31,28,36\n7,30,30,30,30\n"])
def test_codes_file_garbled_fails(tmp_path, text):
    table = tmp_path / "codes.csv"
    table.write_text(text)
    with pytest.raises(ValueError):
        codes_for_seed(table, 7)


def test_codes_file_missing_fails(tmp_path):
    with pytest.raises(OSError):
        codes_for_seed(tmp_path / "none.csv", 7)


# ------------------------------------------------------------------------------
# Held conditions
# ------------------------------------------------------------------------------

def test_held_conditions_are_both_ends_of_temperature_and_supply():
    assert sorted(HELD_CONDITIONS) == [(-40, 1.62), (-40, 1.98), (105, 1.62), (105, 1.98)]


def test_condition_sets_the_temperature_after_the_reset():
    assert condition_commands(-40, 1.62) == ["alterparam vdd=1.62", "reset", "option temp=-40"]
    assert condition_commands(105, 1.98) == ["alterparam vdd=1.98", "reset", "option temp=105"]


def test_analysis_temperature_is_the_last_one_logged():
    assert analysis_temperature((CASES / "match_log_ok.txt").read_text()) == -40.0


@pytest.mark.parametrize("name", ["match_log_no_temp.txt", "match_log_garbled.txt", "empty.txt"])
def test_analysis_temperature_missing_or_garbled_fails(name):
    with pytest.raises(SimulationError):
        analysis_temperature((CASES / name).read_text())


# ------------------------------------------------------------------------------
# Edge-halted runs on a stand-in for libngspice
# ------------------------------------------------------------------------------

OFFSETS_MHZ = {"a": 0.0, "b": 0.020, "c": -0.013, "d": 0.008}


def oscillator(channel, level, code, temp):
    """Frequency of the stand-in channel (Hz): 3.3 MHz/V, 10 kHz a code step,
    falling 0.05 % per degree."""
    return 1e6 * (3.3 * level + 0.01 * (code - MID_CODE) + OFFSETS_MHZ[channel]) * (1 - 5e-4 * (temp - 27))


class FakeSession:
    """Square-wave fout from the altered sources, started by en at 0.2 us. A
    change reaches fout LAG after it is made, so a period that starts at the
    change reads wrong. alterparam acts through reset, which clears the alters
    and the temperature, as in ngspice."""

    LAG = 50e-9
    STEP = 20e-9

    def __init__(self, log_path, rate=oscillator, vdd=1.8, follows_vdd=True):
        self.log = open(log_path, "w")
        self.rate = rate
        self.follows_vdd = follows_vdd
        self.commands = []
        self.saves = []
        self.params = {"vdd": vdd}
        self.pending = dict(self.params)
        self._clear()

    def _clear(self):
        self.temp = 27.0
        self.sources = {}
        self.stops = []
        self.points = [(0.0, 0.0)]
        self.phase = 0.0
        self.frequency = 0.0
        self.next_frequency = None

    def source(self, name, default):
        return self.sources.get(name, default)

    def target(self):
        vdd = self.params["vdd"]
        index = (self.source("vsel0", 0) > vdd / 2) + 2 * (self.source("vsel1", 0) > vdd / 2)
        channel = CHANNELS[index]
        level = self.source(f"vvin_{channel}", 0.3)
        code = sum(1 << bit for bit in range(6) if self.source(f"vt{channel}{bit}", vdd if bit == 5 else 0) > vdd / 2)
        return self.rate(channel, level, code, self.temp)

    def command(self, text):
        self.commands.append(text)
        if match_ := re.fullmatch(r"alter (\w+) dc=(\S+)", text):
            self.sources[match_[1]] = float(match_[2])
            self.next_frequency = (self.points[-1][0] + self.LAG, self.target())
        elif match_ := re.fullmatch(r"alterparam (\w+)=(\S+)", text):
            self.pending[match_[1]] = float(match_[2])
        elif text == "reset":
            if self.follows_vdd:
                self.params = dict(self.pending)
            self._clear()
        elif match_ := re.fullmatch(r"option temp=(\S+)", text):
            self.temp = float(match_[1])
        elif text == "delete all":
            self.stops = []
        elif match_ := re.fullmatch(r"stop when (v\(fout\)|time) ([<>]) (\S+)", text):
            self.stops.append((match_[1], match_[2], float(match_[3])))
        elif text == "resume" or text.startswith("tran "):
            if text.startswith("tran "):
                self.frequency = self.target()
            self.log.write(f"stdout Doing analysis at TEMP = {self.temp:f} and TNOM = 27.000000\n")
            self.log.flush()
            self._run()
        elif not (text.startswith("save ") or text == "destroy all"):
            raise AssertionError(f"unexpected command {text!r}")

    def _level(self):
        return self.params["vdd"] if self.phase % 1.0 < 0.5 and self.phase > 0 else 0.0

    def _stopped(self):
        time, fout = self.points[-1]
        for name, sign, value in self.stops:
            got = fout if name == "v(fout)" else time
            if (got > value) if sign == ">" else (got < value):
                return True
        return False

    def _run(self):
        while True:
            time = self.points[-1][0]
            if self.next_frequency and time >= self.next_frequency[0]:
                self.frequency, self.next_frequency = self.next_frequency[1], None
            if time < 0.2e-6 or self.frequency <= 0:
                self.points.append((time + self.STEP, 0.0))
            else:
                # fout changes on every half cycle, at an exact time
                boundary = math.floor(self.phase * 2 + 1e-9) / 2 + 0.5
                to_edge = (boundary - self.phase) / self.frequency
                if to_edge <= self.STEP:
                    before = self._level()
                    self.phase = boundary + self.frequency * 1e-13
                    self.points.append((time + to_edge, before))
                    self.points.append((time + to_edge + 1e-13, self._level()))
                else:
                    self.phase += self.frequency * self.STEP
                    self.points.append((time + self.STEP, self._level()))
            if self._stopped() or self.points[-1][0] > 10e-3:
                return

    def vector(self, name):
        times = np.array([point[0] for point in self.points])
        vdd = self.params["vdd"]
        if name == "time":
            return times
        if name == "v(fout)":
            return np.array([point[1] for point in self.points])
        if name in ("v(vdd)", "v(vbench)"):
            return np.full(len(times), vdd)
        if name == "v(en_s)":
            return np.where(times >= 0.2e-6, vdd, 0.0)
        raise SimulationError(f"no vector {name}")


def started(tmp_path, **options):
    session = FakeSession(tmp_path / "fake.log", **options)
    run = ChannelRun(session, "a", 1.8, 1e-6)
    run.select("a")
    return session, run


def test_run_reads_a_steady_frequency(tmp_path):
    _, run = started(tmp_path)
    run.set_code(MID_CODE)
    run.set_input(FULL_INPUT)
    assert run.frequency(2, 2) == pytest.approx(oscillator("a", FULL_INPUT, MID_CODE, 27), rel=1e-9)


def test_trial_skips_the_half_period_after_the_change(tmp_path):
    _, run = started(tmp_path)
    run.set_input(0.3)
    run.frequency(2, 2)
    halted = run.simulated
    run.set_code(40)
    expected = oscillator("a", 0.3, 40, 27)
    assert run.frequency(0.5, 1) == pytest.approx(expected, rel=1e-9)
    # one and a half periods, halted just past the last edge
    assert run.simulated - halted == pytest.approx(1.5 / expected, rel=0.01)
    # measured from the change, the lag shows
    run.set_code(24)
    assert run.frequency(0, 1) != pytest.approx(oscillator("a", 0.3, 24, 27), rel=1e-3)


def test_run_halts_at_both_kinds_of_edge(tmp_path):
    session, run = started(tmp_path)
    run.set_input(0.3)
    run.frequency(2, 1)
    assert not session.points[-2][1] and session.points[-1][1]
    run.frequency(0.5, 1)
    assert session.points[-2][1] and not session.points[-1][1]


@pytest.mark.parametrize("settle,count", [(0.25, 1), (-0.5, 1), (1, 0)])
def test_run_refuses_bad_counts(tmp_path, settle, count):
    _, run = started(tmp_path)
    with pytest.raises(ValueError):
        run.frequency(settle, count)


def test_stopped_oscillator_fails(tmp_path):
    session, run = started(tmp_path, rate=lambda *_: 0.0)
    with pytest.raises(SimulationError, match="does not rise"):
        run.frequency(2, 2)
    assert session.points[-1][0] < 100e-6


def test_search_in_one_transient_finds_each_channel_code(tmp_path):
    session = FakeSession(tmp_path / "fake.log")
    backend = SimulatorBackend(session, 1.8, ChannelRun, "2n", Periods(start=2, change=0.5, trial=1, final=2))
    slope, full = gain(backend)
    assert full == pytest.approx(oscillator("a", FULL_INPUT, MID_CODE, 27), rel=1e-9)
    assert slope == pytest.approx(3.3e6, rel=1e-6)
    target = slope * LOW_INPUT
    for channel in CHANNELS:
        wanted = min(range(64), key=lambda code: abs(oscillator(channel, LOW_INPUT, code, 27) - target))
        assert trim_channel(backend, channel, target) == wanted
    assert sum(command.startswith("tran ") for command in session.commands) == 1
    assert session.commands.count("reset") == 1


def test_repeated_measure_reuses_the_reading(tmp_path):
    session = FakeSession(tmp_path / "fake.log")
    backend = SimulatorBackend(session, 1.8, ChannelRun, "2n", Periods(start=2, change=0.5, trial=1, final=2))
    low = backend.measure("a", LOW_INPUT, MID_CODE)
    issued = len(session.commands)
    assert backend.measure("a", LOW_INPUT, MID_CODE) == low
    assert len(session.commands) == issued
    # a precise read of the same state is a new measure
    assert backend.measure("a", LOW_INPUT, MID_CODE, precise=True) == pytest.approx(low, rel=1e-9)
    assert len(session.commands) > issued


# ------------------------------------------------------------------------------
# Held reads on the stand-in
# ------------------------------------------------------------------------------

HELD_CODES = {"a": 31, "b": 25, "c": 34, "d": 29}


@pytest.mark.parametrize("temp,vdd", HELD_CONDITIONS)
def test_held_reads_at_each_condition(tmp_path, temp, vdd):
    session = FakeSession(tmp_path / "fake.log")
    full, freqs = held_frequencies(session, tmp_path / "fake.log", HELD_CODES, temp, vdd)
    assert full == pytest.approx(oscillator("a", FULL_INPUT, MID_CODE, temp), rel=1e-9)
    for channel in CHANNELS:
        assert freqs[channel] == pytest.approx(oscillator(channel, 0.3, HELD_CODES[channel], temp), rel=1e-9)

    # every source that follows vdd is written at the condition's supply
    after = session.commands[session.commands.index("reset"):]
    levels = {float(text.split("=")[1]) for text in after if re.match(r"alter v(sel|t[a-d])\d dc=", text)}
    assert levels == {0.0, vdd}


def test_held_spread_moves_with_temperature(tmp_path):
    log = tmp_path / "fake.log"
    cold, _ = held_frequencies(FakeSession(log), log, HELD_CODES, -40, 1.62)
    hot, _ = held_frequencies(FakeSession(log), log, HELD_CODES, 105, 1.62)
    assert (cold - hot) / cold == pytest.approx(1 - 0.9610 / 1.0335, rel=1e-3)


def test_held_run_that_misses_the_supply_fails(tmp_path):
    log = tmp_path / "fake.log"
    with pytest.raises(SimulationError, match=r"v\(vdd\) is 1.8000 V"):
        held_frequencies(FakeSession(log, follows_vdd=False), log, HELD_CODES, -40, 1.62)


def test_check_condition_refuses_another_temperature(tmp_path):
    log = tmp_path / "fake.log"
    session = FakeSession(log)
    held_frequencies(session, log, HELD_CODES, 105, 1.98)
    check_condition(session, log, 105, 1.98)
    with pytest.raises(SimulationError, match="105 C, not -40 C"):
        check_condition(session, log, -40, 1.98)
    with pytest.raises(OSError):
        check_condition(session, tmp_path / "missing.log", 105, 1.98)


def test_bench_prints_held_pct_once_per_condition(tmp_path, monkeypatch, capsys):
    log = tmp_path / "match.log"

    def fake_session(name):
        return FakeSession(tmp_path / name), 1.8

    monkeypatch.setattr(match, "channel_session", fake_session)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    match.main(["--codes", "31,25,34,29"])
    text = capsys.readouterr().out
    values = dict(re.findall(r"(?m)^(\w+) = (\S+)$", text))
    assert float(values["full_scale_mhz"]) == pytest.approx(oscillator("a", FULL_INPUT, MID_CODE, 27) / 1e6, rel=1e-6)
    assert len(re.findall(r"(?m)^full_scale_mhz = ", text)) == 1
    assert len(re.findall(r"(?m)^held_pct = ", text)) == 4
    assert len(re.findall(r"(?m)^# held at ", text)) == 4
    trimmed = [oscillator(channel, 0.3, HELD_CODES[channel], 27) for channel in CHANNELS]
    full = oscillator("a", FULL_INPUT, MID_CODE, 27)
    assert float(values["match_pct"]) == pytest.approx(spread_pct(trimmed, full), abs=1e-4)
    assert log.exists()
