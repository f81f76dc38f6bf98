# ==============================================================================
# test_jitter.py  Noise-to-jitter arithmetic and noise output, known answers
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from ledra import jitter
from ledra.jitter import JitterError, Ramp

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

CURRENT = 3.5e-6
CAP = 10e-12
MIRROR_INPUT = "m.xdut.xmirror.xmi1.msky130_fd_pr__pfet_01v8_lvt"
MIRROR_OUTPUT = "m.xdut.xmirror.xma1.msky130_fd_pr__pfet_01v8_lvt"
INPUT_DEVICE = "m.xosc.x25.msky130_fd_pr__pfet_01v8_lvt"


def noise_run(freq, devices, flicker=None):
    """Vectors of a noise run whose devices have the given power densities."""
    flicker = flicker or {}
    vectors = {"frequency": freq}
    for name, power in devices.items():
        vectors[f"onoise.{name}"] = np.sqrt(power)
        vectors[f"onoise.{name}.1overf"] = np.sqrt(flicker.get(name, np.zeros_like(freq)))
    vectors["onoise_spectrum"] = np.sqrt(sum(devices.values()))
    return vectors


def current_sigma(vectors, ramp):
    return np.sqrt(jitter.summed(jitter.current_part(vectors, ramp)).total)


# ------------------------------------------------------------------------------
# Ramp
# ------------------------------------------------------------------------------
def test_ramp_duration_and_period():
    ramp = Ramp(CURRENT, CAP, 0.5, 15e-9)
    assert ramp.slope == pytest.approx(0.35e6)
    assert ramp.duration == pytest.approx(0.5 / 0.35e6)
    assert ramp.period == pytest.approx(2 * (0.5 / 0.35e6 + 15e-9))


# ------------------------------------------------------------------------------
# Current noise
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("delay", [0.0, 15e-9])
@pytest.mark.parametrize("device", [MIRROR_INPUT, MIRROR_OUTPUT])
def test_white_current_integrates_over_both_ramps(delay, device):
    # white noise S over two ramps of tau each: sigma^2 = S * 2 tau / 2 / I^2
    ramp = Ramp(CURRENT, CAP, 0.5, delay)
    freq = np.logspace(2, 8, 61)
    density = 1e-23
    vectors = noise_run(freq, {device: np.full_like(freq, density)})
    expected = np.sqrt(density * ramp.duration) / CURRENT
    assert current_sigma(vectors, ramp) == pytest.approx(expected, rel=0.01)


def test_common_and_branch_noise_differ_for_flicker():
    ramp = Ramp(CURRENT, CAP, 0.5, 0.0)
    freq = np.logspace(2, 8, 61)
    power = 1e-18 / freq
    common = noise_run(freq, {MIRROR_INPUT: power}, {MIRROR_INPUT: power})
    branch = noise_run(freq, {MIRROR_OUTPUT: power}, {MIRROR_OUTPUT: power})
    assert current_sigma(common, ramp) > 1.05 * current_sigma(branch, ramp)


def test_flicker_current_over_adjacent_periods():
    # K/f over a window of one period T, differenced: sigma^2 = 2 ln2 K T^2 / I^2
    ramp = Ramp(CURRENT, CAP, 0.5, 0.0)
    freq = np.logspace(2, 8, 61)
    flicker = 1e-18 / freq
    vectors = noise_run(freq, {MIRROR_INPUT: flicker}, {MIRROR_INPUT: flicker})
    parts = jitter.current_part(vectors, ramp)
    expected = np.sqrt(2 * np.log(2) * 1e-18) * ramp.period / CURRENT
    assert np.sqrt(parts["xmirror.xmi1"].flicker) == pytest.approx(expected, rel=0.01)
    assert parts["xmirror.xmi1"].white == pytest.approx(0.0, abs=1e-6 * parts["xmirror.xmi1"].flicker)


