# ==============================================================================
# test_match.py  Trim search and spread, known answers
# ==============================================================================

import pytest

from ledra.match import binary_search, spread_pct


def linear(offset_lsb, step=1.0):
    """Frequency of a channel whose offset-free code is 32 + offset_lsb."""
    calls = []

    def measure(code):
        calls.append(code)
        return 100.0 + step * (code - 32 - offset_lsb)

    return measure, calls


@pytest.mark.parametrize("offset", [-20, -7, -1, 0, 3, 11, 25])
def test_search_finds_offset_free_code(offset):
    measure, calls = linear(offset)
    assert binary_search(measure, 100.0) == 32 + offset
    assert calls[0] == 32


def test_search_rounds_to_nearest_code():
    measure, _ = linear(0.3)
    assert binary_search(measure, 100.0) == 32
    measure, _ = linear(0.7)
    assert binary_search(measure, 100.0) == 33


def test_search_stops_at_code_limits():
    measure, _ = linear(40)
    assert binary_search(measure, 100.0) == 63
    measure, _ = linear(-40)
    assert binary_search(measure, 100.0) == 0


def test_search_trial_count():
    measure, calls = linear(5.4)
    binary_search(measure, 100.0)
    assert len(calls) <= 8
    assert len(set(calls)) == len(calls)


def test_search_with_falling_transfer_goes_wrong_way():
    # a swapped DAC polarity must not look like a good trim
    def measure(code):
        return 100.0 - (code - 40)
    assert binary_search(measure, 100.0) != 40


def test_spread_both_orders():
    assert spread_pct([1.50, 1.47, 1.49], 1.5) == pytest.approx(2.0)
    assert spread_pct([1.47, 1.49, 1.50], 1.5) == pytest.approx(2.0)
    assert spread_pct([1.49, 1.50, 1.47], 1.5) == pytest.approx(2.0)


def test_spread_over_full_scale_not_mean():
    assert spread_pct([1.0, 1.1], 2.0) == pytest.approx(5.0)


@pytest.mark.parametrize("values,full", [([1.0], 1.5), ([], 1.5), ([1.0, 1.1], 0.0), ([1.0, 1.1], -1.0)])
def test_spread_rejects_bad_input(values, full):
    with pytest.raises(ValueError):
        spread_pct(values, full)
