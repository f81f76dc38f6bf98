# ==============================================================================
# model.py  Transfer model of one Ledra channel
# ==============================================================================
from dataclasses import asdict, dataclass, fields, replace

import numpy as np

MID_CODE = 32
CODES = 64


@dataclass(frozen=True)
class Parameters:
    """Block figures of one corner. Units are SI."""

    r1: float             # follower resistor (ohm)
    v_os: float           # V-I loop offset (V)
    k_m: float            # mirror ratio over a ramp
    i_lsb: float          # DAC unit current (A)
    i_pedestal: float     # pedestal current (A)
    c: float              # timing capacitance with its wiring (F)
    r_on: float           # discharge switch on-resistance (ohm)
    t_loop0: float        # crossing to release at an infinite ramp slope (s)
    t_loop1: float        # crossing to release, slope term at 1 V/us (s)
    q_inj: float          # charge the switch takes from its capacitor at release (C)
    v_ref: float = 0.5    # comparator threshold (V)

    def as_dict(self):
        return asdict(self)

    @classmethod
    def from_dict(cls, values):
        names = {item.name for item in fields(cls)}
        missing = names - set(values) - {"v_ref"}
        if missing:
            raise ValueError(f"model parameters missing: {', '.join(sorted(missing))}")
        return cls(**{name: float(values[name]) for name in names if name in values})


# ------------------------------------------------------------------------------
# Equations
# ------------------------------------------------------------------------------

def follower_current(p, v_in):
    return (np.asarray(v_in, dtype=float) - p.v_os) / p.r1


def dac_current(p, code):
    code = np.asarray(code)
    if np.any((code < 0) | (code >= CODES)):
        raise ValueError(f"trim code must lie in 0 to {CODES - 1}")
    return code * p.i_lsb - p.i_pedestal


def channel_current(p, v_in, code=MID_CODE):
    return p.k_m * (follower_current(p, v_in) + dac_current(p, code))


def ramp_slope(p, current):
    """Slope of the timing capacitor's ramp (V/us)."""
    return np.asarray(current, dtype=float) / p.c * 1e-6


def loop_delay(p, slope):
    """Threshold crossing to the release of the other capacitor (s), at a
    ramp slope in V/us."""
    return p.t_loop0 + p.t_loop1 / np.sqrt(slope)


def injection_delay(p, current):
    """Time the ramp spends making up the charge lost at release (s)."""
    return p.q_inj / np.asarray(current, dtype=float)


def half_period(p, current):
    current = np.asarray(current, dtype=float)
    if np.any(current <= 0):
        raise ValueError("the channel current must be positive")
    ramp = p.c * (p.v_ref - current * p.r_on) / current
    return ramp + loop_delay(p, ramp_slope(p, current)) + injection_delay(p, current)


def frequency(p, v_in, code=MID_CODE):
    """Output frequency (Hz) of the channel at input v_in and trim code."""
    return 1.0 / (2.0 * half_period(p, channel_current(p, v_in, code)))


# ------------------------------------------------------------------------------
# Derived figures
# ------------------------------------------------------------------------------

def endpoint_inl_pct(p, inputs, code=MID_CODE):
    """Largest distance from the line through the end inputs, over f at the top."""
    inputs = np.asarray(inputs, dtype=float)
    if inputs.size < 3:
        raise ValueError("INL needs three inputs at least")
    f = frequency(p, inputs, code)
    line = f[0] + (f[-1] - f[0]) * (inputs - inputs[0]) / (inputs[-1] - inputs[0])
    return float(np.max(np.abs(f - line)) / f[-1] * 100.0)


def with_offset(p, v_os):
    return replace(p, v_os=v_os)


# ------------------------------------------------------------------------------
# Typical corner
# ------------------------------------------------------------------------------
# TYPICAL lives in the generated ledra/typical.py, which imports Parameters
# from here, so it is loaded on first use to keep either import order working.
def __getattr__(name):
    if name == "TYPICAL":
        from ledra.typical import TYPICAL
        return TYPICAL
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")
