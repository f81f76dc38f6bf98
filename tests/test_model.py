# ==============================================================================
# test_model.py  Transfer model and model bench figures, known answers
# ==============================================================================

from dataclasses import replace

import numpy as np
import pytest

from ledra import model
from ledra.measure import MeasureError
from ledra.model_bench import RAMP_LOW, core_point, dac_figures, error_pct, harmonic_ratio
from ledra.waveform import WaveformError, read_wrdata

# 10 uA at 0.3 V, a pedestal cancelled at code 32, no switch and no delay
IDEAL = model.Parameters(r1=30e3, v_os=0.0, k_m=1.0, i_lsb=37.5e-9, i_pedestal=32 * 37.5e-9,
                         c=10e-12, r_on=0.0, t_d0=0.0, t_d1=0.0)


# ------------------------------------------------------------------------------
# Equations
# ------------------------------------------------------------------------------

def test_ideal_channel_is_current_over_twice_c_vref():
    assert model.frequency(IDEAL, 0.30) == pytest.approx(1e6)
    assert model.frequency(replace(IDEAL, k_m=2.0), 0.30) == pytest.approx(2e6)


def test_each_term_moves_the_right_way():
    base = model.frequency(IDEAL, 0.30)
    assert model.frequency(replace(IDEAL, t_d0=10e-9), 0.30) == pytest.approx(1 / (1e-6 + 20e-9))
    assert model.frequency(replace(IDEAL, r_on=1e3), 0.30) == pytest.approx(10e-6 / (2 * 10e-12 * 0.49))
    assert model.frequency(replace(IDEAL, v_os=3e-3), 0.30) == pytest.approx(base * 0.99)
    assert model.frequency(IDEAL, 0.30, 40) == pytest.approx(base * (10e-6 + 8 * 37.5e-9) / 10e-6)
    assert model.frequency(IDEAL, 0.30, 24) < base


def test_delay_follows_the_slope():
    p = replace(IDEAL, t_d1=1e-6)
    assert model.loop_delay(p, 1e6) == pytest.approx(1e-9)
    assert model.loop_delay(p, 4e6) == pytest.approx(0.5e-9)


def test_ideal_channel_has_no_inl_and_delay_bows_it():
    inputs = np.arange(0.10, 0.451, 0.05)
    assert model.endpoint_inl_pct(IDEAL, inputs) == pytest.approx(0.0, abs=1e-9)
    bowed = replace(IDEAL, t_d0=15e-9)
    f = model.frequency(bowed, inputs)
    line = f[0] + (f[-1] - f[0]) * (inputs - 0.10) / 0.35
    assert model.endpoint_inl_pct(bowed, inputs) == pytest.approx(np.max(np.abs(f - line)) / f[-1] * 100)
    assert 0.1 < model.endpoint_inl_pct(bowed, inputs) < 2.0


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        model.frequency(IDEAL, 0.30, 64)
    with pytest.raises(ValueError):
        model.frequency(IDEAL, -0.2)
    with pytest.raises(ValueError, match="t_d1"):
        model.Parameters.from_dict({k: v for k, v in IDEAL.as_dict().items() if k != "t_d1"})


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
    """Two capacitors ramping in turn, each past vref until the delay ends:
    C, R_on and t_d known."""

    def __init__(self, current, capacitance, r_on, delay, v_ref=0.5, step=0.5e-9, periods=5):
        held = current * r_on
        ramp = capacitance * (v_ref - held) / current
        half = ramp + delay
        time = np.arange(0, 2 * half * periods, step)
        phase = np.mod(time, 2 * half)
        first = np.where(phase < half, held + current / capacitance * phase, held)
        shifted = np.mod(time - half, 2 * half)
        second = np.where((time >= half) & (shifted < half), held + current / capacitance * shifted, held)
        self.scale = time
        self.vectors = {"v(xosc.c1)": first, "v(xosc.c2)": second}

    def __getitem__(self, name):
        return self.vectors[name]


def test_core_point_recovers_c_r_on_and_delay():
    capacitance, r_on, delay = core_point(Ramps(10e-6, 10.3e-12, 40.0, 12e-9), 10e-6, 0.5)
    assert capacitance == pytest.approx(10.3e-12, rel=1e-3)
    assert r_on == pytest.approx(40.0, rel=1e-2)
    assert delay == pytest.approx(12e-9, abs=0.2e-9)
    assert RAMP_LOW < 0.5


def test_core_point_needs_four_crossings():
    with pytest.raises(MeasureError):
        core_point(Ramps(10e-6, 10e-12, 40.0, 12e-9, periods=1), 10e-6, 0.5)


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
