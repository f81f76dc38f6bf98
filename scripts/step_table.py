#!/usr/bin/env python3
# ==============================================================================
# step_table.py  Integration-step table at tt, committed against half
# ==============================================================================
import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ledra.match import STEP as MATCH_STEP  # noqa: E402
from ledra.trim import CHANNELS  # noqa: E402

DECKS = ("transfer", "supply", "inl")
MATCH_SAMPLES = 2
# the supply row runs at each temperature, which the copy must repeat
AT = {"supply_half": "temp=-40,27,105"}
MATCH_CELLS = ('["sky130_fd_sc_hd__buf_2", "ledra_ctrl", "ledra_bias", "ledra_opamp", '
               '"ledra_vi", "ledra_mirror", "ledra_dac", "ledra_osc"]')
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
SEED = re.compile(r"^# seed (\d+)\s*$", flags=re.M)

# Tenth of each limit that a figure is held to. Full scale sits in a window,
# so its tenth is taken of the half-width, the stricter reading.
TENTH = {
    "transfer.f_fs_mhz":       (0.003, "MHz", "full_scale_typ, 1.47 to 1.53 MHz"),
    "transfer.idle_shift_pct": (0.02, "%", "idle_input_shift, 0.2 %"),
    "supply.shift_pct":        (0.05, "%", "supply_shift, 0.5 %"),
    "inl.inl_pct":             (0.05, "%", "inl_stretch, 0.5 % (inl 1.5 %)"),
    "match.held_shift_pct":    (0.04, "%", "match_trimmed, 0.4 %"),
    "match.match_pct":         (0.04, "%", "match_trimmed, 0.4 %"),
    "match.untrimmed_pct":     (0.04, "%", "match_untrimmed, 0.4 %"),
}
LABELS = {
    "transfer.f_fs_mhz":       "Full scale, each channel (transfer)",
    "transfer.idle_shift_pct": "Idle-input shift (transfer)",
    "supply.shift_pct":        "Supply shift (supply)",
    "inl.inl_pct":             "INL, each channel (inl)",
    "match.held_shift_pct":    "f(0.3 V) of a channel at held codes (match)",
    "match.match_pct":         "Trimmed spread at held codes (match)",
    "match.untrimmed_pct":     "Untrimmed spread (match)",
}


# ------------------------------------------------------------------------------
# Decks and configuration
# ------------------------------------------------------------------------------

def committed_step(text, source):
    found = re.findall(r"^[ \t]*tran (\d+(?:\.\d+)?)n 1[ \t]*$", text, flags=re.M)
    if len(found) != 1:
        raise ValueError(f"{source}: expected one 'tran <step>n 1' line")
    return float(found[0])


def half(step_ns):
    return f"{step_ns / 2:g}n"


def fine_deck(source, target):
    """Copy of a deck at half its committed step; returns both steps."""
    text = source.read_text()
    step_ns = committed_step(text, source)
    target.write_text(re.sub(r"^([ \t]*)tran \d+(?:\.\d+)?n 1[ \t]*$", rf"\1tran {half(step_ns)} 1", text, flags=re.M))
    return f"{step_ns:g}n", half(step_ns)