def test_white_and_flicker_parts_add():
    ramp = Ramp(CURRENT, CAP)
    freq = np.logspace(2, 8, 61)
    white = np.full_like(freq, 4e-24)
    flicker = 1e-18 / freq
    both = jitter.current_part(noise_run(freq, {MIRROR_INPUT: white + flicker}, {MIRROR_INPUT: flicker}), ramp)
    alone = jitter.current_part(noise_run(freq, {MIRROR_INPUT: white}), ramp)
    slow = jitter.current_part(noise_run(freq, {MIRROR_INPUT: flicker}, {MIRROR_INPUT: flicker}), ramp)
    assert both["xmirror.xmi1"].white == pytest.approx(alone["xmirror.xmi1"].total, rel=1e-6)
    assert both["xmirror.xmi1"].flicker == pytest.approx(slow["xmirror.xmi1"].total, rel=1e-6)


def test_independent_parts_add_in_power():
    assert jitter.jitter_pct(3.0 ** 2 + 4.0 ** 2, 100.0) == pytest.approx(5.0)
    with pytest.raises(JitterError):
        jitter.jitter_pct(-1.0, 100.0)
    with pytest.raises(JitterError):
        jitter.jitter_pct(1.0, 0.0)


# ------------------------------------------------------------------------------
# Comparator noise
# ------------------------------------------------------------------------------
def comparator_run(density, corner, gain=5000.0):
    freq = np.logspace(2, 9, 141)
    response = gain ** 2 / (1 + (freq / corner) ** 2)
    vectors = noise_run(freq, {INPUT_DEVICE: density * response})
    vectors["inoise_spectrum"] = np.full_like(freq, np.sqrt(density))
    return vectors


def test_white_comparator_noise_at_two_crossings():
    # sigma_v / S at each of two independent crossings a period
    ramp = Ramp(CURRENT, CAP)
    density, corner = (40e-9) ** 2, 10e6
    vectors = comparator_run(density, corner)
    parts, gain = jitter.comparator_part(vectors, ramp)
    sigma_v = np.sqrt(density * np.pi / 2 * corner)
    assert gain == pytest.approx(5000.0, rel=1e-3)
    assert jitter.noise_bandwidth(vectors, gain) == pytest.approx(np.pi / 2 * corner, rel=0.03)
    assert np.sqrt(jitter.summed(parts).total) == pytest.approx(np.sqrt(2) * sigma_v / ramp.slope, rel=0.03)


def test_comparator_gain_must_be_flat_at_the_low_end():
    vectors = comparator_run((40e-9) ** 2, 10e6)
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * (1 + 0.1 * (vectors["frequency"] < 300))
    with pytest.raises(JitterError, match="not flat"):
        jitter.low_frequency_gain(vectors)
    del vectors["inoise_spectrum"]
    with pytest.raises(JitterError):
        jitter.low_frequency_gain(vectors)


# ------------------------------------------------------------------------------
# Noise output
# ------------------------------------------------------------------------------
def test_raw_case_read_and_split():
    vectors = jitter.read_raw(CASES / "jitter_noise_ok.raw")
    assert vectors["frequency"] == pytest.approx([1e2, 1e4, 1e6])
    devices = jitter.device_spectra(vectors)
    names = {jitter.instance_of(device): device for device in devices}
    assert sorted(names) == ["xopamp.xload_o", "xvi.xr1"]
    power, flicker = devices[names["xopamp.xload_o"]]
    assert power == pytest.approx([16e-24] * 3)
    assert flicker == pytest.approx([9e-24, 9e-26, 9e-28])
    assert devices[names["xvi.xr1"]][1] == pytest.approx([0.0] * 3)


def test_binary_raw_matches_ascii(tmp_path):
    vectors = jitter.read_raw(CASES / "jitter_noise_ok.raw")
    names = list(vectors)
    header = ["Title: Ledra jitter", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", "No. Points: 3", "Variables:"]
    header += [f"\t{i}\t{name}\tvoltage-density" for i, name in enumerate(names)]
    table = np.column_stack([vectors[name] for name in names]).astype("<f8")
    path = tmp_path / "noise.raw"
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.tobytes())
    again = jitter.read_raw(path)
    assert all(again[name] == pytest.approx(vectors[name]) for name in names)

    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(JitterError, match="bytes"):
        jitter.read_raw(path)


