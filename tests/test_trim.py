# ==============================================================================
# test_trim.py  Trim procedure on the model and a scripted tester
# ==============================================================================

from dataclasses import replace

import pytest

from ledra import model
from ledra import trim as procedure
from ledra.trim import LOW_INPUT, ModelBackend, TrimError, binary_search, gain, trim, trim_channel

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
    return {channel: replace(model.TYPICAL, v_os=offset * 1e-3) for channel, offset in zip("abc", offsets_mv)}


def best_code(parameters, target):
    return min(range(64), key=lambda code: (abs(model.frequency(parameters, LOW_INPUT, code) - target), code))


def test_model_trim_finds_the_best_code_of_each_channel():
    parameters = channels([0.0, 4.0, -6.0])
    codes, target = trim(ModelBackend(parameters))
    slope, _ = gain(ModelBackend(parameters))
    assert target == pytest.approx(slope * LOW_INPUT)
    for channel in "abc":
        assert codes[channel] == best_code(parameters[channel], target)
    # a 4 mV offset is about 3.5 LSB of follower current, so b moves up
    assert codes["b"] - codes["a"] in (3, 4)
    assert codes["a"] - codes["c"] in (5, 6)


def test_model_trim_reaches_both_ends_of_the_code():
    parameters = channels([0.0, 40.0, -40.0])
    codes, _ = trim(ModelBackend(parameters))
    assert codes["b"] == 63
    assert codes["c"] == 0


def test_given_gain_replaces_channel_a():
    parameters = channels([0.0, 0.0, 0.0])
    backend = ModelBackend(parameters)
    slope, _ = gain(backend)
    codes, target = trim(backend, slope=slope * 1.05)
    assert target == pytest.approx(slope * 1.05 * LOW_INPUT)
    assert codes["a"] > 32
    with pytest.raises(TrimError):
        trim(backend, slope=-1.0)


def test_model_backend_needs_each_channel():
    with pytest.raises(TrimError, match="channel 'c'"):
        trim(ModelBackend(channels([0.0, 0.0])))


# ------------------------------------------------------------------------------
# Tester back end
# ------------------------------------------------------------------------------

class ScriptedTester:
    """Counter codes of a model channel at gate 0 and 20 MHz. The first code
    after a write holds the old frequency, as a gate spanning it would."""

    def __init__(self, parameters, replies=None):
        self.parameters = parameters
        self.channel, self.level, self.code = "a", LOW_INPUT, 32
        self.stale = None
        self.replies = replies
        self.reads = 0

    def count(self):
        f = model.frequency(self.parameters[self.channel], self.level, self.code)
        return round(16 * 20e6 / f)

    def select(self, channel, level):
        self.stale = self.count()
        self.channel, self.level = channel, level

    def write_trim(self, channel, code):
        if self.stale is None:
            self.stale = self.count()
        self.code = code

    def read_code(self):
        self.reads += 1
        if self.replies:
            return self.replies.pop(0)
        if self.stale is not None:
            value, self.stale = self.stale, None
            return value, False
        return self.count(), False


def test_tester_trim_matches_the_model_trim():
    parameters = channels([0.0, 3.0, -2.0])
    model_codes, _ = trim(ModelBackend(parameters))
    tester_codes, _ = trim(procedure.TesterBackend(ScriptedTester(parameters)))
    assert tester_codes == model_codes


def test_tester_discards_the_first_code_after_a_write():
    parameters = channels([0.0, 0.0, 0.0])
    tester = ScriptedTester(parameters)
    backend = procedure.TesterBackend(tester)
    low = backend.measure("a", LOW_INPUT, 32)
    high = backend.measure("a", LOW_INPUT, 63)
    assert tester.reads == 4
    assert high > low
    assert high == pytest.approx(16 * 20e6 / tester.count())


def test_tester_frequency_from_code_and_gate():
    tester = ScriptedTester(channels([0.0, 0.0, 0.0]), replies=[(1000, False), (3200, False)])
    assert procedure.TesterBackend(tester, gate=1).measure("a", LOW_INPUT, 32) == pytest.approx(64 * 20e6 / 3200)


@pytest.mark.parametrize("reply, message", [
    (None, "no code"),
    ((0, False), "garbled"),
    (("12x", False), "garbled"),
    ((1 << 20, False), "garbled"),
    ((1000, True), "overflowed"),
])
def test_tester_refuses_missing_garbled_and_overflowed_codes(reply, message):
    tester = ScriptedTester(channels([0.0, 0.0, 0.0]), replies=[(1000, False), reply])
    with pytest.raises(TrimError, match=message):
        procedure.TesterBackend(tester).measure("a", LOW_INPUT, 32)


def test_tester_refuses_a_bad_gate():
    with pytest.raises(TrimError):
        procedure.TesterBackend(ScriptedTester({}), gate=4)


def test_trim_channel_searches_at_the_low_input():
    backend = ModelBackend(channels([0.0, 0.0, 0.0]))
    trim_channel(backend, "b", 330e3)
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
    halves = [0.5 / before] * 2 * 40 + [0.5 / after] * 2 * 40
    codes = counter_codes(halves, 0, tmp_path)
    assert len(codes) >= 4
    pure_before, pure_after = 16 * 20e6 / before, 16 * 20e6 / after
    assert abs(codes[1][0] - pure_before) <= 1
    mixed = codes[2][0]
    assert abs(mixed - (pure_before + pure_after) / 2) <= 2
    # the mixed code reads some 8 LSB away from the new code
    lsb_counts = (pure_before - pure_after) / 16
    assert abs(mixed - pure_after) > 6 * lsb_counts

    backend = procedure.TesterBackend(RecordedTester(codes, at_write=2))
    measured = backend.measure("a", LOW_INPUT, 40)
    assert abs(16 * 20e6 / measured - pure_after) <= 1
