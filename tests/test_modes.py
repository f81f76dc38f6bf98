# ==============================================================================
# test_modes.py  Start-up and mode-change post-processing
# ==============================================================================

import shutil
from pathlib import Path

import numpy as np
import pytest

from ledra import modes
from ledra.measure import MeasureError
from ledra.waveform import WaveformError

VDD = 1.8
STEP = 2e-9
CASES = Path(__file__).parent / "cases"


def pulses(time, edges):
    """fout rising at each edge and high for half of the following period."""
    fout = np.zeros_like(time)
    for start, stop in zip(edges[:-1], edges[1:]):
        fout[(time >= start) & (time < (start + stop) / 2)] = VDD
    return fout


def step(time, changes, first=0.0):
    """A pin that takes each (time, value) in turn."""
    value = np.full_like(time, first)
    for at, level in changes:
        value[time >= at] = level
    return value


def write(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.9e")


def train(start, periods):
    return start + np.concatenate(([0.0], np.cumsum(periods)))


# ------------------------------------------------------------------------------
# Preset start-up of the core
# ------------------------------------------------------------------------------
def test_preset_counts_from_time_zero(tmp_path):
    edges = train(0.2e-6, [1.5e-6, 1.2e-6] + [1e-6] * 10)
    time = np.arange(0, edges[-1] + 0.3e-6, STEP)
    write(tmp_path / "osc_preset.dat", {"time": time, "v(fout)": pulses(time, edges)})
    (name, value), = modes.osc(tmp_path, VDD)
    # settled from the edge at 2.9 us, over a 1 us period
    assert value == pytest.approx(2.9, abs=0.01)


def test_preset_that_stops_fails(tmp_path):
    edges = train(0.2e-6, [1e-6] * 4)
    time = np.arange(0, 12e-6, STEP)
    write(tmp_path / "osc_preset.dat", {"time": time, "v(fout)": pulses(time, edges)})
    with pytest.raises(MeasureError):
        modes.osc(tmp_path, VDD)


# ------------------------------------------------------------------------------
# Enable toggled
# ------------------------------------------------------------------------------
def enable_case(folder, before=True, returns=True):
    first = train(0.5e-6, [1e-6] * 4) if before else np.array([])
    second = train(7.5e-6, [2e-6] + [1e-6] * 10)
    edges = np.concatenate((first, second))
    time = np.arange(0, edges[-1] + 0.3e-6, STEP)
    changes = [(0.2e-6, VDD), (5e-6, 0.0)] + ([(7e-6, VDD)] if returns else [])
    write(folder / "enable.dat", {"time": time, "v(fout)": pulses(time, edges),
                                  "v(en)": step(time, changes)})


def test_enable_counts_from_second_rise(tmp_path):
    enable_case(tmp_path)
    (name, value), = modes.enable(tmp_path, VDD)
    # en returns at 7 us, periods settle from the edge at 9.5 us
    assert value == pytest.approx(2.5, abs=0.01)


def test_enable_without_return_fails(tmp_path):
    enable_case(tmp_path, returns=False)
    with pytest.raises(MeasureError):
        modes.enable(tmp_path, VDD)


def test_enable_not_running_before_fails(tmp_path):
    enable_case(tmp_path, before=False)
    with pytest.raises(MeasureError):
        modes.enable(tmp_path, VDD)


def test_garbled_waveform_fails(tmp_path):
    shutil.copy(CASES / "garbled.txt", tmp_path / "enable.dat")
    with pytest.raises(WaveformError):
        modes.enable(tmp_path, VDD)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(WaveformError):
        modes.select(tmp_path, VDD)


# ------------------------------------------------------------------------------
# Select from B to C
# ------------------------------------------------------------------------------
def select_case(folder, skew=5e-9, dip=False):
    edges = np.concatenate((train(0.5e-6, [1.4e-6] * 3), train(6.3e-6, [1.5e-6] + [0.9e-6] * 10)))
    time = np.arange(0, edges[-1] + 0.3e-6, STEP)
    active = step(time, [(0.2e-6, VDD)] + ([(6.0e-6, 0.0), (6.1e-6, VDD)] if dip else []))
    write(folder / "select.dat", {
        "time": time, "v(fout)": pulses(time, edges), "v(en)": step(time, [(0.2e-6, VDD)]),
        "v(sel0_s)": step(time, [(6e-6 + skew, 0.0)], first=VDD),
        "v(sel1_s)": step(time, [(6e-6, VDD)]), "v(xdut.xcore.active)": active})


def test_select_periods_and_no_power_down(tmp_path):
    select_case(tmp_path)
    figures = dict(modes.select(tmp_path, VDD))
    # switch at 6 us, settled from the edge at 7.8 us, over 0.9 us
    assert figures["periods"] == pytest.approx(1.8 / 0.9, abs=0.02)
    assert figures["power_downs"] == 0


def test_select_counts_power_down(tmp_path):
    select_case(tmp_path, dip=True)
    assert dict(modes.select(tmp_path, VDD))["power_downs"] == 1


def test_select_with_bits_in_the_wrong_order_fails(tmp_path):
    select_case(tmp_path, skew=-5e-9)
    with pytest.raises(MeasureError):
        modes.select(tmp_path, VDD)


# ------------------------------------------------------------------------------
# Code 3 held
# ------------------------------------------------------------------------------
def hold_case(folder, factor):
    period = 1 / 1.5e6
    before = train(0.5e-6, [period] * 8)
    during = train(before[-1], [period / factor] * 2)[1:]
    after = train(during[-1], [period] * 5)[1:]
    edges = np.concatenate((before, during, after))
    start = before[-1] + 0.1e-6
    # a fine step, since a 2 ns step moves a two-period mean by 0.1 %
    time = np.arange(0, edges[-1] + 0.3e-6, STEP / 10)
    write(folder / "hold.dat", {
        "time": time, "v(fout)": pulses(time, edges), "v(en)": step(time, [(0.2e-6, VDD)]),
        "v(sel0_s)": step(time, [(start, VDD), (start + 1e-6, 0.0)]),
        "v(xdut.xcore.active)": step(time, [(0.2e-6, VDD)])})


@pytest.mark.parametrize("factor", [1.01, 0.99])
def test_hold_shift_either_sign(tmp_path, factor):
    hold_case(tmp_path, factor)
    figures = dict(modes.hold(tmp_path, VDD))
    assert figures["shift_pct"] == pytest.approx(1.0, abs=0.03)
    assert figures["power_downs"] == 0


def test_hold_without_change_reads_zero(tmp_path):
    hold_case(tmp_path, 1.0)
    assert dict(modes.hold(tmp_path, VDD))["shift_pct"] == pytest.approx(0.0, abs=0.02)


# ------------------------------------------------------------------------------
# Trim codes
# ------------------------------------------------------------------------------
def trim_case(folder, swap=False):
    full, mid = 1.5e6, 1.0e6
    lsb = 0.0025 * full
    freqs = {"fs": full, 32: mid, 0: mid - 32 * lsb, 63: mid + 31 * lsb}
    if swap:
        freqs[0], freqs[63] = freqs[63], freqs[0]
    for case, freq in freqs.items():
        edges = train(0.5e-6, [1 / freq] * 9)
        time = np.arange(0, edges[-1] + 0.3e-6, STEP)
        write(folder / f"trim_{case}.dat", {"time": time, "v(fout)": pulses(time, edges),
                                            "v(en)": step(time, [(0.2e-6, VDD)])})


def test_trim_shifts_in_lsb(tmp_path):
    trim_case(tmp_path)
    figures = dict(modes.trim(tmp_path, VDD))
    assert figures["lsb_pct"] == pytest.approx(0.25, rel=0.01)
    assert figures["shift0_lsb"] == pytest.approx(-32, abs=0.1)
    assert figures["shift63_lsb"] == pytest.approx(31, abs=0.1)


def test_trim_with_codes_swapped_gives_negative_lsb(tmp_path):
    trim_case(tmp_path, swap=True)
    figures = dict(modes.trim(tmp_path, VDD))
    assert figures["lsb_pct"] == pytest.approx(-0.25, rel=0.01)


# ------------------------------------------------------------------------------
# Inputs outside the range
# ------------------------------------------------------------------------------
def range_case(folder, back_low, back_high):
    pieces = [(0.30, train(0.5e-6, [1e-6] * 3)),
              (0.05, train(4.2e-6, [6e-6] * 2)),
              (0.30, train(19.5e-6, back_low + [1e-6] * 9)),
              (0.50, train(31.3e-6, [0.6e-6] * 4)),
              (0.30, train(34.4e-6, back_high + [1e-6] * 9))]
    changes = [(4e-6, 0.05), (19e-6, 0.30), (31e-6, 0.50), (34e-6, 0.30)]
    edges = np.concatenate([edges for _, edges in pieces])
    time = np.arange(0, edges[-1] + 0.3e-6, STEP)
    write(folder / "range.dat", {"time": time, "v(fout)": pulses(time, edges),
                                 "v(en)": step(time, [(0.2e-6, VDD)]),
                                 "v(vin_a_s)": step(time, changes, first=0.30)})


def test_range_returns_in_either_order(tmp_path):
    range_case(tmp_path, [2.0e-6], [1e-6])
    figures = dict(modes.outside(tmp_path, VDD))
    # low: back at 19 us, settled from the edge at 21.5 us
    assert figures["low_periods"] == pytest.approx(2.5, abs=0.01)
    assert figures["high_periods"] == pytest.approx(0.4, abs=0.01)
    assert figures["low_mhz"] == pytest.approx(1 / 6, rel=0.01)
    assert figures["high_mhz"] == pytest.approx(1 / 0.6, rel=0.01)

    range_case(tmp_path, [1e-6], [2.0e-6])
    figures = dict(modes.outside(tmp_path, VDD))
    assert figures["low_periods"] == pytest.approx(0.5, abs=0.01)
    assert figures["high_periods"] == pytest.approx(2.4, abs=0.01)


def test_main_rejects_unknown_bench():
    assert modes.main(["modes", "nobench"]) == 2
