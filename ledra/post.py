# ==============================================================================
# post.py  Figures of the transistor-level testbenches
# ==============================================================================
import os
import sys
from pathlib import Path

import numpy as np

from ledra.measure import MeasureError, crossings, endpoint_inl, phase_margin, startup_periods
from ledra.waveform import WaveformError, read_wrdata

# ------------------------------------------------------------------------------
# Windows, in oscillator periods
# ------------------------------------------------------------------------------
# The first whole period after a change of case reads up to 0.4 % off and the
# second within 0.01 % (Ledra step table, windows).
TRANSFER_SKIP, TRANSFER_MEASURE = 2, 2
# cases A, B, C, D, then C and D again with their unselected inputs rotated
TRANSFER_CASES = 6
TRANSFER_EXCHANGES = ((2, 4), (3, 5))
# The first level also holds the start-up from en, so it skips one period
# more. After a level change the first whole period is already within 0.02 %
# (Ledra integration step, windows).
INL_FIRST_SKIP, INL_SKIP, INL_MEASURE = 2, 1, 2
SUPPLY_SKIP, SUPPLY_MEASURE = 2, 2
STARTUP_MIN_PERIODS = 8
INL_LEVELS = np.round(np.arange(0.10, 0.451, 0.05), 3)


def mean_frequency(edges, start, stop, skip, count, what):
    """Mean over count periods after skipping skip periods from start."""
    inside = edges[(edges > start) & (edges <= stop)]
    if len(inside) < skip + count + 1:
        raise MeasureError(f"{what}: {len(inside)} edges in the window, {skip + count + 1} needed")
    return count / (inside[skip + count] - inside[skip])


def segments(time, code):
    """(start, stop, value) of each stretch where code holds one value."""
    change = np.nonzero(np.diff(code) != 0)[0]
    starts = np.concatenate(([time[0]], time[change + 1]))
    stops = np.concatenate((time[change], [time[-1]]))
    values = code[np.concatenate(([0], change + 1))]
    return list(zip(starts, stops, values))


def fout_edges(wave, vdd):
    return crossings(wave.scale, wave["v(fout)"], vdd / 2, "rise")


def enable_time(wave, vdd):
    rises = crossings(wave.scale, wave["v(en)"], vdd / 2, "rise")
    return rises[0] if len(rises) else wave.scale[0]


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
def transfer(folder, vdd):
    wave = read_wrdata(folder / "transfer.dat")
    edges = fout_edges(wave, vdd)
    case = np.round(wave["v(case)"]).astype(int)
    start = enable_time(wave, vdd)
    windows = {value: (max(begin, start), end) for begin, end, value in segments(wave.scale, case)
               if end > start}
    if sorted(windows) != list(range(TRANSFER_CASES)):
        raise MeasureError(f"cases measured: {sorted(windows)}, {TRANSFER_CASES} needed")
    found = {case: mean_frequency(edges, *windows[case], TRANSFER_SKIP, TRANSFER_MEASURE,
                                  f"transfer case {case}") for case in windows}
    figures = [("f_fs_mhz", found[case] / 1e6) for case in range(TRANSFER_CASES)]

    # each exchange is judged over every whole period that both windows hold
    for first, again in TRANSFER_EXCHANGES:
        count = min(len(edges[(edges > low) & (edges <= high)]) for low, high in (windows[first], windows[again]))
        count -= TRANSFER_SKIP + 1
        before, after = (mean_frequency(edges, *windows[case], TRANSFER_SKIP, count, f"transfer case {case}")
                         for case in (first, again))
        figures.append(("idle_shift_pct", abs(after - before) / before * 100.0))
    return figures


def staircase(folder, vdd):
    """Frequency at each staircase level, channel by channel."""
    result = {}
    for channel in "abcd":
        wave = read_wrdata(folder / f"inl_{channel}.dat")
        edges = fout_edges(wave, vdd)
        level = np.round(wave["v(stair)"], 3)
        start = enable_time(wave, vdd)
        freqs = {}
        for begin, end, value in segments(wave.scale, level):
            if value in INL_LEVELS and end > start:
                skip = INL_FIRST_SKIP if value == INL_LEVELS[0] else INL_SKIP
                freqs[value] = mean_frequency(edges, max(begin, start), end, skip, INL_MEASURE,
                                              f"channel {channel} at {value} V")
        if sorted(freqs) != list(INL_LEVELS):
            raise MeasureError(f"channel {channel}: levels {sorted(freqs)} measured, eight needed")
        inputs = np.array(sorted(freqs))
        result[channel] = (inputs, np.array([freqs[v] for v in inputs]))
    return result


def inl(folder, vdd):
    return [("inl_pct", endpoint_inl(inputs, values, values[-1]))
            for inputs, values in staircase(folder, vdd).values()]


def supply(folder, vdd):
    results = {}
    for case in ("full", "low", "high"):
        wave = read_wrdata(folder / f"supply_{case}.dat")
        edges = fout_edges(wave, {"full": vdd, "low": 1.62, "high": 1.98}[case])
        start = enable_time(wave, {"full": vdd, "low": 1.62, "high": 1.98}[case])
        results[case] = mean_frequency(edges, start, wave.scale[-1], SUPPLY_SKIP, SUPPLY_MEASURE, case)
    return [("shift_pct", abs(results["high"] - results["low"]) / results["full"] * 100.0)]


def startup(folder, vdd):
    figures = []
    for case in ("low", "full", "vref", "preset"):
        wave = read_wrdata(folder / f"startup_{case}.dat")
        edges = fout_edges(wave, vdd)
        if case == "vref":
            reached = crossings(wave.scale, wave["v(vref)"], 0.495, "rise")
            if len(reached) == 0:
                raise MeasureError("vref never reaches 0.5 V")
            origin = reached[0]
        elif case == "preset":
            origin = wave.scale[0]
        else:
            origin = enable_time(wave, vdd)
        edges = edges[edges > origin]
        if len(edges) < STARTUP_MIN_PERIODS + 1:
            raise MeasureError(f"startup {case}: {len(edges)} edges, {STARTUP_MIN_PERIODS + 1} needed")
        figures.append(("periods", startup_periods(edges, origin)))
    return figures


def stability(folder, vdd):
    margins, bandwidths = [], []
    for channel in range(4):
        for level in ("0.10", "0.45"):
            wave = read_wrdata(folder / f"stability_{channel}_{level}.dat")
            loop = wave["loop"]
            margins.append(("pm_deg", phase_margin(wave.scale, loop)))
            magnitude = np.abs(loop)
            unity = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
            bandwidths.append(("gbw_mhz", wave.scale[unity[0] + 1] / 1e6))
    return margins + bandwidths


BENCHES = {"transfer": transfer, "inl": inl, "supply": supply, "startup": startup,
           "stability": stability}


def dispatch(module, benches, argv):
    """Run one bench's measurement on $SIGNOFF_DIR and print its figures."""
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: python3 -m {module} {{{','.join(benches)}}}", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        for name, value in benches[argv[1]](folder, vdd):
            print(f"{name} = {value:.6g}")
    except (KeyError, MeasureError, WaveformError) as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv):
    return dispatch("ledra.post", BENCHES, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
