# ==============================================================================
# test_match.py  Trim search and spread, known answers
# ==============================================================================

import pytest

from ledra.match import arguments, binary_search, codes_for_seed, parse_codes, parse_step, spread_pct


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


def test_codes_parsed_in_channel_order():
    assert parse_codes("31,0,63") == {"a": 31, "b": 0, "c": 63}
    assert parse_codes("63,0,31") == {"a": 63, "b": 0, "c": 31}


@pytest.mark.parametrize("text", ["", None, "31,32", "31,32,33,34", "31;32;33", "31,-2,33", "31,64,33", "a,b,c"])
def test_codes_garbled_fail(text):
    with pytest.raises(ValueError):
        parse_codes(text)


def test_step_parsed():
    assert parse_step("1n") == "1n"
    assert parse_step("0.5n") == "0.5n"
    for text in ("", "2", "2 n", "-1n", "1u", "fast"):
        with pytest.raises(ValueError):
            parse_step(text)


def test_arguments_default_search_and_bad_input():
    options = arguments([])
    assert options.step == "2n" and options.codes is None
    options = arguments(["--step", "1n", "--codes", "30,35,29"])
    assert options.step == "1n" and options.codes == {"a": 30, "b": 35, "c": 29}
    with pytest.raises(ValueError):
        arguments(["--codes", "30,35"])
    with pytest.raises(ValueError):
        arguments(["--bogus"])


def test_codes_for_seed(tmp_path):
    table = tmp_path / "codes.csv"
    table.write_text("11,30,35,29\n7,33,31,28\n")
    assert codes_for_seed(table, 7) == {"a": 33, "b": 31, "c": 28}
    assert codes_for_seed(table, "11") == {"a": 30, "b": 35, "c": 29}
    with pytest.raises(ValueError):
        codes_for_seed(table, 8)


@pytest.mark.parametrize("text", ["7,33,31\n", "seed,a,b,c\n", "7;33;31;28\n", "7,33,31,28\n7,30,30,30\n"])
def test_codes_file_garbled_fails(tmp_path, text):
    table = tmp_path / "codes.csv"
    table.write_text(text)
    with pytest.raises(ValueError):
        codes_for_seed(table, 7)


def test_codes_file_missing_fails(tmp_path):
    with pytest.raises(OSError):
        codes_for_seed(tmp_path / "none.csv", 7)
