#!/usr/bin/env python3
# ==============================================================================
# datasheet_plots.py  Typical curves of the datasheet from named runs
# ==============================================================================
import argparse
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from ledra.measure import MeasureError
from ledra.post import enable_time, fout_edges, staircase
from ledra.waveform import WaveformError, read_wrdata

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
VDD = {"tt": 1.8, "ss_cold": 1.62, "ss_hot": 1.62, "ff_hot": 1.98}


def finish(figure, axis, xlabel, ylabel, title, picture):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(picture)


def run_folder(root, bench, corner):
    folder = Path(root) / corner / "spec" / bench / corner
    if not folder.is_dir():
        raise ValueError(f"{folder}: no such run folder")
    return folder


# ------------------------------------------------------------------------------
# INL over corners
# ------------------------------------------------------------------------------

def inl(root, picture):
    figure, axis = plt.subplots(figsize=(4.8, 3.3), dpi=100)
    print("corner   channel  INL (% FS)")
    for corner, marker, color in zip(CORNERS, "os^d", ("C0", "C1", "C2", "C3")):
        curves = staircase(run_folder(root, "inl", corner), VDD[corner])
        for channel in "abcd":
            inputs, freqs = curves[channel]
            line = freqs[0] + (freqs[-1] - freqs[0]) * (inputs - inputs[0]) / (inputs[-1] - inputs[0])
            error = (freqs - line) / freqs[-1] * 100
            print(f"{corner:8s} {channel:7s}  {np.max(np.abs(error)):.3f}")
            if channel == "a":
                axis.plot(inputs, error, marker + "-", color=color, markersize=3, linewidth=1, label=f"{corner}, A")
            elif channel == "d":
                axis.plot(inputs, error, marker + ":", color=color, markersize=3, linewidth=1, mfc="none",
                          label=f"{corner}, D")
    finish(figure, axis, "Input (V)", "Deviation from endpoint line (% FS)",
           "INL, channels A and D, code 32, extracted core", picture)


# ------------------------------------------------------------------------------
# Start-up from enable
# ------------------------------------------------------------------------------

def startup(root, picture):
    folder = run_folder(root, "startup", "tt")
    figure, axis = plt.subplots(figsize=(4.8, 3.3), dpi=100)
    for case, label in (("low", "A, 0.10 V, from en"), ("full", "A, 0.45 V, from en"),
                        ("preset", "D, 0.45 V, capacitors at 1 V")):
        wave = read_wrdata(folder / f"startup_{case}.dat")
        edges = fout_edges(wave, VDD["tt"])
        start = wave.scale[0] if case == "preset" else enable_time(wave, VDD["tt"])
        edges = edges[edges > start]
        if len(edges) < 3:
            raise MeasureError(f"startup {case}: {len(edges)} periods after enable")
        periods = np.diff(edges)
        final = periods[-1]
        axis.plot(np.arange(1, len(periods) + 1), (periods - final) / final * 100, "o-", markersize=3,
                  label=label)
        print(f"{label}: first period {periods[0] * 1e9:.1f} ns, final {final * 1e9:.1f} ns")
    axis.axhspan(-1, 1, color="0.9", label="within 1 %")
    finish(figure, axis, "Period after the start", "Period against the final one (%)",
           "Start-up from enable at tt, extracted core", picture)


# ------------------------------------------------------------------------------
# Supply shift over temperature
# ------------------------------------------------------------------------------

def supply_values(values_csv):
    shifts = {}
    with open(values_csv) as handle:
        for row in csv.DictReader(handle):
            if row.get("row") != "supply_shift":
                continue
            temperature = [word for word in row["where"].replace(",", " ").split() if word.startswith("temp=")]
            if len(temperature) != 1:
                raise ValueError(f"{values_csv}: no temperature in {row['where']!r}")
            shifts[float(temperature[0].split("=")[1])] = float(row["value"])
    if not shifts:
        raise ValueError(f"{values_csv}: no supply_shift rows")
    return shifts


def supply(root, picture):
    figure, axis = plt.subplots(figsize=(4.8, 3.3), dpi=100)
    for corner, style in zip(CORNERS, ("o-", "s--", "^:", "d-.")):
        shifts = supply_values(Path(root) / corner / "spec" / "values.csv")
        temperatures = sorted(shifts)
        axis.plot(temperatures, [shifts[t] for t in temperatures], style, markersize=4, label=corner)
        print(f"{corner}: " + ", ".join(f"{t:g} C {shifts[t]:.3f} %" for t in temperatures))
    axis.axhline(0.5, color="k", linestyle="--", linewidth=1, label="limit 0.5 %")
    axis.set_ylim(bottom=0)
    finish(figure, axis, "Temperature (C)", "f(0.3 V) change, 1.62 to 1.98 V (% FS)",
           "Supply shift, channel A, extracted core", picture)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Typical curves of the datasheet.")
    parser.add_argument("curve", choices=("inl", "startup", "supply"))
    parser.add_argument("runs", help="folder of runs, one subfolder a corner")
    parser.add_argument("picture")
    args = parser.parse_args(argv)
    try:
        {"inl": inl, "startup": startup, "supply": supply}[args.curve](args.runs, args.picture)
    except (ValueError, MeasureError, WaveformError, OSError, KeyError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
