# ==============================================================================
# model_bench.py  Model parameters from block runs, against the channel
# ==============================================================================
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from ledra import model
from ledra.match import ChannelRun, channel_session, select
from ledra.measure import MeasureError, crossings
from ledra.ngshared import SimulationError
from ledra.trim import CHANNELS
from ledra.waveform import WaveformError, read_wrdata

BLOCKS = ("ledra_bias", "ledra_opamp", "ledra_vi", "ledra_mirror", "ledra_dac", "ledra_osc")
INPUTS = (0.10, 0.1875, 0.275, 0.3625, 0.45)
IDLE = (0.05, 0.50, 0.475)
CORE_CURRENTS = (3.3e-6, 7e-6, 11e-6, 16.5e-6)
RAMP_LOW = 0.05
HELD_LEVEL = 0.01
SETTLE, MEASURE = 2, 4
MIRROR_LEVELS = (0.05, 0.15, 0.25, 0.35, 0.45)
AC_FREQUENCY = 100e3


class BlockError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Block decks
# ------------------------------------------------------------------------------

def _preamble(title, header, cells):
    return [f"* {title}", f".include {header}", f".include {cells}",
            "vsupply vdd     0     {vdd}",
            "vbench  vbench  0     {vdd}",
            "ibias   vbench  ibias 10u",
            "vact    act_s   0     {vdd}",
            "ract    act_s   active   1k",
            "vactb   actb_s  0     0",
            "ractb   actb_s  active_b 1k",
            "xbias ibias active active_b vbp vbn vbc vbcmp vbdac vdd 0 ledra_bias"]


