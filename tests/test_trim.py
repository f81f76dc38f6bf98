# ==============================================================================
# test_trim.py  Trim procedure on the model and a scripted tester
# ==============================================================================

from dataclasses import replace

import pytest

from ledra import model
from ledra import trim as procedure
from ledra.trim import (CHANNELS, FULL_INPUT, LOW_INPUT, ModelBackend, TrimError, binary_search, gain, trim,
                        trim_channel)


def linear(offset_lsb, step=1.0):
    """Frequency of a channel whose offset-free code is 32 + offset_lsb."""
    calls = []

    def measure(code):
        calls.append(code)
        return 100.0 + step * (code - 32 - offset_lsb)

    return measure, calls


@pytest.mark.parametrize("offset", [-20, -7, -1, 0, 3, 11, 25])
def test_search_finds_offset_free_code(offset):
    measure, calls = linear(offset)
    assert binary_search(measure, 100.0) == 32 + offset
    assert calls[0] == 32


def test_search_rounds_to_nearest_code():
    measure, _ = linear(0.3)
    assert binary_search(measure, 100.0) == 32
    measure, _ = linear(0.7)
    assert binary_search(measure, 100.0) == 33


def test_search_stops_at_code_limits():
    measure, _ = linear(40)
    assert binary_search(measure, 100.0) == 63
    measure, _ = linear(-40)
    assert binary_search(measure, 100.0) == 0


def test_search_trial_count():
    measure, calls = linear(5.4)
    binary_search(measure, 100.0)
    assert len(calls) <= 8
    assert len(set(calls)) == len(calls)


def test_search_with_falling_transfer_goes_wrong_way():
    # a swapped DAC polarity must not look like a good trim
    def measure(code):
        return 100.0 - (code - 40)
    assert binary_search(measure, 100.0) != 40


def test_equal_neighbours_take_the_lower_code_both_orders():
    # the lower of the two codes below the target
    values = {code: 100.0 + (code - 40.5) * 2 for code in range(64)}
    assert binary_search(values.get, 100.0) == 40
    # the lower of the two codes above the target, past a DAC step that falls
    values = {code: 100.0 + (code - 40) * 2 for code in range(64)}
    values[39], values[40] = 101.0, 99.0
    assert binary_search(values.get, 100.0) == 39


# ------------------------------------------------------------------------------
# Model back end
# ------------------------------------------------------------------------------

def channels(offsets_mv):
    return {channel: replace(model.TYPICAL, v_os=offset * 1e-3) for channel, offset in zip(CHANNELS, offsets_mv)}


def best_code(parameters, target):
    return min(range(64), key=lambda code: (abs(model.frequency(parameters, LOW_INPUT, code) - target), code))


def test_model_trim_finds_the_best_code_of_each_channel():
    parameters = channels([0.0, 4.0, -6.0, 2.5])
    codes, target = trim(ModelBackend(parameters))
    slope, _ = gain(ModelBackend(parameters))
    assert target == pytest.approx(slope * LOW_INPUT)
    assert sorted(codes) == list(CHANNELS)
    for channel in CHANNELS:
        assert codes[channel] == best_code(parameters[channel], target)
    # a 4 mV offset is about 3.5 LSB of follower current, so b moves up
    assert codes["b"] - codes["a"] in (3, 4)
    assert codes["a"] - codes["c"] in (5, 6)
    assert codes["d"] - codes["a"] in (2, 3)


def test_model_trim_reaches_both_ends_of_the_code():
    parameters = channels([0.0, 40.0, -40.0, 0.0])
    codes, _ = trim(ModelBackend(parameters))
    assert codes["b"] == 63
    assert codes["c"] == 0
    parameters = channels([0.0, -40.0, 0.0, 40.0])
    codes, _ = trim(ModelBackend(parameters))
    assert codes["b"] == 0
    assert codes["d"] == 63


