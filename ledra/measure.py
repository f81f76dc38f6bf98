# ==============================================================================
# measure.py  Figures from simulated waveforms
# ==============================================================================

import numpy as np


class MeasureError(ValueError):
    """A waveform that does not hold what a figure needs."""


# ------------------------------------------------------------------------------
# Crossings and periods
# ------------------------------------------------------------------------------

def crossings(time, value, level, edge="rise"):
    """Times at which value passes level, by linear interpolation.

    A rising crossing lies between a sample below level and the next sample at
    or above it, and a falling crossing is the mirror case. Samples at equal
    times are skipped.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise MeasureError("time and value must be 1-D arrays of one length")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")

    below = value < level
    if edge == "rise":
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    index = index[time[index + 1] > time[index]]

    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level, settle_periods, measure_periods):
    """Mean frequency over measure_periods whole periods.

    Periods run between rising crossings of level, counted from the first
    one. The first settle_periods periods are skipped, and the result is
    measure_periods over the span of the next measure_periods periods.
    """
    if settle_periods < 0 or measure_periods < 1:
        raise MeasureError("settle_periods must be >= 0 and measure_periods >= 1")
    edges = crossings(time, value, level, "rise")
    needed = settle_periods + measure_periods + 1
    if len(edges) < needed:
        raise MeasureError(
            f"{len(edges)} rising crossings of {level}, {needed} needed for "
            f"{settle_periods} settling and {measure_periods} measured periods")
    span = edges[settle_periods + measure_periods] - edges[settle_periods]
    return measure_periods / span


def delays(start, stop):
    """Delay from each start crossing to the first stop crossing after it.

    A stop must fall before the next start, or the edge is taken as missing.
    Only the last start may go without a stop, as when a run ends between
    the two.
    """
    start = np.asarray(start, dtype=float)
    stop = np.asarray(stop, dtype=float)
    if len(start) == 0:
        raise MeasureError("no start crossings")

    result = []
    for i, t in enumerate(start):
        after = stop[stop >= t]
        limit = start[i + 1] if i + 1 < len(start) else np.inf
        if len(after) and after[0] < limit:
            result.append(after[0] - t)
        elif i + 1 < len(start):
            raise MeasureError(f"no stop crossing between {t:g} and {limit:g}")
    if not result:
        raise MeasureError("no stop crossing follows any start crossing")
    return np.array(result)


# ------------------------------------------------------------------------------
# Transfer figures
# ------------------------------------------------------------------------------

def endpoint_inl(inputs, freqs, full_scale):
    """Endpoint INL in percent of full_scale.

    The line runs through the points at the lowest and the highest input, and
    the result is the largest absolute deviation of any point from it.
    """
    inputs = np.asarray(inputs, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if inputs.shape != freqs.shape or inputs.ndim != 1 or len(inputs) < 3:
        raise MeasureError("INL needs at least three inputs, each with a frequency")
    if len(np.unique(inputs)) != len(inputs):
        raise MeasureError("INL inputs must differ")
    if not full_scale > 0:
        raise MeasureError("full_scale must be positive")

    order = np.argsort(inputs)
    inputs, freqs = inputs[order], freqs[order]
    slope = (freqs[-1] - freqs[0]) / (inputs[-1] - inputs[0])
    line = freqs[0] + slope * (inputs - inputs[0])
    return 100.0 * np.max(np.abs(freqs - line)) / full_scale


def startup_periods(edge_times, enable_time, tolerance=0.01):
    """Start-up time in periods of the final period.

    The periods are the intervals between successive edges, and the final
    period is the last of them. Let j be the first period such that it and
    every later one lie within tolerance of the final period (as a fraction
    of it). The result is the time from enable_time to the start of period j
    (edge j), over the final period. A clean start from the first edge
    therefore counts only the time from enable_time to that edge.
    """
    edges = np.asarray(edge_times, dtype=float)
    if len(edges) < 3:
        raise MeasureError("start-up needs at least three edges")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times must rise")
    if edges[0] < enable_time:
        raise MeasureError("an edge comes before enable_time")

    periods = np.diff(edges)
    final = periods[-1]
    outside = np.nonzero(np.abs(periods - final) > tolerance * final)[0]
    first_settled = outside[-1] + 1 if len(outside) else 0
    return (edges[first_settled] - enable_time) / final


# ------------------------------------------------------------------------------
# Loop stability
# ------------------------------------------------------------------------------

def phase_margin(freq, loop_gain):
    """Phase margin in degrees at the first frequency where |loop_gain| falls
    through 1.

    The loop gain is taken as positive at low frequency for negative feedback,
    so the margin is 180 degrees plus its phase there. The phase is unwrapped
    from the first point. Between the two points that bracket the crossing,
    the phase is interpolated at the point where the magnitude in decibels
    reaches zero.
    """
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if freq.shape != loop_gain.shape or freq.ndim != 1 or len(freq) < 2:
        raise MeasureError("freq and loop_gain must be 1-D arrays of one length")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must be positive and rising")

    if loop_gain[0].real <= 0:
        raise MeasureError(
            "the loop gain is negative at the lowest frequency, so its sign "
            "is that of positive feedback")

    magnitude = np.log10(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360.0 * np.round(phase[0] / 360.0)

    falling = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if len(falling) == 0:
        raise MeasureError("the loop gain does not fall through unity")
    i = falling[0]
    share = magnitude[i] / (magnitude[i] - magnitude[i + 1])
    phase_at = phase[i] + share * (phase[i + 1] - phase[i])
    return 180.0 + phase_at


# ------------------------------------------------------------------------------
# Worst case over channels
# ------------------------------------------------------------------------------

def worst(figures, sense="max"):
    """Return (key, value) of the worst figure.

    figures is a mapping such as {"a": 0.8, "b": 1.1} or a sequence, whose
    keys are then the positions. The worst is the largest for sense "max"
    (INL, delay) and the smallest for sense "min" (phase margin).
    """
    if sense not in ("max", "min"):
        raise MeasureError(f"sense must be 'max' or 'min', not {sense!r}")
    items = list(figures.items() if hasattr(figures, "items")
                 else enumerate(figures))
    if not items:
        raise MeasureError("no figures to pick from")
    values = np.array([value for _, value in items], dtype=float)
    if np.any(np.isnan(values)):
        raise MeasureError("a figure is nan")
    index = int(np.argmax(values) if sense == "max" else np.argmin(values))
    return items[index][0], items[index][1]