def write_config(folder):
    lines = ['include = "signoff/ledra.toml"', 'name    = "ledra_step"', ""]
    for deck in DECKS:
        lines += ["[[bench]]", f'name = "{deck}_half"', f'deck = "{folder / (deck + ".sp")}"',
                  f'post = "python3 -m ledra.post {deck}"', ""]
    match_half = half(float(MATCH_STEP.rstrip("n")))
    for name, step in (("committed", MATCH_STEP), ("half", match_half)):
        lines += ["[[bench]]", f'name    = "match_held_{name}"',
                  f'command = "python3 -m ledra.match --step {step} --codes-file {folder / "codes.csv"}"',
                  f"cell    = {MATCH_CELLS}", ""]
    config = folder / "step.toml"
    config.write_text("\n".join(lines))
    return config


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(config, bench, folder, samples=0, reuse=False):
    """One signoff sim at tt; returns its runs and its CPU time. Its exit code
    is 1 also when a row is missed, so a run is judged by what it printed."""
    out = folder / bench
    cpu_file = folder / f"{bench}.cpu"
    if reuse and cpu_file.exists():
        return read_runs(out / "spec" / bench), float(cpu_file.read_text())
    command = ["signoff", "sim", str(config), bench, "--corner", "tt", "--out", str(out)]
    if samples:
        command += ["--samples", str(samples)]
    if bench in AT:
        command += ["--at", AT[bench]]
    cpu_file.unlink(missing_ok=True)
    with open(folder / f"{bench}.log", "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT)
        _, _, usage = os.wait4(process.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime
    runs = read_runs(out / "spec" / bench)
    cpu_file.write_text(f"{cpu:.1f}\n")
    return runs, cpu


def read_runs(bench_folder):
    """Figures and seed of each run, from the post script, the command or the
    deck, in that order."""
    folders = sorted(path for path in bench_folder.iterdir() if path.is_dir()) if bench_folder.is_dir() else []
    if not folders:
        raise FileNotFoundError(f"{bench_folder}: no runs")
    runs = []
    for run in folders:
        logs = [run / name for name in ("post.log", "command.log", "run.log")
                if (run / name).exists() and (run / name).stat().st_size]
        if not logs:
            raise FileNotFoundError(f"{run}: no log")
        text = logs[0].read_text()
        figures = {}
        for line in text.splitlines():
            match = FIGURE.match(line)
            if match:
                figures.setdefault(match.group(1), []).append(float(match.group(2)))
        if not figures:
            raise ValueError(f"{run}: no figures printed")
        seed = SEED.search(text)
        runs.append(dict(name=run.name, figures=figures, seed=seed.group(1) if seed else None))
    return runs


def write_codes(runs, path):
    lines = []
    for run in runs:
        if run["seed"] is None:
            raise ValueError(f"{run['name']}: no seed printed")
        try:
            codes = [int(run["figures"][f"code_{channel}"][0]) for channel in CHANNELS]
        except KeyError as missing:
            raise ValueError(f"{run['name']}: no {missing} printed") from missing
        lines.append(",".join([run["seed"]] + [str(code) for code in codes]))
    path.write_text("\n".join(lines) + "\n")
    return lines


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def values(runs, name):
    found = [value for run in runs for value in run["figures"].get(name, [])]
    if not found:
        raise ValueError(f"no {name} printed")
    return found


def movement(coarse, fine):
    """Largest change of a figure between the two steps, value by value."""
    if len(coarse) != len(fine):
        # a run that stopped early prints fewer values
        raise ValueError(f"figure counts differ: {len(coarse)} against {len(fine)}")
    return max(abs(b - a) for a, b in zip(coarse, fine))


def held_shift(coarse, fine):
    """Largest change of a channel's f(0.3 V) at held codes, % of full scale."""
    if [run["seed"] for run in coarse] != [run["seed"] for run in fine]:
        raise ValueError("the held runs are not the same samples")
    shifts = []
    for run_coarse, run_fine in zip(coarse, fine):
        full_scale = run_coarse["figures"]["full_scale_mhz"][0]
        for channel in CHANNELS:
            name = f"trimmed_{channel}_mhz"
            shifts.append(abs(run_fine["figures"][name][0] - run_coarse["figures"][name][0]) / full_scale * 100)
    return shifts


def compare(results, steps):
    rows = []
    for key, (tenth, unit, limit) in TENTH.items():
        bench, name = key.split(".")
        if bench == "match":
            coarse, fine = results["match_held_committed"], results["match_held_half"]
            if name == "held_shift_pct":
                shifts = held_shift(coarse[0], fine[0])
                pair, moved = None, max(shifts)
            else:
                first, second = values(coarse[0], name), values(fine[0], name)
                pair, moved = (max(first), max(second)), movement(first, second)
        else:
            coarse, fine = results[bench], results[f"{bench}_half"]
            first, second = values(coarse[0], name), values(fine[0], name)
            pick = min if name == "f_fs_mhz" else max
            pair, moved = (pick(first), pick(second)), movement(first, second)
        committed, fine_step = steps[bench]
        rows.append(dict(key=key, pair=pair, moved=moved, tenth=tenth, unit=unit, limit=limit,
                         steps=f"{committed} / {fine_step}", keep=fine_step if moved > tenth else committed,
                         cpu=(coarse[1], fine[1])))
    return rows


def write_table(rows, path):
    header = ("Figure", "Steps", "Committed", "Half", "Largest change", "Tenth of limit", "Limit", "Step kept",
              "CPU committed (s)", "CPU half (s)")
    body = []
    for row in rows:
        first, second = ("", "") if row["pair"] is None else (f"{row['pair'][0]:.5g}", f"{row['pair'][1]:.5g}")
        body.append((LABELS[row["key"]], row["steps"], first, second, f"{row['moved']:.3g} {row['unit']}",
                     f"{row['tenth']:g} {row['unit']}", row["limit"], row["keep"],
                     f"{row['cpu'][0]:.0f}", f"{row['cpu'][1]:.0f}"))
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *body)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(c).ljust(w) for c, w in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(c).ljust(w) for c, w in zip(cells, widths)).rstrip() for cells in body]
    lines.append(rule)
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Integration-step table at tt")
    parser.add_argument("--out", type=Path, default=Path("build/step"))
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--reuse", action="store_true", help="keep runs that finished before")
    options = parser.parse_args(argv)
    options.out.mkdir(parents=True, exist_ok=True)
    steps = {deck: fine_deck(Path("bench") / f"{deck}.sp", options.out / f"{deck}.sp") for deck in DECKS}
    steps["match"] = (MATCH_STEP, half(float(MATCH_STEP.rstrip("n"))))
    config = write_config(options.out)

    started = time.time()
    first = [("match", MATCH_SAMPLES)] + [(deck, 0) for deck in DECKS] + [(f"{deck}_half", 0) for deck in DECKS]
    results = {}
    with ThreadPoolExecutor(options.jobs) as pool:
        futures = {name: pool.submit(simulate, config, name, options.out, samples, options.reuse)
                   for name, samples in first}
        write_codes(futures["match"].result()[0], options.out / "codes.csv")
        held = {name: pool.submit(simulate, config, name, options.out, MATCH_SAMPLES, options.reuse)
                for name in ("match_held_committed", "match_held_half")}
        futures.update(held)
        for name, future in futures.items():
            results[name] = future.result()

    # the held runs must be the searched run's samples
    searched = values(results["match"][0], "untrimmed_pct")
    if movement(searched, values(results["match_held_committed"][0], "untrimmed_pct")) > 1e-3:
        raise ValueError("the held run at the committed step does not repeat the searched run's samples")

    rows = compare(results, steps)
    table = options.out / "table.rst"
    write_table(rows, table)
    print(table.read_text())
    for name, (runs, cpu) in results.items():
        print(f"{name}: {len(runs)} runs, CPU {cpu:.0f} s")
    print(f"held codes (seed,a,b,c,d): {' '.join((options.out / 'codes.csv').read_text().split())}")
    print(f"wall {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, KeyError) as error:
        print(f"step_table: {error}", file=sys.stderr)
        sys.exit(1)
