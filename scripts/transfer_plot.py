#!/usr/bin/env python3
# ==============================================================================
# transfer_plot.py  Transfer table and plot of the four channels
# ==============================================================================
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from ledra.post import staircase


def main(folder, image):
    curves = staircase(Path(folder), 1.8)
    print("| Input (V) | A (MHz) | B (MHz) | C (MHz) | D (MHz) |")
    print("|---|---|---|---|---|")
    inputs = curves["a"][0]
    for index, level in enumerate(inputs):
        row = " | ".join(f"{curves[c][1][index] / 1e6:.4f}" for c in "abcd")
        print(f"| {level:.2f} | {row} |")

    figure, axis = plt.subplots(figsize=(4.5, 3.2), dpi=100)
    for channel, style in zip("abcd", ("o-", "s--", "^:", "d-.")):
        levels, freqs = curves[channel]
        axis.plot(levels, freqs / 1e6, style, markersize=4, label=f"channel {channel.upper()}")
    axis.set_xlabel("Input (V)")
    axis.set_ylabel("fout (MHz)")
    axis.set_title("Transfer at tt, extracted core")
    axis.grid(True, linewidth=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(image)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: transfer_plot.py RUN_FOLDER IMAGE")
    main(sys.argv[1], sys.argv[2])
