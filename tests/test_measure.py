# ==============================================================================
# test_measure.py  Known-answer tests of the measurement functions
# ==============================================================================

import numpy as np
import pytest
from scipy.optimize import brentq

from ledra.measure import (MeasureError, crossings, delays, endpoint_inl,
                           frequency, phase_margin, startup_periods, worst)


def sine(f, periods, points_per_period=200, offset=0.9, amplitude=0.9):
    time = np.linspace(0, periods / f, periods * points_per_period + 1)
    return time, offset + amplitude * np.sin(2 * np.pi * f * time)


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def test_crossings_of_coarse_ramp_are_exact():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.2, 1.0, 1.2])
    assert crossings(time, value, 0.6) == pytest.approx([1.5])
    assert len(crossings(time, value, 0.6, "fall")) == 0


def test_rise_and_fall_of_sine():
    time, value = sine(1e6, 3)
    rise = crossings(time, value, 0.9, "rise")
    fall = crossings(time, value, 0.9, "fall")
    # the first sample sits on the level, so the first rise is not counted
    np.testing.assert_allclose(rise, [1e-6, 2e-6], atol=1e-12)
    np.testing.assert_allclose(fall, [0.5e-6, 1.5e-6, 2.5e-6], atol=1e-12)


def test_crossings_level_above_midpoint():
    time, value = sine(1e6, 1, points_per_period=2000)
    rise = crossings(time, value, 0.9 + 0.9 * np.sin(np.pi / 6), "rise")
    fall = crossings(time, value, 0.9 + 0.9 * np.sin(np.pi / 6), "fall")
    assert rise == pytest.approx([1e-6 / 12], rel=1e-4)
    assert fall == pytest.approx([5e-6 / 12], rel=1e-4)


def test_crossings_reject_bad_edge():
    with pytest.raises(MeasureError, match="edge"):
        crossings([0, 1], [0, 1], 0.5, "up")


# ------------------------------------------------------------------------------
# Frequency
# ------------------------------------------------------------------------------

def test_frequency_of_sine():
    time, value = sine(1.5e6, 10)
    assert frequency(time, value, 0.9, 2, 4) == pytest.approx(1.5e6, rel=1e-6)


def test_frequency_skips_settling_periods():
    # two slow periods of 1 us, then periods of 0.5 us
    edges = np.concatenate([[0.25e-6, 1.25e-6], 2.25e-6 + 0.5e-6 * np.arange(9)])
    time = np.sort(np.concatenate([edges - 1e-9, edges + 1e-9]))
    value = np.tile([0.0, 1.8], len(edges))
    assert frequency(time, value, 0.9, 2, 4) == pytest.approx(2e6, rel=1e-9)
    assert frequency(time, value, 0.9, 0, 2) == pytest.approx(1e6, rel=1e-9)
    assert frequency(time, value, 0.9, 1, 2) == pytest.approx(2 / 1.5e-6, rel=1e-9)


def test_frequency_needs_enough_periods():
    time, value = sine(1e6, 5)
    with pytest.raises(MeasureError, match="needed"):
        frequency(time, value, 0.9, 2, 4)


# ------------------------------------------------------------------------------
# Delay
# ------------------------------------------------------------------------------

def test_delays_pair_each_start():
    start = [1.0, 2.0, 3.0]
    stop = [1.1, 2.3, 3.2]
    np.testing.assert_allclose(delays(start, stop), [0.1, 0.3, 0.2])


def test_delays_last_start_may_go_unanswered():
    np.testing.assert_allclose(delays([1.0, 2.0], [1.4]), [0.4])


def test_delays_missing_middle_stop():
    with pytest.raises(MeasureError, match="between 2"):
        delays([1.0, 2.0, 3.0], [1.1, 3.1])


def test_delays_swapped_sequences_read_the_rest_of_the_period():
    np.testing.assert_allclose(delays([1.1, 2.1, 3.1], [1.0, 2.0, 3.0]), [0.9, 0.9])


# ------------------------------------------------------------------------------
# Endpoint INL
# ------------------------------------------------------------------------------

INPUTS = np.linspace(0.10, 0.45, 8)


def bowed(deviations, full_scale=1.5e6):
    line = 3.33e6 * INPUTS
    return line + np.asarray(deviations) * full_scale / 100


def test_inl_largest_deviation():
    freqs = bowed([0, 0.4, -0.9, 1.5, 0.2, -0.5, 0.1, 0])
    assert endpoint_inl(INPUTS, freqs, 1.5e6) == pytest.approx(1.5, rel=1e-9)


def test_inl_negative_deviation_counts():
    freqs = bowed([0, -1.2, 0.3, 0, 0, 0, 0.5, 0])
    assert endpoint_inl(INPUTS, freqs, 1.5e6) == pytest.approx(1.2, rel=1e-9)


def test_inl_scales_with_full_scale():
    freqs = bowed([0, 0, 0.6, 0, 0, 0, 0, 0])
    assert endpoint_inl(INPUTS, freqs, 3.0e6) == pytest.approx(0.3, rel=1e-9)


def test_inl_ignores_input_order():
    freqs = bowed([0, 0.4, -0.9, 1.5, 0.2, -0.5, 0.1, 0])
    order = [5, 0, 7, 2, 1, 6, 3, 4]
    assert endpoint_inl(INPUTS[order], freqs[order], 1.5e6) == pytest.approx(1.5)
    assert endpoint_inl(INPUTS[::-1], freqs[::-1], 1.5e6) == pytest.approx(1.5)


