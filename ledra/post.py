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
TRANSFER_SKIP, TRANSFER_MEASURE = 3, 4
INL_SKIP, INL_MEASURE = 2, 3
SUPPLY_SKIP, SUPPLY_MEASURE = 3, 4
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
    code = (wave["v(sel0_s)"] > vdd / 2).astype(int) + 2 * (wave["v(sel1_s)"] > vdd / 2).astype(int)
    # the exchanged-level run of channel C shows as code 3 here
    code = np.where((code == 2) & (wave["v(vin_a_s)"] > 0.3), 3, code)
    start = enable_time(wave, vdd)
    windows = {value: (max(begin, start), end) for begin, end, value in segments(wave.scale, code)
               if end > start}
    if sorted(windows) != [0, 1, 2, 3]:
        raise MeasureError(f"cases measured: {sorted(windows)}, four needed")
    found = {case: mean_frequency(edges, *windows[case], TRANSFER_SKIP, TRANSFER_MEASURE,
                                  f"select case {case}") for case in windows}
    figures = [("f_fs_mhz", found[case] / 1e6) for case in range(4)]

    # the exchange is judged over every whole period that both windows hold
    count = min(len(edges[(edges > low) & (edges <= high)]) for low, high in (windows[2], windows[3]))
    count -= TRANSFER_SKIP + 1
    before, after = (mean_frequency(edges, *windows[case], TRANSFER_SKIP, count, f"select case {case}")
                     for case in (2, 3))
    figures.append(("idle_shift_pct", abs(after - before) / before * 100.0))
    return figures


def staircase(folder, vdd):
    """Frequency at each staircase level, channel by channel."""
    result = {}
    for channel in "abc":
        wave = read_wrdata(folder / f"inl_{channel}.dat")
        edges = fout_edges(wave, vdd)
        level = np.round(wave["v(stair)"], 3)
        start = enable_time(wave, vdd)
        freqs = {}
        for begin, end, value in segments(wave.scale, level):
            if value in INL_LEVELS and end > start:
                freqs[value] = mean_frequency(edges, max(begin, start), end, INL_SKIP, INL_MEASURE,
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
    for channel in range(3):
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
