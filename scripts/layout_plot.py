#!/usr/bin/env python3
# ==============================================================================
# layout_plot.py  Picture of the drawn oscillator core
# ==============================================================================

import argparse
import pathlib
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# ------------------------------------------------------------------------------
# Layers drawn, bottom first
# ------------------------------------------------------------------------------
LAYERS = [
    ((64, 20), "nwell", "#d8c8a0", 0.35),
    ((65, 20), "diff",  "#2e8b57", 0.7),
    ((65, 44), "tap",   "#2e8b57", 0.7),
    ((66, 20), "poly",  "#d62728", 0.7),
    ((67, 20), "li1",   "#9467bd", 0.35),
    ((68, 20), "met1",  "#1f77b4", 0.45),
    ((69, 20), "met2",  "#ff7f0e", 0.45),
    ((70, 20), "met3",  "#8c564b", 0.3),
    ((70, 13), "m3 res", "#000000", 0.6),
    ((89, 44), "capm",  "#e377c2", 0.35),
    ((71, 20), "met4",  "#7f7f7f", 0.3),
]


def polygons(path):
    library = gdstk.read_gds(str(path))
    top = next((cell for cell in library.top_level() if cell.name == "ledra_osc"), None)
    if top is None:
        raise SystemExit(f"{path} has no top cell ledra_osc")
    found = {}
    for polygon in top.get_polygons():
        found.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    return found, top.get_labels(depth=0)


def draw(axes, found, labels, window, title):
    for layer, name, colour, alpha in LAYERS:
        if layer in found:
            axes.add_collection(PolyCollection(found[layer], facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    for label in labels:
        x, y = label.origin
        if window[0] <= x <= window[1] and window[2] <= y <= window[3]:
            size = 11 if label.layer == 71 else 6
            axes.annotate(label.text, (x, y), fontsize=size, ha="center", va="center",
                          bbox=dict(boxstyle="round,pad=0.1", fc="white", ec="none", alpha=0.7))
    axes.set_xlim(window[0], window[1])
    axes.set_ylim(window[2], window[3])
    axes.set_aspect("equal")
    axes.set_title(title, fontsize=9)
    axes.set_xlabel("x (um)", fontsize=8)
    axes.tick_params(labelsize=7)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the oscillator core's layout")
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    path = pathlib.Path(args.gds)
    if not path.exists():
        raise SystemExit(f"{path} is missing: run make layout")
    found, labels = polygons(path)
    every = [point for shapes in found.values() for shape in shapes for point in shape]
    xs, ys = [p[0] for p in every], [p[1] for p in every]
    whole = (min(xs) - 1, max(xs) + 1, min(ys) - 1, max(ys) + 1)

    # device band, between the rails
    band = (-46, 46, -1, 27)

    figure, (left, right) = plt.subplots(1, 2, figsize=(11, 5.2), gridspec_kw={"width_ratios": [1, 1.6]})
    draw(left, found, labels, whole, "ledra_osc, C1 on the top-left/bottom-right diagonal")
    draw(right, found, labels, band, "comparators mirrored about x = 0, latch between")
    left.set_ylabel("y (um)", fontsize=8)
    right.legend(loc="upper center", bbox_to_anchor=(0.5, -0.18), fontsize=7, ncol=6, frameon=False)
    figure.tight_layout()
    pathlib.Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png, dpi=110)
    print(f"wrote {args.png}")


if __name__ == "__main__":
    sys.exit(main())
