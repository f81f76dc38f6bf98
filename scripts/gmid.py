#!/usr/bin/env python3
# ==============================================================================
# gmid.py  gm/ID, ID/W and intrinsic gain tables
# ==============================================================================

import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

# ------------------------------------------------------------------------------
# Sweep settings
# ------------------------------------------------------------------------------
# pfet_01v8_lvt has no model bin below 0.35 um, so it starts there.
DEVICES = {
    "nfet_01v8":     {"type": "n", "lengths": [0.15, 0.5, 1.0, 2.0, 4.0]},
    "nfet_01v8_lvt": {"type": "n", "lengths": [0.15, 0.5, 1.0, 2.0, 4.0]},
    "pfet_01v8_lvt": {"type": "p", "lengths": [0.35, 0.5, 1.0, 2.0, 4.0]},
}

WIDTH      = 5.0
VGS_STOP   = 1.8
VGS_STEP   = 0.01
VDS_POINTS = [0.3, 0.9]
VDS_DELTA  = 0.01
CORNER     = "tt"
TEMP       = 27

OUTPUT = Path("build/tables")

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def model_includes(pdk_root, corner):
    base = f"{pdk_root}/sky130A/libs.tech/combined"
    names = [
        f"continuous/parameters_fet_{corner}.spice",
        "continuous/parameters_res_nom.spice",
        "continuous/parameters_cap_nom.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        f"corners/{corner}.spice",
    ]
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    lines += [f".include {base}/{name}" for name in names]
    return lines


def device_lines(index, name, kind, length):
    junction = 0.29 * WIDTH
    perimeter = 2 * (WIDTH + 0.29)
    geometry = (f"w={WIDTH} l={length} ad={junction:.4f} as={junction:.4f} "
                f"pd={perimeter:.4f} ps={perimeter:.4f}")
    gate, drain = ("gn", "dn") if kind == "n" else ("gp", "dp")
    return [
        f"vsense{index} {drain} d{index} 0",
        f"xm{index} d{index} {gate} 0 0 sky130_fd_pr__{name} {geometry}",
    ]


def build_deck(pdk_root, cases, workdir):
    lines = [f"* gm/ID sweep at {CORNER}"]
    lines += model_includes(pdk_root, CORNER)
    lines += [
        ".option scale=1e-6",
        f".temp {TEMP}",
        "vgate gn 0 0",
        "vdrain dn 0 0",
        "egate gp 0 gn 0 -1",
        "edrain dp 0 dn 0 -1",
    ]
    for index, (name, kind, length) in enumerate(cases):
        lines += device_lines(index, name, kind, length)

    vectors = " ".join(f"i(vsense{index})" for index in range(len(cases)))
    lines += [".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", "option numdgt=10"]
    for vds in VDS_POINTS:
        low, high = vds - VDS_DELTA, vds + VDS_DELTA
        lines.append(f"dc vgate 0 {VGS_STOP} {VGS_STEP} vdrain {low:.4f} {high:.4f} "
                     f"{2 * VDS_DELTA:.4f}")
        lines.append(f"wrdata {workdir}/sweep_{vds:.2f}.txt {vectors}")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
def read_sweep(path, count):
    data = np.loadtxt(path, skiprows=1)
    vgs = data[:, 0]
    currents = data[:, 1:1 + count]
    steps = int(round(VGS_STOP / VGS_STEP)) + 1
    if currents.shape[0] != 2 * steps:
        sys.exit(f"gmid: {path} holds {currents.shape[0]} rows, expected {2 * steps}")
    return vgs[:steps], np.abs(currents[:steps]), np.abs(currents[steps:])


def write_table(name, length, vds, vgs, current_low, current_high):
    current = 0.5 * (current_low + current_high)
    gm = np.gradient(current, vgs)
    gds = (current_high - current_low) / (2 * VDS_DELTA)
    valid = current > 1e-12
    gm_id = np.where(valid, gm / np.maximum(current, 1e-30), 0.0)
    gain = np.where(gds > 0, gm / np.maximum(gds, 1e-30), 0.0)

    rows = np.column_stack([vgs, current, current / WIDTH, gm, gds, gm_id, gain])
    path = OUTPUT / f"{name}_l{length:g}_vds{vds:g}.csv"
    header = "vgs_v,id_a,id_per_w_a_um,gm_s,gds_s,gm_id_per_v,gm_gds"
    np.savetxt(path, rows[valid], delimiter=",", header=header, comments="", fmt="%.6e")
    return path


def main():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    cases = [(name, spec["type"], length)
             for name, spec in DEVICES.items() for length in spec["lengths"]]
    OUTPUT.mkdir(parents=True, exist_ok=True)

    with tempfile.TemporaryDirectory() as workdir:
        deck = Path(workdir) / "gmid.sp"
        deck.write_text(build_deck(pdk_root, cases, workdir))
        result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True)
        if result.returncode != 0:
            sys.exit(f"gmid: ngspice failed\n{result.stdout[-2000:]}{result.stderr[-2000:]}")

        written = []
        for vds in VDS_POINTS:
            vgs, low, high = read_sweep(Path(workdir) / f"sweep_{vds:.2f}.txt", len(cases))
            for index, (name, _, length) in enumerate(cases):
                written.append(write_table(name, length, vds, vgs, low[:, index], high[:, index]))

    print(f"gmid: {len(written)} tables in {OUTPUT}")


if __name__ == "__main__":
    main()
