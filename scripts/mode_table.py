#!/usr/bin/env python3
# ==============================================================================
# mode_table.py  Mode-change results as a datasheet section
# ==============================================================================
import argparse
import csv
import datetime
import math
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import crossings_table  # noqa: E402

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
CONFIG = Path("bench/modes.toml")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


class TableError(ValueError):
    """A configuration or a run record that the table cannot use."""


def load(config):
    """Corners of the included limits, cells and rows of the configuration."""
    config = Path(config)
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    if "include" not in data:
        raise TableError(f"{config}: no include")
    with open(data["include"], "rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle).get("corner", [])}
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise TableError(f"{data['include']}: no corner {', '.join(missing)}")

    benches = [bench["name"] for bench in data.get("bench", [])]
    rows = {}
    for row in data.get("spec", []):
        bench = row["figure"].split(".")[0]
        if "max" not in row or "min" in row:
            raise TableError(f"row {row['name']}: a settling row takes a maximum alone")
        if bench not in benches or bench in rows:
            raise TableError(f"row {row['name']}: bench {bench} is unknown or has a second row")
        rows[bench] = row
    unjudged = [bench for bench in benches if bench not in rows]
    if unjudged:
        raise TableError(f"benches without a row: {', '.join(unjudged)}")
    return corners, data.get("cell", []), rows


def runs(rows):
    """(bench, corner) of every run, in the configuration's order."""
    return [(bench, corner) for bench in rows for corner in CORNERS]


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------
def read_value(folder, row, corner):
    """The row's one value at the corner in a run's spec/values.csv, and the run's date."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    found = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not a values table")
        for record in reader:
            if record["row"] != row["name"] or record["where"] != corner:
                continue
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: row {record['row']} holds {record['value']!r}") from None
            if not math.isfinite(value):
                raise TableError(f"{path}: row {record['row']} is not finite")
            found.append(value)
    if len(found) != 1:
        raise TableError(f"{path}: {len(found)} values of {row['name']} at {corner}, one expected")
    date = datetime.date.fromtimestamp(path.stat().st_mtime).isoformat()
    return found[0], date


def results(build, rows):
    """One record a run. A run that left no figure is a miss."""
    table = []
    for bench, corner in runs(rows):
        row = rows[bench]
        record = {"bench": bench, "corner": corner, "row": row, "value": None, "met": False,
                  "date": "", "error": None}
        try:
            record["value"], record["date"] = read_value(Path(build) / bench / corner, row, corner)
            record["met"] = record["value"] <= row["max"]
        except TableError as problem:
            record["error"] = str(problem)
        table.append(record)
    return table


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------
def simple_table(header, lines):
    return crossings_table.simple_table(header, lines) + "\n"


def paragraph(text):
    return crossings_table.paragraph(" ".join(text.split()))


def heading(text, rule="="):
    return f"{text}\n{rule * len(text)}\n"


def figure(record):
    return "no figure" if record["value"] is None else f"{record['value']:.2f}"


def netlists(cells):
    drawn = sorted(cell["name"] for cell in cells if "layout" in cell)
    if not drawn:
        return "every block from its schematic"
    return ("the schematic blocks with the extracted " + " and ".join(drawn)
            + " and the synthesised control logic as kit cells")


def write_document(table, corners, cells, rows, path):
    limit = {row["max"] for row in rows.values()}
    if len(limit) != 1:
        raise TableError("the rows must share one limit")
    limit = limit.pop()
    missed = [record for record in table if not record["met"]]
    dates = sorted({record["date"] for record in table if record["date"]})

    title = "Ledra mode changes"
    text = ["=" * len(title) + "\n" + heading(title)]
    text.append(paragraph(f"""
        Every code of sel selects a channel, so a change of sel from B (01) to C (10)
        whose bits are skewed passes A (00) or D (11) for as long as the skew lasts.
        During that time the tail current is steered to the passed pair and the trim
        mux to its code, and the V-I loop starts to slew toward the passed input. en
        alone powers the channel down. Each mode change below runs on the whole
        channel, on {netlists(cells)}, at a 2 ns maximum step with Gear integration.
        The figure counts the periods from the first pin edge until every period is
        within 1 % of the final one, in periods of the final one. It is judged
        against {limit:g} periods, a design target that applies the start-up limit
        to a mode change. The runs are made outside CI by make mode-changes."""))

    text.append(heading("1. Cases"))
    text.append(paragraph("""The channel settles on its first setting for four periods, or
        longer where the first look at the period needs it, before the change. The
        pins are driven through 1 kOhm with 1 ns edges, and the cases are listed in
        the table below."""))
    text.append(simple_table(["Bench", "Change"], [[bench, row["about"]] for bench, row in rows.items()]))

    text.append(heading("2. Corners"))
    text.append(paragraph("Every case runs at the corners in the table below."))
    text.append(simple_table(["Corner", "Process", "Supply (V)", "Temperature (C)", "R and C"], [
        [name, corners[name]["process"], f"{corners[name]['vdd']:g}", f"{corners[name]['temp']:g}",
         corners[name].get("res", "typical")] for name in CORNERS]))

    text.append(heading("3. Results"))
    dated = f"The runs are dated {', '.join(dates)}." if dates else "No run left a record."
    text.append(paragraph(f"The settling figures, in periods, are given in the table below. {dated}"))
    lines = []
    for bench in rows:
        records = [record for record in table if record["bench"] == bench]
        result = "met" if all(record["met"] for record in records) else "missed"
        lines.append([bench] + [figure(record) for record in records] + [f"{limit:g}", result])
    text.append(simple_table(["Bench"] + CORNERS + ["Limit", "Result"], lines))
    if all(record["value"] is not None and record["value"] < 1 for record in table):
        text.append(paragraph("""Every figure is below one period, so in every case the channel
            is settled from a rising edge of fout less than one period after the change."""))

    text.append(heading("4. Misses"))
    if missed:
        text.append(paragraph("""The cases that missed the limit, or gave no figure, are
            listed in the table below."""))
        text.append(simple_table(["Bench", "Corner", "Figure", "Limit"],
                                 [[record["bench"], record["corner"], figure(record), f"{limit:g}"]
                                  for record in missed]))
    else:
        text.append("No case missed the limit.\n")
    Path(path).write_text("\n".join(text))


def main(argv):
    parser = argparse.ArgumentParser(description="mode-change table")
    parser.add_argument("build", nargs="?", default="build/mode-changes")
    parser.add_argument("document", nargs="?", default="doc/mode_changes.rst")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--list", action="store_true", help="print the runs, one a line")
    args = parser.parse_args(argv)

    try:
        corners, cells, rows = load(args.config)
        if args.list:
            for bench, corner in runs(rows):
                print(bench, corner)
            return 0
        table = results(args.build, rows)
        write_document(table, corners, cells, rows, args.document)
    except (OSError, tomllib.TOMLDecodeError, KeyError, TableError) as error:
        print(f"mode_table: {error}", file=sys.stderr)
        return 1

    missing = [record for record in table if record["value"] is None]
    for record in missing:
        print(f"{record['bench']} at {record['corner']}: {record['error']}", file=sys.stderr)
    for record in table:
        if record["value"] is not None and not record["met"]:
            print(f"{record['bench']} at {record['corner']}: {figure(record)} periods, missed")
    missed = sum(not record["met"] for record in table)
    print(f"{len(table)} figures, {missed} missed, {len(missing)} without a figure")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
