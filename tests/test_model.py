# ==============================================================================
# test_model.py  Transfer model and model bench figures, known answers
# ==============================================================================

from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from ledra import model
from ledra.measure import MeasureError
from ledra.model_bench import (BLOCKS, CORE_CURRENTS, RAMP_LOW, BlockError, cell_sources, core_figures, core_point,
                               dac_figures, error_pct, harmonic_ratio, netlist_phrase)
from ledra.waveform import WaveformError, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"

# 10 uA at 0.3 V, a pedestal cancelled at code 32, no switch and no delay
IDEAL = model.Parameters(r1=30e3, v_os=0.0, k_m=1.0, i_lsb=37.5e-9, i_pedestal=32 * 37.5e-9,
                         c=10e-12, r_on=0.0, t_loop0=0.0, t_loop1=0.0, q_inj=0.0)


# ------------------------------------------------------------------------------
# Equations
# ------------------------------------------------------------------------------

def test_ideal_channel_is_current_over_twice_c_vref():
    assert model.frequency(IDEAL, 0.30) == pytest.approx(1e6)
    assert model.frequency(replace(IDEAL, k_m=2.0), 0.30) == pytest.approx(2e6)


def test_each_term_moves_the_right_way():
    base = model.frequency(IDEAL, 0.30)
    assert model.frequency(replace(IDEAL, t_loop0=10e-9), 0.30) == pytest.approx(1 / (1e-6 + 20e-9))
    assert model.frequency(replace(IDEAL, q_inj=100e-15), 0.30) == pytest.approx(1 / (1e-6 + 20e-9))
    assert model.frequency(replace(IDEAL, r_on=1e3), 0.30) == pytest.approx(10e-6 / (2 * 10e-12 * 0.49))
    assert model.frequency(replace(IDEAL, v_os=3e-3), 0.30) == pytest.approx(base * 0.99)
    assert model.frequency(IDEAL, 0.30, 40) == pytest.approx(base * (10e-6 + 8 * 37.5e-9) / 10e-6)
    assert model.frequency(IDEAL, 0.30, 24) < base


def test_ramp_slope_is_in_volts_per_microsecond():
    assert model.ramp_slope(IDEAL, 10e-6) == pytest.approx(1.0)
    assert model.ramp_slope(replace(IDEAL, c=5e-12), 2e-6) == pytest.approx(0.4)


def test_loop_delay_follows_the_root_of_the_slope():
    p = replace(IDEAL, t_loop0=2e-9, t_loop1=4e-9)
    assert model.loop_delay(p, 1.0) == pytest.approx(6e-9)
    assert model.loop_delay(p, 4.0) == pytest.approx(4e-9)
    assert model.loop_delay(p, 0.25) == pytest.approx(10e-9)


def test_frequency_matches_the_form_in_volts_per_second():
    # the same channel written with the slope in V/s, where the slope term
    # is t_loop1 at 1 V/s, a thousand times the term at 1 V/us
    def half_period_per_second(p, current):
        ramp = p.c * (p.v_ref - current * p.r_on) / current
        loop = p.t_loop0 + p.t_loop1 * 1e3 / np.sqrt(current / p.c)
        return ramp + loop + p.q_inj / current

    inputs = np.array([0.10, 0.2, 0.3, 0.45])
    for code in (0, 32, 63):
        current = model.channel_current(model.TYPICAL, inputs, code)
        expected = 1.0 / (2.0 * half_period_per_second(model.TYPICAL, current))
        assert model.frequency(model.TYPICAL, inputs, code) == pytest.approx(expected, rel=1e-12)


def test_injected_charge_costs_time_in_one_over_the_current():
    p = replace(IDEAL, q_inj=20e-15)
    assert model.injection_delay(p, 2e-6) == pytest.approx(10e-9)
    assert model.injection_delay(p, 4e-6) == pytest.approx(5e-9)
    # 1 uA on 10 pF ramps at 0.1 V/us, a loop term of 3.16 ns
    both = replace(p, t_loop1=1e-9)
    assert model.half_period(both, 1e-6) == pytest.approx(5e-6 + 20e-9 + 3.1623e-9, abs=1e-13)


def test_ideal_channel_has_no_inl_and_delay_bows_it():
    inputs = np.arange(0.10, 0.451, 0.05)
    assert model.endpoint_inl_pct(IDEAL, inputs) == pytest.approx(0.0, abs=1e-9)
    bowed = replace(IDEAL, t_loop0=15e-9)
    f = model.frequency(bowed, inputs)
    line = f[0] + (f[-1] - f[0]) * (inputs - 0.10) / 0.35
    assert model.endpoint_inl_pct(bowed, inputs) == pytest.approx(np.max(np.abs(f - line)) / f[-1] * 100)
    assert 0.1 < model.endpoint_inl_pct(bowed, inputs) < 2.0


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        model.frequency(IDEAL, 0.30, 64)
    with pytest.raises(ValueError):
        model.frequency(IDEAL, -0.2)
    for name in ("t_loop1", "q_inj"):
        with pytest.raises(ValueError, match=name):
            model.Parameters.from_dict({k: v for k, v in IDEAL.as_dict().items() if k != name})
    with pytest.raises(ValueError):
        model.Parameters.from_dict({**IDEAL.as_dict(), "q_inj": "28 fC"})


