# ==============================================================================
# test_typical.py  Generated typical parameters against their record
# ==============================================================================

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import typical_model  # noqa: E402
from ledra import model  # noqa: E402

RECORD = ROOT / "tests" / "cases" / "model_parameters_tt.json"


def variant(folder, **changes):
    record = json.loads(RECORD.read_text())
    record.update(changes)
    path = folder / "model_parameters.json"
    path.write_text(json.dumps(record))
    return path


def test_committed_module_is_generated_from_the_stored_record(tmp_path):
    out = tmp_path / "typical.py"
    assert typical_model.main([str(RECORD), "--out", str(out)]) == 0
    assert out.read_text() == (ROOT / "ledra" / "typical.py").read_text()


def test_typical_is_the_stored_tt_run():
    record = json.loads(RECORD.read_text())
    assert record["corner"] == "tt"
    assert model.TYPICAL == model.Parameters.from_dict(record["parameters"])
    assert "extracted" in record["netlists"]["ledra_osc"]


def test_header_names_the_record_corner_and_netlists():
    text = typical_model.render(RECORD)
    assert "tests/cases/model_parameters_tt.json" in text
    assert "corner tt (1.8 V, 27 C)" in text
    assert "schematic blocks with ledra_osc extracted by Magic" in " ".join(text.replace("#", " ").split())


def test_missing_or_garbled_record_fails(tmp_path):
    out = tmp_path / "typical.py"
    for path in (tmp_path / "missing.json", ROOT / "tests" / "cases" / "model_parameters_garbled.json"):
        assert typical_model.main([str(path), "--out", str(out)]) == 1
        assert not out.exists()


def test_records_of_another_kind_fail(tmp_path):
    record = json.loads(RECORD.read_text())
    parameters = record["parameters"]
    netlists = record["netlists"]
    cases = {
        "ss_cold": {"corner": "ss_cold"},
        "t_loop1": {"parameters": {k: v for k, v in parameters.items() if k != "t_loop1"}},
        "28 fC": {"parameters": {**parameters, "q_inj": "28 fC"}},
        "nan": {"parameters": {**parameters, "c": "nan"}},
        "ledra_osc": {"netlists": {k: v for k, v in netlists.items() if k != "ledra_osc"}},
    }
    for reason, changes in cases.items():
        with pytest.raises(ValueError, match=reason):
            typical_model.render(variant(tmp_path, **changes))
    path = tmp_path / "model_parameters.json"
    path.write_text("[1, 2, 3]")
    with pytest.raises(ValueError, match="not a model bench record"):
        typical_model.render(path)