def loop_deck(header, cells, vdd):
    """Op-amp, follower with R1 and mirror, with the mirror outputs held by the
    bench and the first one swept over a ramp, for each channel's pair."""
    lines = _preamble("ledra model: V-I loop and mirror", header, cells)
    for index, channel in enumerate(CHANNELS):
        lines += [f"vvin_{channel} vin_{channel}_s 0 0.1", f"rvin_{channel} vin_{channel}_s vin_{channel} 1k",
                  f"vp{channel} p{channel}_s 0 {vdd}", f"rp{channel} p{channel}_s pair_on_b{index} 1k"]
    lines += [
        "xopamp vin_a vin_b vin_c vin_d vfb vg pair_on_b0 pair_on_b1 pair_on_b2 pair_on_b3",
        "+ active_b vbp vdd 0 ledra_opamp",
        "xvi vg vfb iin_f 0 ledra_vi",
        "vsense iin iin_f 0",
        "xmirror iin ich1 ich2 vbc vdd ledra_mirror",
        "vout1 ich1 0 dc 0.25 ac 1",
        f"vout2 ich2 0 {HELD_LEVEL}",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for channel in CHANNELS:
        others = iter(IDLE)
        for other in CHANNELS:
            lines.append(f"alter vp{other} dc={0 if other == channel else vdd}")
            if other != channel:
                lines.append(f"alter vvin_{other} dc={next(others)}")
        for index, level in enumerate(INPUTS):
            lines += [f"alter vvin_{channel} dc={level}",
                      f"dc vout1 {RAMP_LOW} 0.5 0.025",
                      f"wrdata loop_{channel}{index}.txt v(vfb) v(iin) i(vsense) i(vout1)",
                      "destroy all"]
        if channel == "a":
            # output capacitance of the mirror, which the timing capacitor also charges
            lines.append(f"alter vvin_a dc={INPUTS[len(INPUTS) // 2]}")
            for index, level in enumerate(MIRROR_LEVELS):
                lines += [f"alter vout1 dc={level}", f"ac lin 1 {AC_FREQUENCY} {AC_FREQUENCY}",
                          f"wrdata mirror_{index}.txt i(vout1)", "destroy all"]
    lines += [".endc", ".end"]
    return lines


def dac_deck(header, cells, vdd):
    """DAC and pedestal with the mirror input held, at codes 0, 32 and 63."""
    lines = _preamble("ledra model: DAC", header, cells)
    for bit in range(6):
        lines += [f"vd{bit} d{bit}_s 0 0", f"rd{bit} d{bit}_s dac{bit} 1k",
                  f"vdb{bit} db{bit}_s 0 {{vdd}}", f"rdb{bit} db{bit}_s dac_b{bit} 1k"]
    lines += ["xdac dac0 dac1 dac2 dac3 dac4 dac5 dac_b0 dac_b1 dac_b2 dac_b3 dac_b4 dac_b5 iin vbdac vdd 0 ledra_dac",
              "viin iin 0 1.0",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for code in (0, 32, 63):
        for bit in range(6):
            on = (code >> bit) & 1
            lines += [f"alter vd{bit} dc={vdd if on else 0}", f"alter vdb{bit} dc={0 if on else vdd}"]
        lines += ["dc viin 0.6 1.5 0.05", f"wrdata dac_{code}.txt i(viin)", "destroy all"]
    lines += [".endc", ".end"]
    return lines


def core_deck(header, cells):
    """Oscillator core fed by bench currents, with the wire loads of the top."""
    lines = _preamble("ledra model: oscillator core", header, cells)
    lines += [".param i_set = 10u",
              "vvref vref_s 0 0.5", "rvref vref_s vref 1k",
              "iset1 vdd ich1 {i_set}", "iset2 vdd ich2 {i_set}",
              "xosc ich1 ich2 vref active active_b vbcmp fout vdd 0 ledra_osc",
              "cw_ich1 ich1 0 40f", "cw_ich2 ich2 0 40f", "cw_vbcmp vbcmp 0 40f",
              "cfout fout 0 55f",
              # An ideal current into a held-open capacitor has no DC
              # solution, so both capacitors start discharged.
              ".ic v(xosc.c1)=0 v(xosc.c2)=0",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    # the half period is C vref / I with C at its high corner, and four
    # periods after the first hold the three crossings of each capacitor used
    for index, current in enumerate(CORE_CURRENTS):
        stop = 5.3 * 2 * 11.2e-12 * 0.5 / current
        lines += [f"alterparam i_set = {current}", "reset",
                  f"tran 1n {stop:.4g}",
                  f"wrdata core_{index}.txt v(xosc.c1) v(xosc.c2) v(vref) v(xosc.q) v(xosc.qb) v(vdd)",
                  "destroy all"]
    lines += [".endc", ".end"]
    return lines


def cell_sources(path):
    """What each cell of signoff's netlist was made from, read from the comment
    that opens it ("* ledra_osc, extracted by Magic"); no remark is a schematic."""
    lines = Path(path).read_text().splitlines()
    sources = {}
    for line, following in zip(lines, lines[1:]):
        heading = re.fullmatch(r"\*\s*(\w+)(?:,\s*(.+?))?\s*", line)
        if heading and following.lower().startswith(".subckt"):
            sources[heading.group(1)] = heading.group(2) or "schematic"
    if not sources:
        raise BlockError(f"{path}: no cell headings to tell schematics from extractions")
    return sources


def netlist_phrase(sources):
    """The record's block netlists in a few words, such as "schematic blocks
    with ledra_osc extracted by Magic"."""
    missing = [block for block in BLOCKS if block not in sources]
    if missing:
        raise ValueError(f"no netlist recorded for {', '.join(missing)}")
    others = [f"{block} {sources[block]}" for block in BLOCKS if sources[block] != "schematic"]
    if not others:
        return "schematic blocks"
    if len(others) == len(BLOCKS):
        return "blocks with " + ", ".join(others)
    return "schematic blocks with " + ", ".join(others)


def run_deck(folder, name, lines):
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", "-o", str(log), deck.name], cwd=folder,
                                capture_output=True, text=True)
    except OSError as error:
        raise BlockError(f"ngspice could not start: {error}") from error
    text = log.read_text() if log.exists() else ""
    if result.returncode != 0 or re.search(r"\berror\b", text, re.IGNORECASE):
        raise BlockError(f"{name}: ngspice failed, see {log}")


# ------------------------------------------------------------------------------
# Block figures
# ------------------------------------------------------------------------------

def harmonic_ratio(v_out, i_out, i_in):
    """Mirror ratio that gives the ramp time: the ramp's mean of 1/k."""
    ratio = np.asarray(i_out) / np.asarray(i_in)
    if np.any(ratio <= 0):
        raise MeasureError("the mirror output must carry current the same way as its input")
    span = v_out[-1] - v_out[0]
    return float(span / np.trapezoid(1.0 / ratio, v_out))


def loop_figures(folder, channel="a"):
    r1, offset, k_m, v_iin = [], [], [], []
    for index, level in enumerate(INPUTS):
        wave = read_wrdata(folder / f"loop_{channel}{index}.txt")
        middle = len(wave) // 2
        follower = wave["i(vsense)"]
        if follower[middle] <= 0:
            raise MeasureError(f"channel {channel}: no follower current at {level} V")
        r1.append(wave["v(vfb)"][middle] / follower[middle])
        offset.append(level - wave["v(vfb)"][middle])
        k_m.append(harmonic_ratio(wave.scale, wave["i(vout1)"], follower))
        v_iin.append(wave["v(iin)"][middle])
    return {"r1": float(np.mean(r1)), "v_os": float(np.mean(offset)), "k_m": float(np.mean(k_m)),
            "k_m_spread": float(np.ptp(k_m)), "r1_spread": float(np.ptp(r1)), "v_iin": v_iin}


def mirror_capacitance(folder):
    capacitance = []
    for index in range(len(MIRROR_LEVELS)):
        wave = read_wrdata(folder / f"mirror_{index}.txt")
        capacitance.append(-wave["i(vout1)"][0].imag / (2 * np.pi * wave.scale[0].real))
    if min(capacitance) <= 0:
        raise MeasureError("the mirror output shows no capacitance")
    return float(np.mean(capacitance))


def dac_figures(folder, v_iin):
    currents = {}
    for code in (0, 32, 63):
        wave = read_wrdata(folder / f"dac_{code}.txt")
        # the source takes what the DAC pushes into iin
        currents[code] = -float(np.interp(v_iin, wave.scale, wave["i(viin)"]))
    i_lsb = (currents[63] - currents[0]) / 63
    if i_lsb <= 0:
        raise MeasureError("DAC current does not rise with the code")
    return {"i_lsb": i_lsb, "i_pedestal": -currents[0], "i_code32": currents[32]}


def first_after(times, start, what, current):
    later = times[times > start]
    if later.size == 0:
        raise MeasureError(f"no {what} after the third crossing at {current * 1e6:.1f} uA")
    return float(later[0])


def core_point(wave, current, v_ref):
    """C, R_on, loop delay and injected charge of one current, from both halves
    of the third period."""
    time = wave.scale
    v_half = float(np.median(wave["v(vdd)"])) / 2
    values = []
    for ramp, other, gate in (("v(xosc.c2)", "v(xosc.c1)", "v(xosc.qb)"),
                              ("v(xosc.c1)", "v(xosc.c2)", "v(xosc.q)")):
        fired = crossings(time, wave[other], v_ref, "rise")
        reached = crossings(time, wave[ramp], v_ref, "rise")
        started = crossings(time, wave[ramp], RAMP_LOW, "rise")
        released = crossings(time, wave[gate], v_half, "fall")
        if len(fired) < 4:
            raise MeasureError(f"{len(fired)} threshold crossings at {current * 1e6:.1f} uA, 4 needed")
        t_fire = fired[2]
        t_release = first_after(released, t_fire, f"release of {ramp}", current)
        t_reach = first_after(reached, t_release, f"{ramp} at vref", current)
        t_start = first_after(started, t_release, f"{ramp} at {RAMP_LOW} V", current)
        held = float(np.interp(t_fire, time, wave[ramp]))
        capacitance = current * (t_reach - t_start) / (v_ref - RAMP_LOW)
        # charge the ramp lacks against a clean start from the held level at release
        charge = current * (t_reach - t_release) - capacitance * (v_ref - held)
        values.append((capacitance, held / current, t_release - t_fire, charge))
    return np.mean(values, axis=0)


def core_figures(folder):
    points = []
    for index, current in enumerate(CORE_CURRENTS):
        wave = read_wrdata(folder / f"core_{index}.txt")
        v_ref = float(np.median(wave["v(vref)"]))
        points.append(core_point(wave, current, v_ref))
    points = np.array(points)
    capacitance = float(np.mean(points[:, 0]))
    # ramp slopes in V/us
    slope = np.array(CORE_CURRENTS) / capacitance * 1e-6
    basis = np.column_stack([np.ones_like(slope), 1 / np.sqrt(slope)])
    (t_loop0, t_loop1), *_ = np.linalg.lstsq(basis, points[:, 2], rcond=None)
    residual = points[:, 2] - basis @ np.array([t_loop0, t_loop1])
    return {"c": capacitance, "r_on": float(np.mean(points[:, 1])), "t_loop0": float(t_loop0),
            "t_loop1": float(t_loop1), "q_inj": float(np.mean(points[:, 3])), "points": points.tolist(),
            "t_loop_residual": float(np.max(np.abs(residual))), "q_inj_spread": float(np.ptp(points[:, 3]))}


# ------------------------------------------------------------------------------
# Whole channel
# ------------------------------------------------------------------------------

class InputRun(ChannelRun):
    def set_input(self, level):
        for channel, value in zip(CHANNELS, (level, *IDLE)):
            self.session.command(f"alter vvin_{channel} dc={value}")


def channel_frequencies():
    session, vdd = channel_session("model_channel.log")
    select(session, "a", vdd)
    run = InputRun(session, "a", vdd, period_guess=1.0 / (3.3e6 * INPUTS[0]))
    run.set_code(model.MID_CODE)
    measured = []
    for level in INPUTS:
        run.set_input(level)
        measured.append(run.frequency(SETTLE, MEASURE))
        run.period = 1.0 / measured[-1]
    return np.array(measured)


def error_pct(predicted, measured):
    predicted, measured = np.asarray(predicted), np.asarray(measured)
    if predicted.shape != measured.shape or measured.size == 0:
        raise ValueError("model and transistor figures must pair up")
    return float(np.max(np.abs(predicted - measured)) / measured[-1] * 100.0)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    sources = cell_sources(cells)
    netlists = netlist_phrase(sources)
    run_deck(folder, "loop", loop_deck(header, cells, vdd))
    run_deck(folder, "dac", dac_deck(header, cells, vdd))
    run_deck(folder, "core", core_deck(header, cells))

    loop = loop_figures(folder)
    offsets = {channel: loop_figures(folder, channel)["v_os"] for channel in CHANNELS}
    c_mirror = mirror_capacitance(folder)
    dac = dac_figures(folder, loop["v_iin"][0])
    core = core_figures(folder)
    # the timing capacitance holds the core's node and the mirror output
    core["c"] += c_mirror
    parameters = model.Parameters.from_dict({**loop, **dac, **core})
    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": vdd,
              "temp": float(os.environ["SIGNOFF_TEMP"]), "netlists": sources,
              "parameters": parameters.as_dict(), "v_os": offsets, "c_mirror": c_mirror, "inputs": list(INPUTS)}

    measured = channel_frequencies()
    predicted = model.frequency(parameters, np.array(INPUTS))
    record["transistors_hz"] = measured.tolist()
    (folder / "model_parameters.json").write_text(json.dumps(record, indent=2) + "\n")
    print(f"# corner {os.environ.get('SIGNOFF_CORNER', '')}: model from block runs, channel A on transistors")
    print(f"# netlists: {netlists}")
    for level, f_model, f_tran in zip(INPUTS, predicted, measured):
        print(f"# {level:.4f} V: model {f_model / 1e6:.5f} MHz, transistors {f_tran / 1e6:.5f} MHz, "
              f"difference {(f_model - f_tran) / measured[-1] * 100:+.3f} % FS")
    print(f"# k_m over the inputs spans {loop['k_m_spread']:.5f}, R1 {loop['r1_spread']:.1f} ohm")
    print(f"# mirror output capacitance {c_mirror * 1e15:.1f} fF, in C")
    print("# loop offset of each pair: " + ", ".join(f"{ch} {v * 1e3:.3f} mV" for ch, v in offsets.items()))
    print(f"# code 32 leaves {dac['i_code32'] * 1e9:.2f} nA of DAC current at the mirror input")
    print(f"# t_loop fit residual {core['t_loop_residual'] * 1e9:.3f} ns, q_inj spread "
          f"{core['q_inj_spread'] * 1e15:.2f} fC over {len(CORE_CURRENTS)} currents")
    print(f"r1_kohm = {parameters.r1 / 1e3:.4f}")
    print(f"v_os_mv = {parameters.v_os * 1e3:.4f}")
    print(f"k_m = {parameters.k_m:.5f}")
    print(f"i_lsb_na = {parameters.i_lsb * 1e9:.4f}")
    print(f"i_pedestal_ua = {parameters.i_pedestal * 1e6:.5f}")
    print(f"c_pf = {parameters.c * 1e12:.4f}")
    print(f"r_on_ohm = {parameters.r_on:.2f}")
    print("# t_loop1 is the slope term at 1 V/us")
    print(f"t_loop0_ns = {parameters.t_loop0 * 1e9:.4f}")
    print(f"t_loop1_ns = {parameters.t_loop1 * 1e9:.4f}")
    print(f"q_inj_fc = {parameters.q_inj * 1e15:.3f}")
    currents = model.channel_current(parameters, np.array(INPUTS))
    for slope in model.ramp_slope(parameters, currents):
        print(f"t_loop_ns = {model.loop_delay(parameters, slope) * 1e9:.4f}")
    for current in currents:
        print(f"t_inj_ns = {model.injection_delay(parameters, current) * 1e9:.4f}")
    print(f"f_fs_mhz = {measured[-1] / 1e6:.6f}")
    print(f"error_pct = {error_pct(predicted, measured):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BlockError, MeasureError, WaveformError, SimulationError, KeyError, ValueError, OSError,
            IndexError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