def test_parameters_survive_a_round_trip():
    assert model.Parameters.from_dict(model.TYPICAL.as_dict()) == model.TYPICAL


def test_typical_set_gives_full_scale_near_1_5_mhz():
    assert 1.47e6 < model.frequency(model.TYPICAL, 0.45) < 1.53e6


# ------------------------------------------------------------------------------
# Block figures
# ------------------------------------------------------------------------------

def test_mirror_ratio_is_the_ramp_mean_of_one_over_k():
    v = np.linspace(0.0, 0.5, 501)
    assert harmonic_ratio(v, 1.05 * np.ones_like(v), np.ones_like(v)) == pytest.approx(1.05)
    ratio = np.where(v < 0.25, 1.0, 2.0)
    assert harmonic_ratio(v, ratio, np.ones_like(v)) == pytest.approx(4 / 3, rel=1e-2)
    with pytest.raises(MeasureError):
        harmonic_ratio(v, -np.ones_like(v), np.ones_like(v))


class Ramps:
    """Two capacitors ramping in turn, with C, R_on, the crossing-to-release
    delay and the charge lost at release known. A capacitor runs on past vref
    until the other one is released, then is held at I R_on."""

    def __init__(self, current, capacitance, r_on, loop, charge, v_ref=0.5, vdd=1.8, step=0.5e-9,
                 periods=5):
        held = current * r_on
        half = loop + (capacitance * (v_ref - held) + charge) / current
        time = np.arange(0, 2 * half * periods, step)
        self.scale = time
        self.vectors = {"v(vref)": np.full_like(time, v_ref), "v(vdd)": np.full_like(time, vdd)}
        for index, (node, gate) in enumerate((("v(xosc.c1)", "v(xosc.q)"), ("v(xosc.c2)", "v(xosc.qb)"))):
            # time since this capacitor's release, negative while it is held
            since = np.mod(time - index * half + half, 2 * half) - half
            ramp = held - charge / capacitance + current / capacitance * since
            self.vectors[node] = np.where(since >= 0, ramp, held)
            # a straight gate edge two steps long, at mid-supply on the release
            self.vectors[gate] = vdd * np.clip(0.5 - since / (2 * step), 0.0, 1.0)

    def __getitem__(self, name):
        return self.vectors[name]

    def write(self, path, names=("v(xosc.c1)", "v(xosc.c2)", "v(vref)", "v(xosc.q)", "v(xosc.qb)", "v(vdd)")):
        table = np.column_stack([self.scale] + [self.vectors[name] for name in names])
        np.savetxt(path, table, fmt="%.10e", header=" ".join(("time", *names)), comments="")


def test_core_point_recovers_c_r_on_delay_and_charge():
    capacitance, r_on, loop, charge = core_point(Ramps(10e-6, 10.3e-12, 40.0, 12e-9, 28e-15), 10e-6, 0.5)
    assert capacitance == pytest.approx(10.3e-12, rel=1e-4)
    assert r_on == pytest.approx(40.0, rel=1e-3)
    assert loop == pytest.approx(12e-9, abs=0.01e-9)
    assert charge == pytest.approx(28e-15, rel=1e-3)
    assert RAMP_LOW < 0.5


def test_core_point_keeps_the_sign_of_the_charge():
    _, _, loop, charge = core_point(Ramps(5e-6, 10e-12, 40.0, 8e-9, -10e-15), 5e-6, 0.5)
    assert loop == pytest.approx(8e-9, abs=0.01e-9)
    assert charge == pytest.approx(-10e-15, rel=1e-3)


def test_core_point_needs_four_crossings():
    with pytest.raises(MeasureError):
        core_point(Ramps(10e-6, 10e-12, 40.0, 12e-9, 28e-15, periods=1), 10e-6, 0.5)


def test_core_point_needs_the_switch_gates(tmp_path):
    ramps = Ramps(10e-6, 10e-12, 40.0, 12e-9, 28e-15)
    ramps.write(tmp_path / "core_0.txt", ("v(xosc.c1)", "v(xosc.c2)", "v(vref)", "v(vdd)"))
    with pytest.raises(WaveformError, match="xosc.q"):
        core_point(read_wrdata(tmp_path / "core_0.txt"), 10e-6, 0.5)
    ramps.vectors["v(xosc.qb)"] = np.full_like(ramps.scale, 1.8)
    with pytest.raises(MeasureError, match="release"):
        core_point(ramps, 10e-6, 0.5)


