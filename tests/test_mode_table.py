# ==============================================================================
# test_mode_table.py  Reading and judging of the mode-change table
# ==============================================================================

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
CONFIG = ROOT / "bench" / "modes.toml"

spec = importlib.util.spec_from_file_location("mode_table", ROOT / "scripts" / "mode_table.py")
table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table)

ROW = {"name": "c_to_d_settle", "figure": "c_to_d.periods", "max": 5, "about": "C to D"}


def values(folder, lines):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return folder


def fill(build, rows, figures):
    """A run folder for every bench and corner, each with its one figure."""
    for bench, row in rows.items():
        for corner in table.CORNERS:
            value = figures.get((bench, corner), 1.0)
            values(build / bench / corner, [f"{row['name']},{corner},{value},periods,schematic"])


@pytest.fixture(scope="module")
def config():
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        return table.load(CONFIG)


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------
def test_every_bench_runs_at_every_corner(config):
    _, _, rows = config
    assert len(rows) == 7
    assert len(table.runs(rows)) == 7 * 4
    assert {corner for _, corner in table.runs(rows)} == {"tt", "ss_cold", "ss_hot", "ff_hot"}


def test_bench_without_a_row_fails(tmp_path):
    text = CONFIG.read_text()
    cut = text.index('[[spec]]\nname   = "trim_write_settle"')
    (tmp_path / "modes.toml").write_text(text[:cut].replace(
        'include = "signoff/ledra.limits.toml"', f'include = "{ROOT / "signoff" / "ledra.limits.toml"}"'))
    with pytest.raises(table.TableError):
        table.load(tmp_path / "modes.toml")


# ------------------------------------------------------------------------------
# Reading runs
# ------------------------------------------------------------------------------
def test_value_is_read_at_its_corner(tmp_path):
    folder = values(tmp_path, ["c_to_d_settle,tt,0.7,periods,schematic",
                               "c_to_d_settle,ss_hot,5.4,periods,schematic"])
    assert table.read_value(folder, ROW, "ss_hot")[0] == 5.4
    assert table.read_value(folder, ROW, "tt")[0] == 0.7


def test_value_at_another_corner_fails(tmp_path):
    folder = values(tmp_path, ["c_to_d_settle,tt,0.7,periods,schematic"])
    with pytest.raises(table.TableError):
        table.read_value(folder, ROW, "ff_hot")


@pytest.mark.parametrize("value", ["0.7x", "nan", ""])
def test_garbled_value_fails(tmp_path, value):
    folder = values(tmp_path, [f"c_to_d_settle,tt,{value},periods,schematic"])
    with pytest.raises(table.TableError):
        table.read_value(folder, ROW, "tt")


def test_garbled_table_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    shutil.copy(CASES / "garbled.txt", tmp_path / "spec" / "values.csv")
    with pytest.raises(table.TableError):
        table.read_value(tmp_path, ROW, "tt")


def test_missing_table_fails(tmp_path):
    with pytest.raises(table.TableError):
        table.read_value(tmp_path, ROW, "tt")


# ------------------------------------------------------------------------------
# Judging and the document
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("value, met", [(4.99, True), (5.0, True), (5.01, False)])
def test_limit_is_a_maximum(tmp_path, config, value, met):
    _, _, rows = config
    fill(tmp_path, rows, {("d_to_a", "ss_hot"): value})
    record, = [record for record in table.results(tmp_path, rows)
               if (record["bench"], record["corner"]) == ("d_to_a", "ss_hot")]
    assert (record["value"], record["met"]) == (value, met)


def test_miss_is_listed_and_met_cases_are_not(tmp_path, config):
    corners, cells, rows = config
    fill(tmp_path, rows, {("pass_a_low", "ss_cold"): 6.25})
    document = tmp_path / "modes.rst"
    table.write_document(table.results(tmp_path, rows), corners, cells, rows, document)
    misses = document.read_text().split("4. Misses")[1]
    assert "pass_a_low  ss_cold  6.25" in misses
    assert "pass_d_high" not in misses
    assert "extracted ledra_osc" in document.read_text()


def test_all_met_says_so(tmp_path, config):
    corners, cells, rows = config
    fill(tmp_path, rows, {})
    document = tmp_path / "modes.rst"
    table.write_document(table.results(tmp_path, rows), corners, cells, rows, document)
    assert "No case missed the limit." in document.read_text()


def test_main_fails_on_a_missing_run(tmp_path, config, monkeypatch):
    _, _, rows = config
    fill(tmp_path, rows, {})
    shutil.rmtree(tmp_path / "trim_write" / "ff_hot")
    document = tmp_path / "modes.rst"
    monkeypatch.chdir(ROOT)
    assert table.main([str(tmp_path), str(document)]) == 1
    assert "trim_write  ff_hot  no figure" in document.read_text().split("4. Misses")[1]


def test_main_passes_a_full_set_with_a_miss(tmp_path, config, monkeypatch):
    _, _, rows = config
    fill(tmp_path, rows, {("c_to_d", "tt"): 7.5})
    monkeypatch.chdir(ROOT)
    assert table.main([str(tmp_path), str(tmp_path / "modes.rst")]) == 0
