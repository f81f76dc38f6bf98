# ==============================================================================
# test_waveform.py  Tests of the wrdata and raw readers
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from ledra.waveform import WaveformError, read_raw, read_wrdata

CASES = Path(__file__).parent / "cases"


# ------------------------------------------------------------------------------
# Clean tables
# ------------------------------------------------------------------------------

def test_transient_vectors_by_name():
    wave = read_wrdata(CASES / "tran_ok.txt")
    assert wave.scale_name == "time"
    assert wave.names == ["time", "v(ramp)", "v(out)"]
    assert len(wave) == 41
    assert wave.scale[-1] == pytest.approx(4e-6)
    np.testing.assert_allclose(wave["v(ramp)"], 2e6 * wave["time"], rtol=1e-7)
    assert wave["v(out)"][0] == pytest.approx(0.9)


def test_complex_columns_join():
    wave = read_wrdata(CASES / "ac_ok.txt")
    assert wave.names == ["frequency", "v(loop)", "v(ref)"]
    loop = wave["v(loop)"]
    assert np.iscomplexobj(loop)
    expected = 100 / (1 + 1j * wave.scale / 1e4)
    np.testing.assert_allclose(loop, expected, rtol=1e-7)
    assert not np.iscomplexobj(wave["v(ref)"])


# ------------------------------------------------------------------------------
# Broken input
# ------------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("name, message", [
    ("empty.txt",       "empty"),
    ("header_only.txt", "no data"),
    ("no_names.txt",    "wr_vecnames"),
    ("garbled.txt",     "line 7 is not a row of numbers"),
    ("short_row.txt",   "line 6 has 2 columns"),
])
def test_broken_table(name, message):
    with pytest.raises(WaveformError, match=message):
        read_wrdata(CASES / name)


def test_missing_vector():
    wave = read_wrdata(CASES / "tran_ok.txt")
    assert "v(in)" not in wave
    with pytest.raises(WaveformError, match=r"no vector 'v\(in\)'"):
        wave["v(in)"]


def test_scale_running_backwards(tmp_path):
    path = tmp_path / "backwards.txt"
    path.write_text(" time v(a)\n 0.0 0.0\n 2e-9 1.0\n 1e-9 0.5\n")
    with pytest.raises(WaveformError, match="backwards"):
        read_wrdata(path)


def test_nan_in_table(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text(" time v(a)\n 0.0 0.0\n 1e-9 nan\n")
    with pytest.raises(WaveformError, match="nan"):
        read_wrdata(path)


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------

def test_raw_case_read():
    vectors = read_raw(CASES / "jitter_noise_ok.raw")
    assert len(vectors) == 8
    assert vectors["frequency"] == pytest.approx([1e2, 1e4, 1e6])
    assert vectors["onoise_spectrum"] == pytest.approx([5e-12] * 3)
    flicker = vectors["onoise.m.xdut.xopamp.xload_o.msky130_fd_pr__nfet_01v8_lvt.1overf"]
    assert flicker == pytest.approx([3e-12, 3e-13, 3e-14])


def test_binary_raw_matches_ascii(tmp_path):
    vectors = read_raw(CASES / "jitter_noise_ok.raw")
    names = list(vectors)
    header = ["Title: Ledra jitter", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", "No. Points: 3", "Variables:"]
    header += [f"\t{i}\t{name}\tvoltage-density" for i, name in enumerate(names)]
    table = np.column_stack([vectors[name] for name in names]).astype("<f8")
    path = tmp_path / "noise.raw"
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.tobytes())
    again = read_raw(path)
    assert all(again[name] == pytest.approx(vectors[name]) for name in names)

    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(WaveformError, match="bytes"):
        read_raw(path)


@pytest.mark.parametrize("name, message", [
    ("jitter_noise_truncated.raw", "fields of values"),
    ("jitter_noise_garbled.raw",   "could not convert"),
    ("jitter_log_ok.txt",          "header ends"),
    ("jitter_missing.raw",         "no such file"),
])
def test_broken_raw(name, message):
    with pytest.raises(WaveformError, match=message):
        read_raw(CASES / name)


def test_complex_raw_refused(tmp_path):
    text = (CASES / "jitter_noise_ok.raw").read_text().replace("Flags: real", "Flags: complex")
    path = tmp_path / "complex.raw"
    path.write_text(text)
    with pytest.raises(WaveformError, match="complex"):
        read_raw(path)
