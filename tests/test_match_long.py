# ==============================================================================
# test_match_long.py  Long match run report reader
# ==============================================================================
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "match_long_report.py"
spec = importlib.util.spec_from_file_location("match_long_report", SCRIPT)
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + text)
    return path


def test_samples_keep_their_own_values(tmp_path):
    path = write(tmp_path, "match_trimmed,tt sample 2,0.30,%,schematic\n"
                           "match_trimmed,tt sample 1,0.10,%,schematic\n"
                           "match_untrimmed,tt sample 1,1.50,%,schematic\n"
                           "match_untrimmed,tt sample 2,0.70,%,schematic\n")
    trimmed, untrimmed = report.read_spreads(path)
    assert trimmed == {1: 0.10, 2: 0.30}
    assert untrimmed == {1: 1.50, 2: 0.70}


def test_unpaired_sample_fails(tmp_path):
    path = write(tmp_path, "match_trimmed,tt sample 1,0.10,%,schematic\n")
    with pytest.raises(ValueError):
        report.read_spreads(path)


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, "match_trimmed,tt sample 1,abc,%,schematic\n"
                           "match_untrimmed,tt sample 1,1.0,%,schematic\n")
    with pytest.raises(ValueError):
        report.read_spreads(path)


def test_held_reads_keep_four_values_a_sample(tmp_path):
    path = write(tmp_path, "".join(f"match_held,tt sample {s},{v},%,schematic\n"
                                   for s, values in ((2, (0.1, 0.3, 0.2, 0.25)), (1, (0.05, 0.07, 0.04, 0.06)))
                                   for v in values))
    held = report.read_per_sample(path, "match_held", 4)
    assert held == {1: [0.05, 0.07, 0.04, 0.06], 2: [0.1, 0.3, 0.2, 0.25]}
    assert max(held[2]) == 0.3 and max(held[1]) == 0.07


def test_held_reads_with_a_condition_missing_fail(tmp_path):
    path = write(tmp_path, "match_held,tt sample 1,0.1,%,schematic\n" * 3)
    with pytest.raises(ValueError, match="not 4"):
        report.read_per_sample(path, "match_held", 4)


def test_missing_row_fails(tmp_path):
    path = write(tmp_path, "match_trimmed,tt sample 1,0.10,%,schematic\n")
    with pytest.raises(ValueError, match="fs_mismatch"):
        report.read_per_sample(path, "fs_mismatch", 1)
