# ==============================================================================
# modes.py  Figures of the start-up and mode-change testbenches
# ==============================================================================
import sys
from functools import partial

import numpy as np

from ledra.measure import MeasureError, crossings, startup_periods
from ledra.post import dispatch, enable_time, fout_edges, mean_frequency, segments
from ledra.waveform import read_wrdata

# ------------------------------------------------------------------------------
# Windows, in oscillator periods
# ------------------------------------------------------------------------------
SETTLE_MIN_PERIODS = 8
CHANGE_MIN_PERIODS = 7
SETTLED_BEFORE = 2
REFERENCE_PERIODS = 4
TRIM_SKIP, TRIM_MEASURE = 3, 4
TRIM_CODES = (0, 32, 63)
RANGE_LEVELS = {"low": 0.05, "high": 0.50}
RANGE_RETURN = 0.30
TOLERANCE = 0.01

# ------------------------------------------------------------------------------
# Pin changes, each pin with its edge and its delay from the change
# ------------------------------------------------------------------------------
SKEW = 5e-9
EDGE_TOLERANCE = 1e-9
SELECT_PINS = ("v(sel0_s)", "v(sel1_s)")
PASS_D = (("v(sel1_s)", "rise", 0.0), ("v(sel0_s)", "fall", SKEW))
PASS_A = (("v(sel0_s)", "fall", 0.0), ("v(sel1_s)", "rise", SKEW))
C_TO_D = (("v(sel0_s)", "rise", 0.0),)
D_TO_A = (("v(sel0_s)", "fall", 0.0), ("v(sel1_s)", "fall", 0.0))
TRIM_WRITE = tuple((f"v(tc{bit})", "rise", 0.0) for bit in range(6))


def settling(edges, origin, stop, what, minimum=SETTLE_MIN_PERIODS):
    """Periods from origin until the fout edges between origin and stop settle."""
    inside = edges[(edges > origin) & (edges <= stop)]
    if len(inside) < minimum + 1:
        raise MeasureError(f"{what}: {len(inside)} edges, {minimum + 1} needed")
    return startup_periods(inside, origin, TOLERANCE)


def edge_count(wave, name, vdd):
    return sum(len(crossings(wave.scale, wave[name], vdd / 2, edge)) for edge in ("rise", "fall"))


def change(wave, name, vdd, edge):
    """The one crossing of a bench pin at vdd/2, with no crossing back."""
    found = crossings(wave.scale, wave[name], vdd / 2, edge)
    others = edge_count(wave, name, vdd) - len(found)
    if len(found) != 1 or others:
        raise MeasureError(f"{name}: {len(found)} {edge} and {others} other edges, one {edge} expected")
    return found[0]


def change_time(wave, vdd, pins):
    """Edge of the first listed pin, once every pin has changed as listed."""
    times = [change(wave, name, vdd, edge) for name, edge, _ in pins]
    origin = times[0]
    for (name, edge, delay), time in zip(pins, times):
        if abs(time - origin - delay) > EDGE_TOLERANCE:
            raise MeasureError(f"{name} {edge}s {(time - origin) * 1e9:.1f} ns after the change, "
                               f"{delay * 1e9:g} ns expected")
    listed = {name for name, _, _ in pins}
    for name in SELECT_PINS:
        if name not in listed and edge_count(wave, name, vdd):
            raise MeasureError(f"{name} moves, but the change leaves it alone")
    return origin


# ------------------------------------------------------------------------------
# Crossing benches
# ------------------------------------------------------------------------------
def osc(folder, vdd):
    wave = read_wrdata(folder / "osc_preset.dat")
    edges = fout_edges(wave, vdd)
    return [("periods", settling(edges, wave.scale[0], wave.scale[-1], "preset start-up"))]


