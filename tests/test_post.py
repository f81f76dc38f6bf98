# ==============================================================================
# test_post.py  Testbench post-processing on written waveforms
# ==============================================================================

import numpy as np
import pytest

from ledra import post
from ledra.measure import MeasureError
from ledra.waveform import WaveformError

VDD = 1.8


def square(time, segments):
    """fout for (start, stop, frequency) segments, rising through vdd/2 at
    each period start. A sine keeps the crossings exact at coarse samples."""
    fout = np.zeros_like(time)
    for start, stop, freq in segments:
        inside = (time >= start) & (time < stop)
        phase = (time[inside] - start) * freq
        fout[inside] = VDD / 2 * (1 + np.sin(2 * np.pi * phase))
    return fout


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.9e")


def transfer_case(folder, freqs, length=8e-6, drop=None):
    """Six cases of equal length, the case number on v(case) as the deck
    writes it. drop leaves that case out of the record."""
    time = np.arange(0, 0.2e-6 + length * len(freqs), 2e-9)
    bounds = [(0.2e-6 + k * length, 0.2e-6 + (k + 1) * length) for k in range(len(freqs))]
    fout = square(time, [(start, stop, f) for (start, stop), f in zip(bounds, freqs)])
    case = np.clip((time - 0.2e-6) // length, 0, len(freqs) - 1)
    if drop is not None:
        case = np.where(case == drop, drop - 1, case)
    enable = np.where(time >= 0.2e-6, VDD, 0.0)
    write(folder / "transfer.dat", {"time": time, "v(fout)": fout, "v(sel0_s)": np.zeros_like(time),
                                    "v(sel1_s)": np.zeros_like(time), "v(en)": enable, "v(case)": case})


def figures(folder):
    result = post.transfer(folder, VDD)
    return [v for n, v in result if n == "f_fs_mhz"], [v for n, v in result if n == "idle_shift_pct"]


def test_transfer_known_frequencies(tmp_path):
    transfer_case(tmp_path, [1.5e6, 1.2e6, 1.8e6, 1.6e6, 1.809e6, 1.604e6])
    values, shifts = figures(tmp_path)
    assert values == pytest.approx([1.5, 1.2, 1.8, 1.6, 1.809, 1.604], rel=2e-3)
    assert shifts == pytest.approx([0.5, 0.25], rel=0.05)


def test_transfer_channel_order_follows_the_case(tmp_path):
    transfer_case(tmp_path, [1.8e6, 1.6e6, 1.2e6, 1.5e6, 1.203e6, 1.5075e6])
    values, shifts = figures(tmp_path)
    assert values == pytest.approx([1.8, 1.6, 1.2, 1.5, 1.203, 1.5075], rel=2e-3)
    assert shifts == pytest.approx([0.25, 0.5], rel=0.05)


def test_transfer_slow_case_gives_its_own_frequency(tmp_path):
    # a decode that selects the wrong pair reads far below full scale, and the
    # case's window follows its own period
    transfer_case(tmp_path, [1.5e6, 1.5e6, 1.5e6, 0.33e6, 1.5e6, 1.5e6], length=20e-6)
    values, _ = figures(tmp_path)
    assert values[3] == pytest.approx(0.33, rel=2e-3)


def test_transfer_too_short_fails(tmp_path):
    transfer_case(tmp_path, [1.5e6, 1.2e6, 0.3e6, 0.3e6, 1.5e6, 1.5e6], length=4e-6)
    with pytest.raises(MeasureError):
        post.transfer(tmp_path, VDD)


def test_transfer_missing_case_fails(tmp_path):
    transfer_case(tmp_path, [1.5e6] * 6, drop=5)
    with pytest.raises(MeasureError, match="cases"):
        post.transfer(tmp_path, VDD)


def test_transfer_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        post.transfer(tmp_path, VDD)


def inl_case(folder, channel, bow):
    levels = post.INL_LEVELS
    freqs = [3.33e6 * v * (1 - bow * (v - 0.1) * (0.45 - v) / 0.030625) for v in levels]
    bounds = np.concatenate(([0.0], np.cumsum([8 / f for f in freqs])))
    time = np.arange(0, bounds[-1], 2e-9)
    fout = square(time, [(bounds[i], bounds[i + 1], f) for i, f in enumerate(freqs)])
    stair = np.array(levels)[np.clip(np.searchsorted(bounds, time, side="right") - 1, 0, len(levels) - 1)]
    write(folder / f"inl_{channel}.dat", {"time": time, "v(fout)": fout, "v(stair)": stair,
                                          "v(en)": np.full_like(time, VDD)})


def test_inl_of_straight_and_bowed_lines(tmp_path):
    inl_case(tmp_path, "a", 0.0)
    inl_case(tmp_path, "b", 0.02)
    inl_case(tmp_path, "c", 0.01)
    inl_case(tmp_path, "d", 0.015)
    values = [value for name, value in post.inl(tmp_path, VDD)]
    # the line through the ends is the unbowed one, so the INL is the largest bow
    levels = post.INL_LEVELS
    expected_b = max(0.02 * (v - 0.1) * (0.45 - v) / 0.030625 * v / 0.45 * 100 for v in levels)
    assert values[0] == pytest.approx(0.0, abs=0.05)
    assert values[1] == pytest.approx(expected_b, rel=0.05)
    assert values[2] == pytest.approx(expected_b / 2, rel=0.05)
    assert values[3] == pytest.approx(expected_b * 0.75, rel=0.05)


def test_inl_missing_level_fails(tmp_path):
    for channel in "abcd":
        inl_case(tmp_path, channel, 0.0)
    text = (tmp_path / "inl_b.dat").read_text().splitlines()
    (tmp_path / "inl_b.dat").write_text("\n".join(text[: len(text) // 2]) + "\n")
    with pytest.raises(MeasureError):
        post.inl(tmp_path, VDD)


def startup_case(folder, name, periods, origin_column=None):
    time = [0.0]
    edges = np.cumsum(periods) + 1e-6
    time = np.arange(0, edges[-1] + 0.2e-6, 2e-9)
    fout = np.zeros_like(time)
    for start, stop in zip(edges[:-1], edges[1:]):
        fout[(time >= start) & (time < start + (stop - start) / 2)] = VDD
    enable = np.where(time >= 0.5e-6, VDD, 0.0)
    vref = np.full_like(time, 0.5) if origin_column is None else np.where(time >= origin_column, 0.5, 0.0)
    write(folder / f"startup_{name}.dat", {"time": time, "v(fout)": fout, "v(en)": enable, "v(vref)": vref})


def test_startup_counts_unsettled_periods(tmp_path):
    settled = [1e-6] * 10
    startup_case(tmp_path, "low", [1.5e-6, 1.2e-6] + settled)
    startup_case(tmp_path, "full", [0.5e-6] + settled)
    startup_case(tmp_path, "vref", [0.3e-6, 2e-6] + settled, origin_column=2.0e-6)
    startup_case(tmp_path, "preset", settled)
    values = [value for name, value in post.startup(tmp_path, VDD)]
    # low: en at 0.5 us, edges from 1.0 us; settled from the third edge at 3.7 us
    assert values[0] == pytest.approx(3.2, abs=0.01)
    assert values[1] == pytest.approx(1.0, abs=0.01)
    assert values[3] == pytest.approx(1.0 + 1.0, abs=0.01)


def test_supply_shift(tmp_path):
    time = np.arange(0, 12e-6, 2e-9)
    for case, freq in (("full", 1.5e6), ("low", 1.0e6), ("high", 1.006e6)):
        write(tmp_path / f"supply_{case}.dat", {"time": time, "v(fout)": square(time, [(0.2e-6, 12e-6, freq)]),
                                                "v(en)": np.where(time > 0.1e-6, VDD, 0.0)})
    (name, value), = post.supply(tmp_path, VDD)
    assert value == pytest.approx(0.4, rel=0.02)
    write(tmp_path / "supply_low.dat", {"time": time, "v(fout)": square(time, [(0.2e-6, 12e-6, 1.006e6)]),
                                        "v(en)": np.where(time > 0.1e-6, VDD, 0.0)})
    write(tmp_path / "supply_high.dat", {"time": time, "v(fout)": square(time, [(0.2e-6, 12e-6, 1.0e6)]),
                                         "v(en)": np.where(time > 0.1e-6, VDD, 0.0)})
    (name, value), = post.supply(tmp_path, VDD)
    assert value == pytest.approx(0.4, rel=0.02)


def test_main_rejects_unknown_bench(capsys):
    assert post.main(["post", "nobench"]) == 2
