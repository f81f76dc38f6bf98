# ==============================================================================
# test_step_table.py  Step comparison of the integration-step table
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent

spec = importlib.util.spec_from_file_location("step_table", ROOT / "scripts" / "step_table.py")
step = importlib.util.module_from_spec(spec)
spec.loader.exec_module(step)


def run(name, seed, **figures):
    return dict(name=name, seed=seed, figures={key: [value] for key, value in figures.items()})


# ------------------------------------------------------------------------------
# Fine deck
# ------------------------------------------------------------------------------

def test_fine_deck_halves_the_one_step(tmp_path):
    source, target = tmp_path / "a.sp", tmp_path / "b.sp"
    source.write_text("* deck\n.control\n  tran 2n 1\nlet t_to = t_now + 2n\n.endc\n")
    assert step.fine_deck(source, target) == ("2n", "1n")
    assert target.read_text() == "* deck\n.control\n  tran 1n 1\nlet t_to = t_now + 2n\n.endc\n"


def test_fine_deck_halves_a_finer_step(tmp_path):
    source, target = tmp_path / "a.sp", tmp_path / "b.sp"
    source.write_text("tran 1n 1\n")
    assert step.fine_deck(source, target) == ("1n", "0.5n")
    assert target.read_text() == "tran 0.5n 1\n"


@pytest.mark.parametrize("text", ["tran 2p 1\n", "tran 2n 1\ntran 2n 1\n", "tran 2n 10m\n", ""])
def test_fine_deck_needs_exactly_one_step(tmp_path, text):
    source = tmp_path / "a.sp"
    source.write_text(text)
    with pytest.raises(ValueError):
        step.fine_deck(source, tmp_path / "b.sp")


# ------------------------------------------------------------------------------
# Movement
# ------------------------------------------------------------------------------

def test_movement_is_largest_change_value_by_value():
    assert step.movement([1.0, 2.0, 3.0], [1.0, 2.5, 2.9]) == pytest.approx(0.5)
    assert step.movement([1.0, 2.5, 2.9], [1.0, 2.0, 3.0]) == pytest.approx(0.5)
    # unequal values give a change even where the worst is the same
    assert step.movement([0.1, 0.2], [0.2, 0.1]) == pytest.approx(0.1)


def test_movement_counts_must_agree():
    with pytest.raises(ValueError):
        step.movement([1.0, 2.0], [1.0])


def test_held_shift_in_percent_of_full_scale():
    coarse = [run("s1", "5", full_scale_mhz=1.5, trimmed_a_mhz=1.0, trimmed_b_mhz=1.0, trimmed_c_mhz=1.0,
                  trimmed_d_mhz=1.0)]
    fine = [run("s1", "5", full_scale_mhz=1.49, trimmed_a_mhz=0.997, trimmed_b_mhz=1.0015, trimmed_c_mhz=1.0,
                trimmed_d_mhz=0.999)]
    assert max(step.held_shift(coarse, fine)) == pytest.approx(0.2)
    assert max(step.held_shift(fine, coarse)) == pytest.approx(0.003 / 1.49 * 100)


def test_held_shift_needs_the_same_samples():
    coarse = [run("s1", "5", full_scale_mhz=1.5, trimmed_a_mhz=1.0, trimmed_b_mhz=1.0, trimmed_c_mhz=1.0,
                  trimmed_d_mhz=1.0)]
    fine = [run("s1", "6", full_scale_mhz=1.5, trimmed_a_mhz=1.0, trimmed_b_mhz=1.0, trimmed_c_mhz=1.0,
                trimmed_d_mhz=1.0)]
    with pytest.raises(ValueError):
        step.held_shift(coarse, fine)


# ------------------------------------------------------------------------------
# Reading runs
# ------------------------------------------------------------------------------

def test_read_runs_prefers_post_output(tmp_path):
    folder = tmp_path / "transfer" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("f_fs_mhz = 9\n")
    (folder / "post.log").write_text("f_fs_mhz = 1.50\nf_fs_mhz = 1.49\nidle_shift_pct = 0.02\n")
    runs = step.read_runs(tmp_path / "transfer")
    assert runs[0]["figures"] == {"f_fs_mhz": [1.50, 1.49], "idle_shift_pct": [0.02]}


def test_read_runs_seed_and_codes(tmp_path):
    for sample, seed in (("tt_sample_1", 11), ("tt_sample_2", 12)):
        folder = tmp_path / "match" / sample
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"# seed {seed}\ncode_a = 30\ncode_b = 35\ncode_c = {seed}\n"
                                            f"code_d = {seed + 20}\n")
    runs = step.read_runs(tmp_path / "match")
    assert step.write_codes(runs, tmp_path / "codes.csv") == ["11,30,35,11,31", "12,30,35,12,32"]


@pytest.mark.parametrize("text", ["", "nothing here\n", "f_fs_mhz = fast\n"])
def test_read_runs_garbled_fails(tmp_path, text):
    folder = tmp_path / "transfer" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)
    with pytest.raises((ValueError, FileNotFoundError)):
        step.read_runs(tmp_path / "transfer")


def test_read_runs_missing_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        step.read_runs(tmp_path / "none")


def test_codes_need_a_seed(tmp_path):
    with pytest.raises(ValueError):
        step.write_codes([run("s1", None, code_a=1, code_b=2, code_c=3, code_d=4)], tmp_path / "codes.csv")
