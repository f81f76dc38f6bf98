#!/usr/bin/env python3
# ==============================================================================
# crossings_table.py  Crossing and mode-change results as a datasheet section
# ==============================================================================
import argparse
import csv
import datetime
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ledra.measure import MeasureError, worst  # noqa: E402

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
CONFIG = Path("bench/crossings.toml")
CROSSING_CORNERS = ["ss_cold", "ff_hot_1v62", "fs_hot", "fs_cold", "sf_hot", "sf_cold",
                    "ss_hot_rc_low", "ff_cold_rc_high"]
MODE_CORNERS = ["tt", "ss_cold", "ff_hot"]
BLOCK_BENCHES = ["bias", "stability", "core", "osc", "vi_mirror", "dac", "opamp_block"]
MODE_BENCHES = ["range", "trim", "enable"]


def runs():
    """(bench, corner) of every run, the longest benches first."""
    return ([(bench, corner) for bench in MODE_BENCHES for corner in MODE_CORNERS]
            + [(bench, corner) for bench in BLOCK_BENCHES for corner in CROSSING_CORNERS])


# ------------------------------------------------------------------------------
# Rows and limits
# ------------------------------------------------------------------------------
def load_rows(config):
    """Rows of a configuration and of the files it includes, by bench."""
    config = Path(config)
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    rows = []
    include = data.get("include")
    if include:
        rows += [dict(row, locked=True) for row in _specs(Path(include))]
    rows += [dict(row, locked=False) for row in data.get("spec", [])]

    by_bench = {}
    for row in rows:
        if "min" not in row and "max" not in row:
            raise ValueError(f"row {row['name']} has no limit")
        bench = row["figure"].split(".")[0]
        by_bench.setdefault(bench, []).append(row)
    return by_bench


def _specs(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle).get("spec", [])


def source(row):
    """Where a row's limit comes from."""
    if row["locked"] or not row.get("reason", "").startswith("design target"):
        return "specification"
    return "design target"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def margin(row, value):
    """Distance inside the limit, negative outside."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides)


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------
def read_values(folder):
    """Values of each row in a run's spec/values.csv, and the run's date."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "value"} <= set(reader.fieldnames):
            raise MeasureError(f"{path}: not a values table")
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise MeasureError(f"{path}: row {record['row']} holds {record['value']!r}") from None
            if not np.isfinite(value):
                raise MeasureError(f"{path}: row {record['row']} is not finite")
            values.setdefault(record["row"], []).append(value)
    date = datetime.date.fromtimestamp(path.stat().st_mtime).isoformat()
    return values, date


def judge(row, values):
    """(worst value, met) over the values of one row."""
    if not values:
        raise MeasureError(f"row {row['name']}: no value")
    index, _ = worst([margin(row, value) for value in values], "min")
    value = values[index]
    return value, margin(row, value) >= 0


def results(build, rows):
    """One record a row and run. A run that left no figure is a miss."""
    table = []
    for bench, corner in runs():
        folder = Path(build) / bench / corner
        try:
            values, date = read_values(folder)
            error = None
        except MeasureError as problem:
            values, date, error = {}, "", str(problem)
        for row in rows.get(bench, []):
            record = {"bench": bench, "corner": corner, "row": row, "date": date}
            if row["name"] in values:
                record["value"], record["met"] = judge(row, values[row["name"]])
            else:
                record["value"], record["met"] = None, False
                record["error"] = error or f"row {row['name']}: no value in {folder}"
            table.append(record)
    return table


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------
def simple_table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for line in lines:
        text.append("  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip())
    text.append(rule)
    return "\n".join(text)


def result_lines(records):
    lines = []
    for record in records:
        row = record["row"]
        figure = "no figure" if record["value"] is None else f"{record['value']:.4g}"
        result = "met" if record["met"] else "missed"
        lines.append([row["about"], record["corner"], figure, limit_text(row), source(row), result,
                      f"make crossings, {record['bench']}, {record['date'] or 'no run'}"])
    return lines


HEADER = ["Case", "Corner", "Figure", "Limit", "Limit from", "Result", "Run"]

PREAMBLE = """\
==========================================
Ledra crossing runs and mode changes
==========================================

Every figure below comes from runs outside CI, made by `make crossings`, on
the schematic blocks (spice/*.spice, with the synthesised control logic as
kit cells) and the extracted ledra_osc. Each block runs its shortest
testbench once at every crossing, and the whole channel runs each mode
change at tt, ss_cold and ff_hot. A limit is the specification's where it has one, and otherwise a
design target of the project, named as such.
"""


def paragraph(text):
    return textwrap.fill(text, 78) + "\n"


def write_document(table, path):
    crossing = [record for record in table if record["bench"] in BLOCK_BENCHES]
    modes = [record for record in table if record["bench"] in MODE_BENCHES]
    missed = [record for record in table if not record["met"]]

    text = [PREAMBLE]
    text.append("1. Crossings\n==============\n")
    text.append("The crossings are all at 1.62 V and are listed in the table below.\n")
    text.append(simple_table(["Corner", "Process", "Temperature (C)", "R and C"], [
        ["ss_cold", "ss", "-40", "high"],
        ["ff_hot_1v62", "ff", "105", "typical"],
        ["fs_hot", "fs", "105", "typical"],
        ["fs_cold", "fs", "-40", "typical"],
        ["sf_hot", "sf", "105", "typical"],
        ["sf_cold", "sf", "-40", "typical"],
        ["ss_hot_rc_low", "ss", "105", "low"],
        ["ff_cold_rc_high", "ff", "-40", "high"]]) + "\n")
    text.append(paragraph("In this kit fs is slow NMOS with fast PMOS. The worst figure of "
                          "each block testbench at each crossing is given in the table below."))
    text.append(simple_table(HEADER, result_lines(crossing)) + "\n")

    text.append("2. Mode changes\n=================\n")
    text.append(paragraph("The mode changes run on the whole channel through the common pin "
                          "drives. Their figures are given in the table below."))
    text.append(simple_table(HEADER, result_lines(modes)) + "\n")

    text.append("3. Misses\n===========\n")
    if missed:
        text.append(paragraph("The cases that missed their limit, or gave no figure, are "
                              "repeated in the table below. Their causes are recorded in Ledra "
                              "design failures, section 7."))
        text.append(simple_table(HEADER, result_lines(missed)) + "\n")
    else:
        text.append("No case missed its limit.\n")
    Path(path).write_text("\n".join(text))


def main(argv):
    parser = argparse.ArgumentParser(description="crossing and mode-change table")
    parser.add_argument("build", nargs="?", default="build/crossings")
    parser.add_argument("document", nargs="?", default="doc/crossings.rst")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--list", action="store_true", help="print the runs, one a line")
    args = parser.parse_args(argv)

    if args.list:
        for bench, corner in runs():
            print(bench, corner)
        return 0

    table = results(args.build, load_rows(args.config))
    write_document(table, args.document)
    missing = [record for record in table if record["value"] is None]
    for record in missing:
        print(f"{record['bench']} at {record['corner']}: {record['error']}", file=sys.stderr)
    missed = sum(not record["met"] for record in table)
    print(f"{len(table)} figures, {missed} missed, {len(missing)} without a figure")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