def test_core_figures_split_the_loop_delay_from_the_charge(tmp_path):
    t_loop0, t_loop1, q_inj, capacitance = 4.5e-9, 4.5e-9, 28e-15, 10.27e-12
    for index, current in enumerate(CORE_CURRENTS):
        loop = t_loop0 + t_loop1 / np.sqrt(current / capacitance * 1e-6)
        Ramps(current, capacitance, 38.0, loop, q_inj, step=1e-9, periods=4.2).write(tmp_path / f"core_{index}.txt")
    figures = core_figures(tmp_path)
    assert figures["c"] == pytest.approx(capacitance, rel=1e-4)
    assert figures["r_on"] == pytest.approx(38.0, rel=1e-3)
    assert figures["t_loop0"] == pytest.approx(t_loop0, abs=0.01e-9)
    assert figures["t_loop1"] == pytest.approx(t_loop1, rel=1e-3)
    assert figures["q_inj"] == pytest.approx(q_inj, rel=1e-3)
    assert figures["t_loop_residual"] < 0.01e-9
    (tmp_path / "core_2.txt").write_text("time v(xosc.c1)\n0.0 abc\n")
    with pytest.raises(WaveformError):
        core_figures(tmp_path)


def write_dac(folder, code, slope_na_per_v, current_na):
    v = np.arange(0.6, 1.501, 0.05)
    rows = "\n".join(f"{x:.3f} {-(current_na + slope_na_per_v * (x - 1.0)) * 1e-9:.6e}" for x in v)
    (folder / f"dac_{code}.txt").write_text("v-sweep i(viin)\n" + rows + "\n")


def test_dac_figures_unit_and_pedestal(tmp_path):
    # the bench source takes what the DAC pushes into iin, so a sink reads negative
    write_dac(tmp_path, 0, 0.0, -1200.0)
    write_dac(tmp_path, 32, 0.0, 0.0)
    write_dac(tmp_path, 63, 0.0, 63 * 37.5 - 1200.0)
    figures = dac_figures(tmp_path, 1.1)
    assert figures["i_lsb"] == pytest.approx(37.5e-9)
    assert figures["i_pedestal"] == pytest.approx(1.2e-6)


def test_dac_figures_refuse_a_falling_dac_and_a_missing_file(tmp_path):
    write_dac(tmp_path, 0, 0.0, 100.0)
    write_dac(tmp_path, 32, 0.0, 0.0)
    write_dac(tmp_path, 63, 0.0, -100.0)
    with pytest.raises(MeasureError):
        dac_figures(tmp_path, 1.1)
    (tmp_path / "dac_32.txt").unlink()
    with pytest.raises(WaveformError):
        dac_figures(tmp_path, 1.1)


def test_error_is_the_worst_either_sign_over_full_scale():
    measured = np.array([1.0, 2.0, 4.0])
    assert error_pct([1.04, 2.0, 4.0], measured) == pytest.approx(1.0)
    assert error_pct([1.0, 2.0, 3.96], measured) == pytest.approx(1.0)
    assert error_pct([0.96, 2.02, 4.0], measured) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        error_pct([1.0, 2.0], measured)


def test_garbled_loop_file_fails(tmp_path):
    (tmp_path / "loop_a0.txt").write_text("v-sweep v(vfb)\n0.05 abc\n")
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "loop_a0.txt")


# ------------------------------------------------------------------------------
# Netlists of a run
# ------------------------------------------------------------------------------

def test_cell_sources_tell_the_extracted_core_from_schematics():
    sources = cell_sources(CASES / "model_cells.spice")
    assert sources["ledra_osc"] == "extracted by Magic"
    assert all(sources[block] == "schematic" for block in BLOCKS if block != "ledra_osc")
    assert netlist_phrase(sources) == "schematic blocks with ledra_osc extracted by Magic"


def test_netlist_phrase_of_other_mixes():
    schematic = {block: "schematic" for block in BLOCKS}
    assert netlist_phrase(schematic) == "schematic blocks"
    drawn = {**schematic, "ledra_dac": "extracted by Magic", "ledra_osc": "extracted by Magic"}
    assert netlist_phrase(drawn) == "schematic blocks with ledra_dac extracted by Magic, ledra_osc extracted by Magic"
    with pytest.raises(ValueError, match="ledra_mirror"):
        netlist_phrase({block: source for block, source in schematic.items() if block != "ledra_mirror"})


def test_cell_sources_need_headings(tmp_path):
    bare = tmp_path / "cells.spice"
    bare.write_text(".subckt ledra_osc a b\n.ends\n")
    with pytest.raises(BlockError):
        cell_sources(bare)
    with pytest.raises(OSError):
        cell_sources(tmp_path / "missing.spice")