def test_inl_rejects_too_few_points():
    with pytest.raises(MeasureError):
        endpoint_inl([0.1, 0.45], [1e5, 1.5e6], 1.5e6)


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

# periods 0.8, 0.9, 0.995, then 1.0 to the end
EDGES = np.array([0.5, 1.3, 2.2, 3.195, 4.195, 5.195, 6.195])


def test_startup_counts_to_first_settled_period():
    assert startup_periods(EDGES, 0.0) == pytest.approx(2.2)
    assert startup_periods(EDGES, 0.2) == pytest.approx(2.0)


def test_startup_tolerance_moves_the_count():
    assert startup_periods(EDGES, 0.0, tolerance=0.001) == pytest.approx(3.195)
    assert startup_periods(EDGES, 0.0, tolerance=0.25) == pytest.approx(0.5)


def test_startup_divides_by_final_period():
    assert startup_periods(2 * EDGES, 0.0) == pytest.approx(2.2)
    assert startup_periods(2 * EDGES, 0.4) == pytest.approx(2.0)


def test_startup_late_outlier_resets_the_count():
    edges = np.cumsum([0.3, 1.0, 0.8, 1.0, 1.0, 1.0])
    assert startup_periods(edges, 0.0) == pytest.approx(2.1)


def test_startup_rejects_bad_edges():
    with pytest.raises(MeasureError, match="three"):
        startup_periods([1.0, 2.0], 0.0)
    with pytest.raises(MeasureError, match="before"):
        startup_periods(EDGES, 1.0)


# ------------------------------------------------------------------------------
# Phase margin
# ------------------------------------------------------------------------------

FREQ = np.logspace(2, 9, 701)


def two_pole(freq, gain, pole1, pole2):
    return gain / ((1 + 1j * freq / pole1) * (1 + 1j * freq / pole2))


@pytest.mark.parametrize("pole2, expected_range", [
    (3e6, (60, 75)),
    (1e6, (45, 55)),
    (2e5, (20, 35)),
])
def test_phase_margin_two_poles(pole2, expected_range):
    gain, pole1 = 1000.0, 1e3
    unity = brentq(lambda f: abs(two_pole(f, gain, pole1, pole2)) - 1, 1e3, 1e9)
    expected = 180 - np.degrees(np.arctan(unity / pole1) + np.arctan(unity / pole2))
    assert expected_range[0] < expected < expected_range[1]
    measured = phase_margin(FREQ, two_pole(FREQ, gain, pole1, pole2))
    assert measured == pytest.approx(expected, abs=0.1)


def test_phase_margin_single_pole_is_ninety():
    loop = 1e4 / (1 + 1j * FREQ / 1e3)
    assert phase_margin(FREQ, loop) == pytest.approx(90.0, abs=0.1)


def test_phase_margin_negative_when_unstable():
    loop = 1e4 / (1 + 1j * FREQ / 1e3) / (1 + 1j * FREQ / 1e4) ** 2
    assert phase_margin(FREQ, loop) < -10


def test_phase_margin_rejects_inverted_loop_gain():
    with pytest.raises(MeasureError, match="negative"):
        phase_margin(FREQ, -1e4 / (1 + 1j * FREQ / 1e3))


def test_phase_margin_right_half_plane_zero():
    gain, pole, zero = 1e4, 1e3, 2e7
    loop = gain * (1 - 1j * FREQ / zero) / (1 + 1j * FREQ / pole)
    unity = brentq(lambda f: abs(gain * (1 - 1j * f / zero) / (1 + 1j * f / pole)) - 1,
                   1e3, 1e8)
    expected = 180 - np.degrees(np.arctan(unity / pole) + np.arctan(unity / zero))
    assert phase_margin(FREQ, loop) == pytest.approx(expected, abs=0.1)
    assert expected < 70


def test_phase_margin_without_crossing():
    with pytest.raises(MeasureError, match="unity"):
        phase_margin(FREQ, 0.5 / (1 + 1j * FREQ / 1e3))
    with pytest.raises(MeasureError, match="unity"):
        phase_margin(FREQ, np.full(FREQ.shape, 10.0 + 0j))


# ------------------------------------------------------------------------------
# Worst case over channels
# ------------------------------------------------------------------------------

def test_worst_maximum_in_both_orders():
    assert worst({"a": 0.8, "b": 1.1, "c": 0.3}) == ("b", 1.1)
    assert worst({"c": 0.3, "b": 1.1, "a": 0.8}) == ("b", 1.1)
    assert worst([1.1, 0.8]) == (0, 1.1)
    assert worst([0.8, 1.1]) == (1, 1.1)


def test_worst_minimum_for_margin():
    assert worst({"a": 58.0, "b": 61.0, "c": 56.5}, sense="min") == ("c", 56.5)
    assert worst({"c": 56.5, "b": 61.0, "a": 58.0}, sense="min") == ("c", 56.5)
    assert worst([-3.0, 2.0], sense="min") == (0, -3.0)
    assert worst([2.0, -3.0], sense="max") == (0, 2.0)


def test_worst_rejects_empty_and_nan():
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError, match="nan"):
        worst([1.0, float("nan")])