@pytest.mark.parametrize("case", ["jitter_noise_truncated.raw", "jitter_noise_garbled.raw",
                                  "jitter_log_ok.txt", "jitter_missing.raw"])
def test_garbled_or_missing_raw_fails(case):
    with pytest.raises(JitterError):
        jitter.read_raw(CASES / case)


def test_noise_run_without_total_fails():
    vectors = jitter.read_raw(CASES / "jitter_noise_no_total.raw")
    with pytest.raises(JitterError, match="onoise_spectrum"):
        jitter.device_spectra(vectors)


def test_devices_must_add_up_to_total():
    vectors = jitter.read_raw(CASES / "jitter_noise_ok.raw")
    del vectors["onoise_r.xdut.xvi.xr1.x0.rbody"]
    del vectors["onoise_r.xdut.xvi.xr1.x0.rbody_thermal"]
    with pytest.raises(JitterError, match="miss"):
        jitter.device_spectra(vectors)


def test_r1_share_and_silent_r1():
    ramp = Ramp(CURRENT, CAP)
    vectors = jitter.read_raw(CASES / "jitter_noise_ok.raw")
    parts = jitter.current_part(vectors, ramp, "xdut")
    assert jitter.r1_variance(parts) / jitter.summed(parts).total == pytest.approx(9 / 25, rel=0.01)

    silent = dict(vectors)
    for name in ("onoise_r.xdut.xvi.xr1.x0.rbody", "onoise_r.xdut.xvi.xr1.x0.rbody_thermal"):
        silent[name] = np.zeros(3)
    silent["onoise_spectrum"] = vectors["onoise.m.xdut.xopamp.xload_o.msky130_fd_pr__nfet_01v8_lvt"]
    with pytest.raises(JitterError, match="no noise"):
        jitter.r1_variance(jitter.current_part(silent, ramp, "xdut"))

    for name in ("onoise_r.xdut.xvi.xr1.x0.rbody", "onoise_r.xdut.xvi.xr1.x0.rbody_thermal"):
        del silent[name]
    with pytest.raises(JitterError, match="missing"):
        jitter.r1_variance(jitter.current_part(silent, ramp, "xdut"))


def test_values_from_log():
    values = jitter.read_values((CASES / "jitter_log_ok.txt").read_text(), ["ramp_current", "timing_cap"])
    assert values == {"ramp_current": pytest.approx(3.549511e-06), "timing_cap": pytest.approx(1.036279e-11)}


@pytest.mark.parametrize("case", ["jitter_log_missing.txt", "jitter_log_garbled.txt"])
def test_values_missing_or_garbled_fail(case):
    with pytest.raises(JitterError):
        jitter.read_values((CASES / case).read_text(), ["ramp_current", "timing_cap"])


# ------------------------------------------------------------------------------
# Names and contributors
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("device,prefix,instance", [
    ("r.xdut.xcore.xanalog.xvi.xr1.x0.rbody", "xdut.xcore.xanalog", "xvi.xr1"),
    ("r.xdut.xcore.xanalog.xvi.xr1.x0.rhead", "xdut.xcore.xanalog", "xvi.xr1"),
    ("m.xdut.xcore.xanalog.xmirror.xma1.msky130_fd_pr__pfet_01v8_lvt", "xdut.xcore.xanalog", "xmirror.xma1"),
    ("m.xosc.x25.msky130_fd_pr__pfet_01v8_lvt", "", "xosc.x25"),
    ("rin_a", "xdut.xcore", "rin_a"),
])
def test_instance_names(device, prefix, instance):
    assert jitter.instance_of(device, prefix) == instance


def test_contributors_ranked_in_either_order():
    small, large = jitter.Part(1.0, 0.0), jitter.Part(2.0, 1.0)
    for parts in ({"a": small, "b": large}, {"b": large, "a": small}):
        assert jitter.ranked(parts, 4.0) == [("b", 75.0), ("a", 25.0)]


