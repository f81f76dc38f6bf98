#!/usr/bin/env python3
# ==============================================================================
# match_long_report.py  Spread table and histogram of the long match run
# ==============================================================================
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

# -40 and 105 C, each at 1.62 and 1.98 V
HELD_CONDITIONS = 4


def read_spreads(values_csv):
    spreads = {"match_trimmed": {}, "match_untrimmed": {}}
    with open(values_csv) as handle:
        for row in csv.DictReader(handle):
            if row["row"] in spreads:
                sample = int(row["where"].split("sample")[-1])
                spreads[row["row"]][sample] = float(row["value"])
    trimmed, untrimmed = spreads["match_trimmed"], spreads["match_untrimmed"]
    if not trimmed or sorted(trimmed) != sorted(untrimmed):
        raise ValueError(f"{values_csv}: trimmed and untrimmed samples differ or are missing")
    return trimmed, untrimmed


def read_per_sample(values_csv, row_name, count):
    """Values of one row for each sample, count of them a sample."""
    found = {}
    with open(values_csv) as handle:
        for row in csv.DictReader(handle):
            if row["row"] == row_name:
                sample = int(row["where"].split("sample")[-1])
                found.setdefault(sample, []).append(float(row["value"]))
    if not found:
        raise ValueError(f"{values_csv}: no {row_name} rows")
    short = [sample for sample, values in found.items() if len(values) != count]
    if short:
        raise ValueError(f"{values_csv}: {row_name} has not {count} values in samples {sorted(short)}")
    return found


def main(values_csv, picture):
    trimmed, untrimmed = read_spreads(values_csv)
    held = read_per_sample(values_csv, "match_held", HELD_CONDITIONS)
    full_scale = read_per_sample(values_csv, "fs_mismatch", 1)
    samples = sorted(trimmed)
    if sorted(held) != samples or sorted(full_scale) != samples:
        raise ValueError(f"{values_csv}: the held and full-scale samples differ from the trimmed ones")
    print("sample  trimmed %  untrimmed %  held worst %  full scale MHz")
    for sample in samples:
        print(f"{sample:6d}  {trimmed[sample]:9.4f}  {untrimmed[sample]:11.4f}  {max(held[sample]):12.4f}"
              f"  {full_scale[sample][0]:14.5f}")
    worst_held = {sample: max(values) for sample, values in held.items()}
    for name, spread in (("trimmed", trimmed), ("untrimmed", untrimmed), ("held", worst_held)):
        values = np.array([spread[s] for s in samples])
        print(f"{name}: worst {values.max():.4f} %, mean plus three sigma "
              f"{values.mean() + 3 * values.std():.4f} %, {len(values)} samples")
    scale = np.array([full_scale[s][0] for s in samples])
    outside = int(np.sum((scale < 1.47) | (scale > 1.53)))
    print(f"full scale: {scale.min():.5f} to {scale.max():.5f} MHz, sigma {scale.std() / scale.mean() * 100:.3f} %, "
          f"{outside} of {len(scale)} outside 1.47 to 1.53 MHz")

    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    bins = np.linspace(0, max(max(untrimmed.values()), max(trimmed.values()), max(worst_held.values())) * 1.05, 30)
    axes.hist(list(untrimmed.values()), bins=bins, alpha=0.6, label="code 32")
    axes.hist(list(trimmed.values()), bins=bins, alpha=0.8, label="trimmed")
    axes.hist(list(worst_held.values()), bins=bins, histtype="step", color="k", label="held, worst condition")
    axes.axvline(0.4, color="k", linestyle="--", linewidth=1, label="limit 0.4 %")
    axes.set_xlabel("spread at 0.3 V (% of full scale)")
    axes.set_ylabel("samples")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(picture)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: match_long_report.py VALUES_CSV PICTURE")
    main(Path(sys.argv[1]), Path(sys.argv[2]))
