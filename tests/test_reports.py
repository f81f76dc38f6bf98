# ==============================================================================
# test_reports.py  Datasheet curves and model records, known answers
# ==============================================================================

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import datasheet_plots  # noqa: E402
import model_report  # noqa: E402
from ledra import model  # noqa: E402
from ledra.model_bench import BLOCKS  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_supply_values_by_temperature():
    shifts = datasheet_plots.supply_values(CASES / "values_supply.csv")
    assert shifts == {-40.0: 0.185, 27.0: 0.135, 105.0: 0.086}


def test_supply_values_refuse_missing_rows_and_temperatures(tmp_path):
    empty = tmp_path / "values.csv"
    empty.write_text("row,where,value,unit,netlist\ninl,tt,0.2,%,schematic\n")
    with pytest.raises(ValueError, match="no supply_shift"):
        datasheet_plots.supply_values(empty)
    empty.write_text("row,where,value,unit,netlist\nsupply_shift,ss_cold,0.2,%,schematic\n")
    with pytest.raises(ValueError, match="no temperature"):
        datasheet_plots.supply_values(empty)


def record(folder, corner, parameters, offsets=(0.0, 0.0, 0.0, 0.0)):
    path = folder / corner / "spec" / "model" / corner
    path.mkdir(parents=True)
    inputs = [0.10, 0.1875, 0.275, 0.3625, 0.45]
    measured = [float(model.frequency(parameters, v)) * 1.001 for v in inputs]
    path.joinpath("model_parameters.json").write_text(json.dumps({
        "parameters": parameters.as_dict(), "v_os": dict(zip("abcd", offsets)),
        "corner": corner, "vdd": 1.8, "temp": 27.0,
        "netlists": {**{block: "schematic" for block in BLOCKS}, "ledra_osc": "extracted by Magic"},
        "inputs": inputs, "transistors_hz": measured}))


def test_model_records_from_known_parameters(tmp_path):
    record(tmp_path, "tt", model.TYPICAL, (0.0, 2e-3, -1e-3, 1e-3))
    result = model_report.figures(model_report.load(tmp_path, "tt"))
    # transistors 0.1 % above the model everywhere
    assert result["error_pct"] == pytest.approx(0.1, rel=0.02)
    assert result["monotonic"]
    assert 0.24 < result["lsb_min"] <= result["lsb_max"] < 0.27
    assert result["untrimmed_pct"] > result["trimmed_pct"]
    assert result["codes"]["b"] > result["codes"]["d"] > result["codes"]["a"] > result["codes"]["c"]


def test_model_records_refuse_a_missing_or_garbled_run(tmp_path):
    with pytest.raises(ValueError):
        model_report.load(tmp_path, "tt")
    path = tmp_path / "tt" / "spec" / "model" / "tt"
    path.mkdir(parents=True)
    path.joinpath("model_parameters.json").write_text(
        '{"corner": "tt", "vdd": 1.8, "temp": 27, "netlists": {}, "parameters": {}}')
    with pytest.raises(ValueError, match="v_os"):
        model_report.load(tmp_path, "tt")


def test_model_records_refuse_three_channels(tmp_path):
    record(tmp_path, "tt", model.TYPICAL, (0.0, 2e-3, -1e-3))
    with pytest.raises(ValueError, match="channel d"):
        model_report.load(tmp_path, "tt")
