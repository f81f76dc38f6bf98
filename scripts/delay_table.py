#!/usr/bin/env python3
# ==============================================================================
# delay_table.py  Comparator and latch delay tables from the kit
# ==============================================================================

import argparse
import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

# ------------------------------------------------------------------------------
# Kit and corners
# ------------------------------------------------------------------------------
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A" / "libs.tech" / "combined"
CELLS    = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

CORNERS = {
    "tt":      ("tt", 1.80,  27, "typical", "nom"),
    "ss_cold": ("ss", 1.62, -40, "high",    "high"),
    "ss_hot":  ("ss", 1.62, 105, "high",    "high"),
    "ff_hot":  ("ff", 1.98, 105, "low",     "low"),
}

# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------
TAIL_UA   = [4, 8, 12, 16, 20]
PAIR_FF   = [5, 10, 20]
SLOPES    = [0.3, 1.5]
INV_WN    = [0.42, 0.5, 1.0, 2.0]
INV_FF    = [5, 20, 50, 100]
INV_EDGES = [0.1, 1.0, 5.0]
PAIR_W    = 8.0
PAIR_L    = 0.5
VREF      = 0.5


def header(corner):
    """Model includes as signoff writes them, without the 12 s .lib call."""
    process, vdd, temp, res, cap = CORNERS[corner]
    rescap = "res_typical__cap_typical" if res == "typical" else f"res_{res}__cap_{cap}"
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {COMBINED}/continuous/parameters_fet_{process}.spice",
        f".include {COMBINED}/continuous/parameters_res_{'nom' if res == 'typical' else res}.spice",
        f".include {COMBINED}/continuous/parameters_cap_{cap}.spice",
    ]
    for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {COMBINED}/continuous/models_{name}.spice")
    lines += [
        f".include {COMBINED}/corners/{process}.spice",
        f".include {COMBINED}/corners/{process}/specialized_cells.spice",
        f".include {COMBINED}/rescap/{rescap}.spice",
        f".include {COMBINED}/rescap/{rescap}__lin.spice",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines), vdd


def mos(name, d, g, s, b, model, w, l):
    return (f"{name} {d} {g} {s} {b} sky130_fd_pr__{model} w={w:g} l={l:g} "
            f"ad={0.29 * w:.4g} as={0.29 * w:.4g} pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g}")


def run_deck(text, workdir, name):
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir,
                            capture_output=True, text=True, timeout=300)
    values = {}
    for line in result.stdout.splitlines():
        if line.startswith("table ") and "=" in line:
            key, _, value = line[len("table "):].partition("=")
            try:
                values[key.strip()] = float(value)
            except ValueError:
                values[key.strip()] = float("nan")
    if result.returncode != 0 or not values:
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise RuntimeError(f"ngspice failed on {deck}")
    return values


# ------------------------------------------------------------------------------
# Differential stage
# ------------------------------------------------------------------------------
# Each instance is the comparator front end: lvt pair, nfet_01v8 mirror load
# and an nfet_01v8 common-source stage whose PMOS load mirrors half the tail
# current. The delay runs from the ramp crossing vref to the gain node at vdd/2.
def pair_deck(corner, slope):
    text, vdd = header(corner)
    t_pre = 0.06 / slope * 1e-6
    t_stop = t_pre + 0.06 / slope * 1e-6
    out = ["* pair delay table", text,
           f"vdd vdd 0 {vdd}",
           f"vref vref 0 {VREF}",
           f"vin vin 0 pwl(0 {VREF - 0.06} {t_stop:.4e} {VREF + 0.06})",
           ".subckt stage inp inn gain vdd vss itail=8u cl=10f",
           "itail vdd tail {itail}",
           "igain vbias vss {itail/2}",
           mos("xbias", "vbias", "vbias", "vdd", "vdd", "pfet_01v8_lvt", 4.0, 1.0),
           mos("xgload", "gain", "vbias", "vdd", "vdd", "pfet_01v8_lvt", 4.0, 1.0),
           mos("xinp", "diode", "inp", "tail", "vdd", "pfet_01v8_lvt", PAIR_W, PAIR_L),
           mos("xinn", "stage", "inn", "tail", "vdd", "pfet_01v8_lvt", PAIR_W, PAIR_L),
           mos("xload1", "diode", "diode", "vss", "vss", "nfet_01v8", 1.0, 0.5),
           mos("xload2", "stage", "diode", "vss", "vss", "nfet_01v8", 1.0, 0.5),
           mos("xgain", "gain", "stage", "vss", "vss", "nfet_01v8", 1.0, 0.5),
           "cl gain vss {cl}",
           ".ends stage"]
    cases = []
    for i, tail in enumerate(TAIL_UA):
        for j, load in enumerate(PAIR_FF):
            tag = f"p{i}_{j}"
            out.append(f"x{tag} vin vref gain_{tag} vdd 0 stage itail={tail}u cl={load}f")
            cases.append((tag, tail, load))
    out += [".control", "set num_threads=1",
            f"tran 0.2n {t_stop:.4e}",
            f"let vh = {vdd / 2}"]
    for tag, _, _ in cases:
        out += [f"meas tran t_{tag} when v(gain_{tag})=$&vh fall=1",
                f"let d_{tag} = (t_{tag} - {t_pre:.4e})*1e9",
                f"echo table {tag} = $&d_{tag}"]
    out += [".endc", ".end", ""]
    return "\n".join(out), cases