# ------------------------------------------------------------------------------
# Mode changes
# ------------------------------------------------------------------------------
def enable(folder, vdd):
    wave = read_wrdata(folder / "enable.dat")
    edges = fout_edges(wave, vdd)
    rises = crossings(wave.scale, wave["v(en)"], vdd / 2, "rise")
    falls = crossings(wave.scale, wave["v(en)"], vdd / 2, "fall")
    if len(rises) < 2 or len(falls) < 1 or not rises[0] < falls[0] < rises[1]:
        raise MeasureError("en must rise, fall and rise again")
    before = edges[(edges > rises[0]) & (edges < falls[0])]
    if len(before) < REFERENCE_PERIODS + 1:
        raise MeasureError(f"only {len(before)} edges before en falls, the channel is not running")
    stop = falls[1] if len(falls) > 1 else wave.scale[-1]
    return [("periods", settling(edges, rises[1], stop, "after en returns"))]


def mode_change(folder, vdd, pins):
    wave = read_wrdata(folder / "change.dat")
    edges = fout_edges(wave, vdd)
    origin = change_time(wave, vdd, pins)

    # running and settled before the change
    start = change(wave, "v(en)", vdd, "rise")
    if start >= origin:
        raise MeasureError("en rises after the change")
    before = edges[(edges > start) & (edges < origin)]
    if len(before) < SETTLED_BEFORE + 1:
        raise MeasureError(f"{len(before)} edges before the change, {SETTLED_BEFORE + 1} needed")
    periods = np.diff(before)[-SETTLED_BEFORE:]
    if np.any(np.abs(periods - periods[-1]) > TOLERANCE * periods[-1]):
        raise MeasureError("the channel has not settled before the change")

    return [("periods", settling(edges, origin, wave.scale[-1], "after the change",
                                 CHANGE_MIN_PERIODS))]


def trim(folder, vdd):
    found = {}
    for case in ("fs",) + TRIM_CODES:
        wave = read_wrdata(folder / f"trim_{case}.dat")
        edges = fout_edges(wave, vdd)
        found[case] = mean_frequency(edges, enable_time(wave, vdd), wave.scale[-1],
                                     TRIM_SKIP, TRIM_MEASURE, f"trim case {case}")
    lsb = (found[63] - found[0]) / 63
    return [("lsb_pct", lsb / found["fs"] * 100.0),
            ("shift0_lsb", (found[0] - found[32]) / lsb),
            ("shift63_lsb", (found[63] - found[32]) / lsb)]


def outside(folder, vdd):
    wave = read_wrdata(folder / "range.dat")
    edges = fout_edges(wave, vdd)
    level = np.round(wave["v(vin_a_s)"], 3)
    pieces = [piece for piece in segments(wave.scale, level) if piece[1] > piece[0]]

    figures = []
    for case, value in RANGE_LEVELS.items():
        index = [i for i, piece in enumerate(pieces) if piece[2] == value]
        if len(index) != 1 or index[0] + 1 >= len(pieces) or pieces[index[0] + 1][2] != RANGE_RETURN:
            raise MeasureError(f"input must step to {value} V once and return to {RANGE_RETURN} V")
        begin, end, _ = pieces[index[0]]
        inside = edges[(edges > begin) & (edges <= end)]
        figures.append((f"{case}_edges", len(inside)))
        if len(inside) >= 2:
            figures.append((f"{case}_mhz", (len(inside) - 1) / (inside[-1] - inside[0]) / 1e6))
        back_begin, back_end, _ = pieces[index[0] + 1]
        figures.append((f"{case}_periods",
                        settling(edges, back_begin, back_end, f"return from {value} V")))
    return figures


BENCHES = {"osc": osc, "enable": enable, "trim": trim, "range": outside,
           "settle": partial(mode_change, pins=PASS_D),
           "pass_d": partial(mode_change, pins=PASS_D),
           "pass_a": partial(mode_change, pins=PASS_A),
           "c_to_d": partial(mode_change, pins=C_TO_D),
           "d_to_a": partial(mode_change, pins=D_TO_A),
           "trim_write": partial(mode_change, pins=TRIM_WRITE)}


def main(argv):
    return dispatch("ledra.modes", BENCHES, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
