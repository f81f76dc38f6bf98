# ==============================================================================
# test_match.py  Trim search and spread, known answers
# ==============================================================================

import pytest

from ledra.match import arguments, codes_for_seed, parse_codes, parse_step, spread_pct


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
