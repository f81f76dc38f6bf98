# ==============================================================================
# modes.py  Figures of the start-up and mode-change testbenches
# ==============================================================================
import sys

import numpy as np

from ledra.measure import MeasureError, crossings, startup_periods
from ledra.post import dispatch, enable_time, fout_edges, mean_frequency, segments
from ledra.waveform import read_wrdata

# ------------------------------------------------------------------------------
# Windows, in oscillator periods
# ------------------------------------------------------------------------------
SETTLE_MIN_PERIODS = 8
REFERENCE_PERIODS = 4
TRIM_SKIP, TRIM_MEASURE = 3, 4
TRIM_CODES = (0, 32, 63)
RANGE_LEVELS = {"low": 0.05, "high": 0.50}
RANGE_RETURN = 0.30


def settling(edges, origin, stop, what):
    """Periods from origin until the fout edges between origin and stop settle."""
    inside = edges[(edges > origin) & (edges <= stop)]
    if len(inside) < SETTLE_MIN_PERIODS + 1:
        raise MeasureError(f"{what}: {len(inside)} edges, {SETTLE_MIN_PERIODS + 1} needed")
    return startup_periods(inside, origin)


def power_downs(wave, vdd):
    """Falls of the gated enable after it first rises."""
    active = wave["v(xdut.xcore.active)"]
    rises = crossings(wave.scale, active, vdd / 2, "rise")
    if len(rises) == 0:
        raise MeasureError("the gated enable never rises")
    falls = crossings(wave.scale, active, vdd / 2, "fall")
    return int(np.sum(falls > rises[0]))


def change(wave, name, vdd, edge):
    """The one crossing of a bench pin at vdd/2."""
    found = crossings(wave.scale, wave[name], vdd / 2, edge)
    if len(found) != 1:
        raise MeasureError(f"{name}: {len(found)} {edge} edges, one expected")
    return found[0]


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


def select(folder, vdd):
    wave = read_wrdata(folder / "select.dat")
    edges = fout_edges(wave, vdd)
    switch = change(wave, "v(sel1_s)", vdd, "rise")
    if change(wave, "v(sel0_s)", vdd, "fall") < switch:
        raise MeasureError("sel0 falls before sel1 rises, so code 3 never shows")
    return [("periods", settling(edges, switch, wave.scale[-1], "after the switch")),
            ("power_downs", power_downs(wave, vdd))]


def hold(folder, vdd):
    wave = read_wrdata(folder / "hold.dat")
    edges = fout_edges(wave, vdd)
    start = change(wave, "v(sel0_s)", vdd, "rise")
    stop = change(wave, "v(sel0_s)", vdd, "fall")

    before = edges[(edges > enable_time(wave, vdd)) & (edges <= start)]
    if len(before) < REFERENCE_PERIODS + 1:
        raise MeasureError(f"{len(before)} edges before code 3, {REFERENCE_PERIODS + 1} needed")
    reference = REFERENCE_PERIODS / (before[-1] - before[-1 - REFERENCE_PERIODS])

    # mean over the periods that overlap code 3
    after = edges[edges > stop]
    if len(after) == 0:
        raise MeasureError("no edge after code 3, the channel stopped")
    span = edges[(edges >= before[-1]) & (edges <= after[0])]
    window = (len(span) - 1) / (span[-1] - span[0])
    shift = abs(window - reference) / reference * 100.0
    return [("shift_pct", shift), ("power_downs", power_downs(wave, vdd))]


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


BENCHES = {"osc": osc, "enable": enable, "select": select, "hold": hold, "trim": trim,
           "range": outside}


def main(argv):
    return dispatch("ledra.modes", BENCHES, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
