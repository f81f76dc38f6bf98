# ==============================================================================
# trim.py  Offset trim of the four channels
# ==============================================================================
from dataclasses import dataclass

from ledra import model

CHANNELS = "abcd"
BITS = 6
MID_CODE = 32
LOW_INPUT = 0.10
FULL_INPUT = 0.45
DISCARDED_CODES = 2


class TrimError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Procedure
# ------------------------------------------------------------------------------

def binary_search(measure, target, bits=BITS):
    """Code whose frequency is nearest target, MSB first, then the final
    code's two neighbours. A higher code gives a higher frequency, and of two
    codes equally near the target the lower one is taken."""
    code = 0
    tried = {}
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        tried[trial] = measure(trial)
        if tried[trial] <= target:
            code = trial
    for candidate in (code - 1, code, code + 1):
        if 0 <= candidate < (1 << bits) and candidate not in tried:
            tried[candidate] = measure(candidate)
    near = [c for c in (code - 1, code, code + 1) if c in tried]
    return min(near, key=lambda c: (abs(tried[c] - target), c))


def gain(backend, channel="a"):
    """Slope of f against input at code 32, from 0.10 and 0.45 V (Hz/V)."""
    full = backend.measure(channel, FULL_INPUT, MID_CODE, precise=True)
    low = backend.measure(channel, LOW_INPUT, MID_CODE)
    if full <= low:
        raise TrimError(f"channel {channel}: f(0.45 V) {full:.6g} Hz is not above f(0.10 V) {low:.6g} Hz")
    return (full - low) / (FULL_INPUT - LOW_INPUT), full


def trim_channel(backend, channel, target):
    return binary_search(lambda code: backend.measure(channel, LOW_INPUT, code), target)


def trim(backend, channels=CHANNELS, slope=None):
    """Code of each channel that puts f(0.10 V) on the offset-free line of
    channel A's gain, or of the slope given (Hz/V)."""
    if slope is None:
        slope, _ = gain(backend)
    if slope <= 0:
        raise TrimError(f"the gain must be positive, got {slope:.6g} Hz/V")
    target = slope * LOW_INPUT
    return {channel: trim_channel(backend, channel, target) for channel in channels}, target


# ------------------------------------------------------------------------------
# Back ends
# ------------------------------------------------------------------------------
def select(session, channel, vdd):
    """Channel select pins of the simulated channel."""
    index = CHANNELS.index(channel)
    session.command(f"alter vsel0 dc={vdd if index & 1 else 0}")
    session.command(f"alter vsel1 dc={vdd if index & 2 else 0}")


# ------------------------------------------------------------------------------

class ModelBackend:
    """Frequencies from the transfer model, one parameter set a channel."""

    def __init__(self, parameters):
        self.parameters = dict(parameters)
        self.log = []

    def measure(self, channel, level, code, precise=False):
        if channel not in self.parameters:
            raise TrimError(f"no model parameters for channel {channel!r}")
        self.log.append((channel, level, code))
        return float(model.frequency(self.parameters[channel], level, code))


class TesterBackend:
    """Frequencies from the period counter's codes.

    The tester object gives select(channel, level), write_trim(channel, code)
    and read_code(), which waits for the next valid strobe and returns
    (code, overflow). The first two codes after every write of sel or of a
    trim code are discarded. The first gate can span the change, and the
    second can open while the loop still settles, which after a change of sel
    takes up to five periods. A tester may instead pulse run low at least
    five periods after the change, and then keep the first code after the
    pulse, since its gate opens on the first edge after run rises."""

    def __init__(self, tester, gate=0, clock_hz=20e6):
        if gate not in (0, 1, 2, 3):
            raise TrimError(f"gate must be 0 to 3, got {gate!r}")
        self.tester = tester
        self.periods = 1 << (4 + 2 * gate)
        self.clock_hz = clock_hz
        self.state = None

    def read(self):
        reply = self.tester.read_code()
        if not isinstance(reply, tuple) or len(reply) != 2:
            raise TrimError(f"the tester gave no code (got {reply!r})")
        code, overflow = reply
        if isinstance(code, bool) or not isinstance(code, int) or not 0 < code < 1 << 20:
            raise TrimError(f"the tester gave a garbled code {code!r}")
        if overflow:
            raise TrimError("the counter overflowed: the oscillator has stopped")
        return code

    def measure(self, channel, level, code, precise=False):
        if self.state != (channel, level, code):
            if self.state is None or self.state[:2] != (channel, level):
                self.tester.select(channel, level)
            self.tester.write_trim(channel, code)
            self.state = (channel, level, code)
            for _ in range(DISCARDED_CODES):
                self.read()
        return self.periods * self.clock_hz / self.read()


@dataclass(frozen=True)
class Periods:
    """Periods that a simulated measure lets settle after the transient
    starts and after a change, and that it counts in a trial and in a
    precise read."""

    start: float
    change: float
    trial: int
    final: int


class SimulatorBackend:
    """Frequencies from one transient of the whole channel in a libngspice
    session. The run is halted at an edge of fout to change the select, the
    input or the code, and resumed. A measure asked again with nothing
    changed in between gives the same reading."""

    def __init__(self, session, vdd, run_factory, step, periods):
        self.session = session
        self.vdd = vdd
        self.run_factory = run_factory
        self.step = step
        self.periods = periods
        self.run = None
        self.state = None
        self.last = None

    def start(self, channel):
        # reset puts the circuit back at time zero, so the new transient's
        # breakpoints are not taken as lying in the past
        self.session.command("destroy all")
        self.session.command("reset")
        select(self.session, channel, self.vdd)
        self.run = self.run_factory(self.session, channel, self.vdd, 1.0 / (3.3e6 * LOW_INPUT), self.step)
        self.run.set_code(MID_CODE)
        self.state = (channel, None, MID_CODE)

    def switch(self, channel):
        """Select another channel in the running transient. Its code sources
        hold whatever was last written to them, so the code is written again."""
        self.run.select(channel)
        self.state = (channel, None, None)

    def measure(self, channel, level, code, precise=False):
        if self.last and self.last[0] == (channel, level, code, precise):
            return self.last[1]
        if self.run is None:
            self.start(channel)
        elif channel != self.state[0]:
            self.switch(channel)
        _, old_level, old_code = self.state
        if code != old_code:
            self.run.set_code(code)
        if level != old_level:
            self.run.set_input(level)
            if old_level is None:
                self.run.period = 1.0 / (3.3e6 * level)
        self.state = (channel, level, code)

        if self.run.edge is None:
            settle = self.periods.start
        elif (level, code) != (old_level, old_code):
            settle = self.periods.change
        else:
            settle = 0
        value = self.run.frequency(settle, self.periods.final if precise else self.periods.trial)
        self.last = ((channel, level, code, precise), value)
        return value
