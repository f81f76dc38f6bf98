# ==============================================================================
# test_crossings_table.py  Judging and reading of the crossing table
# ==============================================================================

import importlib.util
import shutil
from pathlib import Path

import pytest

from ledra.measure import MeasureError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("crossings_table", ROOT / "scripts" / "crossings_table.py")
table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table)

LOWER = {"name": "pair_drain", "min": 0.2, "locked": False, "reason": "design target, headroom"}
UPPER = {"name": "comparator_delay", "max": 20, "locked": False, "reason": "the specification's delay"}
BOTH = {"name": "dac_dnl", "min": -0.5, "max": 0.5, "locked": False, "reason": "design target, monotonic"}


# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("values", [[0.3, 0.1], [0.1, 0.3]])
def test_lower_limit_picks_smallest(values):
    assert table.judge(LOWER, values) == (0.1, False)


@pytest.mark.parametrize("values", [[9.0, 21.0], [21.0, 9.0]])
def test_upper_limit_picks_largest(values):
    assert table.judge(UPPER, values) == (21.0, False)


@pytest.mark.parametrize("values", [[-0.2, 0.4], [0.4, -0.2]])
def test_two_sided_limit_picks_nearest_bound(values):
    assert table.judge(BOTH, values) == (0.4, True)


def test_value_on_the_limit_is_met():
    assert table.judge(UPPER, [20.0]) == (20.0, True)


def test_no_value_fails():
    with pytest.raises(MeasureError):
        table.judge(UPPER, [])


def test_limit_sources():
    assert table.source(LOWER) == "design target"
    assert table.source(UPPER) == "specification"
    assert table.source(dict(LOWER, locked=True)) == "specification"


# ------------------------------------------------------------------------------
# Reading runs
# ------------------------------------------------------------------------------
def run_folder(tmp_path, case):
    folder = tmp_path / "spec"
    folder.mkdir()
    shutil.copy(CASES / case, folder / "values.csv")
    return tmp_path


def test_values_are_grouped_by_row(tmp_path):
    values, date = table.read_values(run_folder(tmp_path, "values_ok.csv"))
    assert values["comparator_delay"] == [9.1, 12.4]
    assert values["pair_drain"] == [0.274421]
    assert len(date) == 10


def test_garbled_values_fail(tmp_path):
    with pytest.raises(MeasureError):
        table.read_values(run_folder(tmp_path, "values_garbled.csv"))


def test_missing_values_fail(tmp_path):
    with pytest.raises(MeasureError):
        table.read_values(tmp_path)


def test_run_without_figures_is_a_miss(tmp_path):
    rows = {"core": [dict(UPPER, figure="core.delay_ns", about="delay", unit="ns")]}
    records = table.results(tmp_path, rows)
    assert records and all(record["value"] is None and not record["met"] for record in records)


def test_main_fails_without_runs(tmp_path):
    document = tmp_path / "crossings.rst"
    assert table.main([str(tmp_path), str(document), "--config", str(ROOT / "bench" / "crossings.toml")]) == 1
    assert "no figure" in document.read_text()