def test_extracted_fingers_share_a_label():
    netlist = ("* cells\n.subckt ledra_osc ich1 ich2 vref\n"
               "X1 stage vref tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5\n"
               "X16 tail vref stage vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5\n"
               "R3 c2 ich2 sky130_fd_pr__res_generic_m3 w=2 l=2\n.ends ledra_osc\n")
    described = jitter.extracted_devices(netlist)
    parts = {"xosc.x1": jitter.Part(1.0), "xosc.x16": jitter.Part(2.0), "xosc.r3": jitter.Part(0.5)}
    ranking = jitter.ranked(parts, 3.5, lambda instance: jitter.label(instance, described))
    assert ranking[0] == ("xosc[g=vref stage/tail]", pytest.approx(300 / 3.5))
    assert ranking[1][0] == "xosc.r3"


# ------------------------------------------------------------------------------
# Netlists and decks
# ------------------------------------------------------------------------------
OSC = ".subckt ledra_osc ich1 ich2 vref active active_b vbcmp fout vdd vss\n.ends ledra_osc\n"


@pytest.mark.parametrize("top,prefix,parent", [
    (".subckt ledra vdd vss\nxcore vdd vss ledra_core\n.ends ledra\n"
     ".subckt ledra_core vdd vss\nxosc ia ib vref active active_b vbcmp fout vdd vss ledra_osc\n"
     "cw_ich1 ia vss 40f\n.ends ledra_core\n", "xdut.xcore", "ledra_core"),
    (".subckt ledra vdd vss\nxcore vdd vss ledra_core\n.ends ledra\n"
     ".subckt ledra_core vdd vss\nxanalog vdd vss\n+ ledra_analog\n.ends ledra_core\n"
     ".subckt ledra_analog vdd vss\nxosc ia ib vref active active_b vbcmp fout vdd vss ledra_osc\n"
     "cw_ich1 ia vss 40f\n.ends ledra_analog\n", "xdut.xcore.xanalog", "ledra_analog"),
])
def test_core_located_at_any_depth(top, prefix, parent):
    core = jitter.locate_core(top, OSC)
    assert (core.prefix, core.parent) == (prefix, parent)
    assert core.net("ich1") == f"{prefix}.ia"
    assert core.node("q") == f"{prefix}.xosc.q"
    assert jitter.wire_loads(top, parent, {"ia"}) == ["cw_ich1 ia 0 40f"]


def test_core_missing_fails():
    with pytest.raises(JitterError):
        jitter.locate_core(".subckt ledra vdd vss\n.ends ledra\n", OSC)
    with pytest.raises(JitterError):
        jitter.locate_core(".subckt ledra vdd\nxosc a b c ledra_osc\n.ends ledra\n", OSC)


def test_project_top_reaches_the_core():
    top = (ROOT / "spice" / "ledra.spice").read_text()
    core = jitter.locate_core(top, (ROOT / "spice" / "ledra_osc.spice").read_text())
    assert core.prefix.startswith("xdut.")
    assert core.nets["ich1"] == "ich1" and core.nets["ich2"] == "ich2"


def test_decks_run_without_klu_on_one_thread():
    core = jitter.Core("xdut.xcore", "ledra_core", "xosc", {"ich1": "ich1", "ich2": "ich2"})
    current = "\n".join(jitter.current_deck("h.spice", "c.spice", "t.spice", core))
    comparator = "\n".join(jitter.comparator_deck("h.spice", "c.spice", []))
    for deck in (current, comparator):
        assert "klu" not in deck.lower()
        assert "set num_threads=1" in deck
    assert "vsense    hold1     xdut.xcore.ich1 dc 0" in current
    assert "v(xdut.xcore.xosc.q)" in current
    trims = [line for line in current.splitlines() if line.startswith("+ trim")]
    assert trims == ["+ trim_low trim_low trim_low trim_low trim_low trim_high"] * 3
