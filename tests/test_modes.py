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
        modes.enable(tmp_path, VDD)


# ------------------------------------------------------------------------------
# Mode changes
# ------------------------------------------------------------------------------
def pin(time, changes, first=0.0):
    """A pin with a 1 ns edge to each (time, value) in turn."""
    points_t, points_v, level = [0.0], [first], first
    for at, value in changes:
        points_t += [at, at + 1e-9]
        points_v += [level, value]
        level = value
    return np.interp(time, points_t, points_v)


def change_case(folder, pins, before=1.5e-6, after=(1.2e-6, 0.95e-6, 1e-6), count=9,
                en=((0.2e-6, VDD),), t_change=6.4e-6, last=None):
    """Settled periods before the change, then the listed periods after it."""
    first = train(0.5e-6, [before] * 3) if last is None else train(0.5e-6, [before, before, last])
    periods = list(after) + [after[-1]] * (count - len(after))
    second = train(first[-1] + 0.5e-6 if first[-1] + 0.5e-6 > t_change else t_change + 0.3e-6, periods)
    edges = np.concatenate((first, second))
    time = np.arange(0, edges[-1] + 0.3e-6, STEP / 4)
    columns = {"time": time, "v(fout)": pulses(time, edges), "v(en)": pin(time, en)}
    for name, (level, changes) in pins.items():
        columns[name] = pin(time, [(t_change + delay, value) for delay, value in changes], level)
    write(folder / "change.dat", columns)


def select_pins(first, second):
    """sel0 and sel1 from B (01) to C (10), the first named bit 5 ns before the other."""
    moves = {"v(sel0_s)": (VDD, 0.0), "v(sel1_s)": (0.0, VDD)}
    delays = {first: 0.0, second: 5e-9}
    return {name: (start, [(delays[name], end)]) for name, (start, end) in moves.items()}


PASS_D = select_pins("v(sel1_s)", "v(sel0_s)")
PASS_A = select_pins("v(sel0_s)", "v(sel1_s)")


def test_settle_counts_from_the_first_bit(tmp_path):
    change_case(tmp_path, PASS_D)
    (name, value), = modes.BENCHES["settle"](tmp_path, VDD)
    # change at 6.4 us, first edge 6.7 us, settled from the edge at 8.85 us, over 1 us
    assert name == "periods"
    assert value == pytest.approx(2.45, abs=0.01)


def test_pass_a_counts_from_sel0(tmp_path):
    change_case(tmp_path, PASS_A, after=(2.5e-6, 1e-6))
    (_, value), = modes.BENCHES["pass_a"](tmp_path, VDD)
    # settled from the edge at 9.2 us
    assert value == pytest.approx(2.8, abs=0.01)


@pytest.mark.parametrize("bench, pins", [("settle", PASS_A), ("pass_a", PASS_D)])
def test_bits_in_the_other_order_fail(tmp_path, bench, pins):
    change_case(tmp_path, pins)
    with pytest.raises(MeasureError):
        modes.BENCHES[bench](tmp_path, VDD)


def test_skew_of_twice_the_bench_fails(tmp_path):
    pins = dict(PASS_D)
    pins["v(sel0_s)"] = (VDD, [(10e-9, 0.0)])
    change_case(tmp_path, pins)
    with pytest.raises(MeasureError):
        modes.BENCHES["settle"](tmp_path, VDD)


def test_bit_that_returns_fails(tmp_path):
    pins = dict(PASS_D)
    pins["v(sel0_s)"] = (VDD, [(5e-9, 0.0), (1e-6, VDD)])
    change_case(tmp_path, pins)
    with pytest.raises(MeasureError):
        modes.BENCHES["settle"](tmp_path, VDD)


def test_c_to_d_with_sel1_moving_fails(tmp_path):
    change_case(tmp_path, {"v(sel0_s)": (0.0, [(0.0, VDD)]), "v(sel1_s)": (VDD, [])})
    assert modes.BENCHES["c_to_d"](tmp_path, VDD)[0][1] == pytest.approx(2.45, abs=0.01)
    change_case(tmp_path, {"v(sel0_s)": (0.0, [(0.0, VDD)]), "v(sel1_s)": (VDD, [(0.0, 0.0)])})
    with pytest.raises(MeasureError):
        modes.BENCHES["c_to_d"](tmp_path, VDD)


def test_d_to_a_needs_both_bits_together(tmp_path):
    both = {"v(sel0_s)": (VDD, [(0.0, 0.0)]), "v(sel1_s)": (VDD, [(0.0, 0.0)])}
    change_case(tmp_path, both)
    assert modes.BENCHES["d_to_a"](tmp_path, VDD)[0][1] == pytest.approx(2.45, abs=0.01)
    both["v(sel1_s)"] = (VDD, [(5e-9, 0.0)])
    change_case(tmp_path, both)
    with pytest.raises(MeasureError):
        modes.BENCHES["d_to_a"](tmp_path, VDD)


def trim_pins(late=None):
    pins = {f"v(tc{bit})": (0.0, [(0.0, VDD)]) for bit in range(6)}
    pins.update({"v(sel0_s)": (0.0, []), "v(sel1_s)": (VDD, [])})
    if late is not None:
        pins[f"v(tc{late})"] = (0.0, [(3e-9, VDD)])
    return pins


def test_trim_write_counts_from_the_code(tmp_path):
    change_case(tmp_path, trim_pins(), after=(1e-6,))
    # settled from the first edge after the write, 0.3 us on
    assert modes.BENCHES["trim_write"](tmp_path, VDD)[0][1] == pytest.approx(0.3, abs=0.01)


def test_trim_write_with_a_late_bit_fails(tmp_path):
    change_case(tmp_path, trim_pins(late=5))
    with pytest.raises(MeasureError):
        modes.BENCHES["trim_write"](tmp_path, VDD)


def test_change_before_settling_fails(tmp_path):
    change_case(tmp_path, PASS_D, last=1.6e-6)
    with pytest.raises(MeasureError, match="settled"):
        modes.BENCHES["settle"](tmp_path, VDD)


def test_too_few_periods_after_the_change_fail(tmp_path):
    change_case(tmp_path, PASS_D, count=6)
    with pytest.raises(MeasureError):
        modes.BENCHES["settle"](tmp_path, VDD)


def test_power_down_during_the_change_fails(tmp_path):
    change_case(tmp_path, PASS_D, en=((0.2e-6, VDD), (6.5e-6, 0.0), (6.6e-6, VDD)))
    with pytest.raises(MeasureError):
        modes.BENCHES["settle"](tmp_path, VDD)


def test_garbled_change_record_fails(tmp_path):
    shutil.copy(CASES / "garbled.txt", tmp_path / "change.dat")
    with pytest.raises(WaveformError):
        modes.BENCHES["settle"](tmp_path, VDD)


def test_missing_change_record_fails(tmp_path):
    with pytest.raises(WaveformError):
        modes.BENCHES["trim_write"](tmp_path, VDD)


def test_record_without_a_select_pin_fails(tmp_path):
    change_case(tmp_path, {"v(sel1_s)": (0.0, [(0.0, VDD)])})
    with pytest.raises(WaveformError):
        modes.BENCHES["settle"](tmp_path, VDD)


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