def test_given_gain_replaces_channel_a():
    parameters = channels([0.0, 0.0, 0.0, 0.0])
    backend = ModelBackend(parameters)
    slope, _ = gain(backend)
    codes, target = trim(backend, slope=slope * 1.05)
    assert target == pytest.approx(slope * 1.05 * LOW_INPUT)
    assert codes["a"] > 32
    with pytest.raises(TrimError):
        trim(backend, slope=-1.0)


def test_model_backend_needs_each_channel():
    with pytest.raises(TrimError, match="channel 'd'"):
        trim(ModelBackend(channels([0.0, 0.0, 0.0])))


# ------------------------------------------------------------------------------
# Tester back end
# ------------------------------------------------------------------------------

class ScriptedTester:
    """Counter codes of a model channel at gate 0 and 20 MHz. After a write
    the first code holds the old frequency, as a gate spanning it would, and
    the second one lies half way, as a gate opened while the loop settles."""

    def __init__(self, parameters, replies=None):
        self.parameters = parameters
        self.channel, self.level, self.code = "a", LOW_INPUT, 32
        self.stale = []
        self.old = None
        self.replies = replies
        self.reads = 0

    def count(self):
        f = model.frequency(self.parameters[self.channel], self.level, self.code)
        return round(16 * 20e6 / f)

    def select(self, channel, level):
        self.old = self.count()
        self.channel, self.level = channel, level

    def write_trim(self, channel, code):
        old = self.old or self.count()
        self.code = code
        self.stale = [old, (old + self.count()) // 2]
        self.old = None

    def read_code(self):
        self.reads += 1
        if self.replies:
            return self.replies.pop(0)
        if self.stale:
            return self.stale.pop(0), False
        return self.count(), False


def test_tester_trim_matches_the_model_trim():
    parameters = channels([0.0, 3.0, -2.0, 1.5])
    model_codes, _ = trim(ModelBackend(parameters))
    tester_codes, _ = trim(procedure.TesterBackend(ScriptedTester(parameters)))
    assert tester_codes == model_codes
    assert sorted(tester_codes) == list(CHANNELS)


def test_tester_discards_two_codes_after_a_write():
    parameters = channels([0.0, 0.0, 0.0, 0.0])
    tester = ScriptedTester(parameters)
    backend = procedure.TesterBackend(tester)
    low = backend.measure("a", LOW_INPUT, 32)
    high = backend.measure("a", LOW_INPUT, 63)
    assert tester.reads == 6
    assert high > low
    assert high == pytest.approx(16 * 20e6 / tester.count())
    # a channel change is a write as well
    other = backend.measure("d", LOW_INPUT, 63)
    assert tester.reads == 9
    assert other == pytest.approx(high)
    # no write, no discard
    assert backend.measure("d", LOW_INPUT, 63) == pytest.approx(other)
    assert tester.reads == 10


def test_tester_frequency_from_code_and_gate():
    tester = ScriptedTester(channels([0.0, 0.0, 0.0, 0.0]), replies=[(1000, False), (1100, False), (3200, False)])
    assert procedure.TesterBackend(tester, gate=1).measure("a", LOW_INPUT, 32) == pytest.approx(64 * 20e6 / 3200)


@pytest.mark.parametrize("reply, message", [
    (None, "no code"),
    ((0, False), "garbled"),
    (("12x", False), "garbled"),
    ((1 << 20, False), "garbled"),
    ((1000, True), "overflowed"),
])
@pytest.mark.parametrize("position", [0, 1, 2])
def test_tester_refuses_missing_garbled_and_overflowed_codes(reply, message, position):
    # a bad code fails in a discarded read as well as in the kept one
    replies = [(1000, False)] * 3
    replies[position] = reply
    tester = ScriptedTester(channels([0.0, 0.0, 0.0, 0.0]), replies=replies)
    with pytest.raises(TrimError, match=message):
        procedure.TesterBackend(tester).measure("a", LOW_INPUT, 32)


def test_tester_refuses_a_bad_gate():
    with pytest.raises(TrimError):
        procedure.TesterBackend(ScriptedTester({}), gate=4)


def test_trim_channel_searches_at_the_low_input():
    backend = ModelBackend(channels([0.0, 0.0, 0.0, 0.0]))
    trim_channel(backend, "d", 330e3)
    assert {level for _, level, _ in backend.log} == {LOW_INPUT}


# ------------------------------------------------------------------------------
# Tester back end against the counter's RTL
# ------------------------------------------------------------------------------

class RecordedTester:
    """Codes of one Icarus run of the counter. A trim write lands while the
    gate numbered at_write is open, and reads go on from that gate."""

    def __init__(self, codes, at_write):
        self.codes = list(codes)
        self.at_write = at_write
        self.next = 0

    def select(self, channel, level):
        pass

    def write_trim(self, channel, code):
        self.next = self.at_write

    def read_code(self):
        value = self.codes[self.next]
        self.next += 1
        return value


def test_tester_discards_the_gate_that_spans_a_code_write(tmp_path):
    from ledra.logic import counter_codes

    # a 16 LSB step half way through the third gate of 16 periods
    before = model.frequency(model.TYPICAL, LOW_INPUT, 24)
    after = model.frequency(model.TYPICAL, LOW_INPUT, 40)
    halves = [0.5 / before] * 2 * 40 + [0.5 / after] * 2 * 48
    codes = counter_codes(halves, 0, tmp_path)
    assert len(codes) >= 5
    pure_before, pure_after = 16 * 20e6 / before, 16 * 20e6 / after
    assert abs(codes[1][0] - pure_before) <= 1
    mixed = codes[2][0]
    assert abs(mixed - (pure_before + pure_after) / 2) <= 2
    # the mixed code reads some 8 LSB away from the new code
    lsb_counts = (pure_before - pure_after) / 16
    assert abs(mixed - pure_after) > 6 * lsb_counts

    tester = RecordedTester(codes, at_write=2)
    measured = procedure.TesterBackend(tester).measure("a", LOW_INPUT, 40)
    assert tester.next == 5
    assert abs(16 * 20e6 / measured - pure_after) <= 1


def test_tester_discards_two_codes_after_a_select_change_before_a_gate_closes(tmp_path):
    from ledra.logic import counter_codes

    # sel goes from B at 0.45 V to C at 0.10 V four clk cycles before the
    # third gate of 16 periods would close, and the first five periods after
    # it run 2 % fast while the loop settles
    before = model.frequency(model.TYPICAL, FULL_INPUT, 32)
    after = model.frequency(model.TYPICAL, LOW_INPUT, 32)
    settling = after * 1.02
    early = 4 * 50e-9
    halves = [0.5 / before] * (2 * 48 - 1)
    halves += [0.5 / before - early + early * before / settling]
    halves += [0.5 / settling] * 2 * 5 + [0.5 / after] * 2 * 34
    codes = counter_codes(halves, 0, tmp_path)
    assert len(codes) >= 5
    pure_before, pure_after = 16 * 20e6 / before, 16 * 20e6 / after
    assert abs(codes[1][0] - pure_before) <= 1
    # the gate that spans the change reads near the old frequency
    assert codes[2][0] < (pure_before + pure_after) / 2
    # the next gate opens at the change and reads 0.6 % fast, as one discarded
    # code would leave it
    assert codes[3][0] < pure_after - 4
    assert abs(codes[4][0] - pure_after) <= 1

    tester = RecordedTester(codes, at_write=2)
    measured = procedure.TesterBackend(tester).measure("c", LOW_INPUT, 32)
    assert tester.next == 5
    assert abs(16 * 20e6 / measured - pure_after) <= 1
    assert abs(16 * 20e6 / measured - codes[3][0]) > 4