def pair_gmid(corner):
    """gm/ID of one pair device at half the tail current, |VDS| 0.5 V."""
    text, vdd = header(corner)
    out = ["* pair gm/ID", text,
           "vs s 0 1.3", "vd d 0 0.8", "vb b 0 1.8",
           "vg g 0 0.5",
           mos("xm", "d", "g", "s", "b", "pfet_01v8_lvt", PAIR_W, PAIR_L),
           ".control", "set num_threads=1",
           "dc vg 1.3 0 -2m",
           "let id = -i(vs)",
           "let gm = abs(deriv(id))",
           "wrdata gmid.txt id gm",
           "echo table done = 1",
           ".endc", ".end", ""]
    return "\n".join(out)


# ------------------------------------------------------------------------------
# Inverters
# ------------------------------------------------------------------------------
def inverter_deck(corner, edge_ns):
    text, vdd = header(corner)
    period = max(40.0, 8 * edge_ns)
    out = ["* inverter delay table", text,
           f"vdd vdd 0 {vdd}",
           f"vin in 0 pulse(0 {vdd} 2n {edge_ns}n {edge_ns}n {period / 2 - edge_ns}n {period}n)"]
    cases = []
    for i, wn in enumerate(INV_WN):
        for j, load in enumerate(INV_FF):
            tag = f"i{i}_{j}"
            out.append(mos(f"xn_{tag}", f"out_{tag}", "in", "0", "0", "nfet_01v8", wn, 0.15))
            out.append(mos(f"xp_{tag}", f"out_{tag}", "in", "vdd", "vdd", "pfet_01v8", 2 * wn, 0.15))
            out.append(f"c_{tag} out_{tag} 0 {load}f")
            cases.append((tag, wn, load))
    out += [".control", "set num_threads=1",
            f"tran 0.01n {period + 2}n",
            f"let vh = {vdd / 2}"]
    for tag, _, _ in cases:
        out += [f"meas tran thl_{tag} trig v(in) val=$&vh rise=1 targ v(out_{tag}) val=$&vh fall=1",
                f"meas tran tlh_{tag} trig v(in) val=$&vh fall=1 targ v(out_{tag}) val=$&vh rise=1",
                f"let a_{tag} = thl_{tag}*1e9",
                f"let b_{tag} = tlh_{tag}*1e9",
                f"echo table hl_{tag} = $&a_{tag}",
                f"echo table lh_{tag} = $&b_{tag}"]
    out += [".endc", ".end", ""]
    return "\n".join(out), cases


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Comparator and latch delay tables")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--out", default="build/tables")
    args = parser.parse_args()

    out_dir = Path(args.out)
    out_dir.mkdir(parents=True, exist_ok=True)
    suffix = "" if args.corner == "tt" else f"_{args.corner}"

    with tempfile.TemporaryDirectory(prefix="delay_table_") as tmp:
        work = Path(tmp)

        # pair gm/ID at each tail current
        run_deck(pair_gmid(args.corner), work, "gmid")
        sweep = np.loadtxt(work / "gmid.txt")
        current, gm = sweep[:, 1], sweep[:, 3]
        order = np.argsort(current)
        gm_per_id = {tail: float(np.interp(tail / 2 * 1e-6, current[order], (gm / current)[order]))
                     for tail in TAIL_UA}

        # pair delay
        rows = []
        for slope in SLOPES:
            text, cases = pair_deck(args.corner, slope)
            values = run_deck(text, work, f"pair_{slope:g}")
            for tag, tail, load in cases:
                rows.append([tail, load, slope, round(gm_per_id[tail], 2), round(values.get(tag, float("nan")), 3)])
        with open(out_dir / f"pair_delay{suffix}.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["tail_ua", "load_ff", "slope_v_per_us", "gm_id_per_v", "delay_ns"])
            writer.writerows(rows)

        # inverter delay
        rows = []
        for edge in INV_EDGES:
            text, cases = inverter_deck(args.corner, edge)
            values = run_deck(text, work, f"inverter_{edge:g}")
            for tag, wn, load in cases:
                rows.append([wn, 2 * wn, load, edge,
                             round(values.get(f"hl_{tag}", float("nan")), 4),
                             round(values.get(f"lh_{tag}", float("nan")), 4)])
        with open(out_dir / f"inverter_delay{suffix}.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["wn_um", "wp_um", "load_ff", "edge_ns", "tphl_ns", "tplh_ns"])
            writer.writerows(rows)

    print(f"tables written to {out_dir} ({args.corner})")


if __name__ == "__main__":
    main()
