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


def main(values_csv, picture):
    trimmed, untrimmed = read_spreads(values_csv)
    samples = sorted(trimmed)
    print("sample  trimmed %  untrimmed %")
    for sample in samples:
        print(f"{sample:6d}  {trimmed[sample]:9.4f}  {untrimmed[sample]:11.4f}")
    for name, spread in (("trimmed", trimmed), ("untrimmed", untrimmed)):
        values = np.array([spread[s] for s in samples])
        print(f"{name}: worst {values.max():.4f} %, mean plus three sigma "
              f"{values.mean() + 3 * values.std():.4f} %, {len(values)} samples")

    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    bins = np.linspace(0, max(max(untrimmed.values()), max(trimmed.values())) * 1.05, 30)
    axes.hist(list(untrimmed.values()), bins=bins, alpha=0.6, label="code 32")
    axes.hist(list(trimmed.values()), bins=bins, alpha=0.8, label="trimmed")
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
