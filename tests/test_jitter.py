# ==============================================================================
# test_jitter.py  Noise-to-jitter arithmetic and noise output, known answers
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from ledra import jitter
from ledra.jitter import GATE_PERIODS, JitterError, Ramp
from ledra.netlist import Placement
from ledra.waveform import read_raw

CASES = Path(__file__).parent / "cases"

CURRENT = 3.5e-6
CAP = 10e-12
FREQ = np.logspace(-1, 8, 91)
MIRROR_INPUT = "m.xdut.xmirror.xmi1.msky130_fd_pr__pfet_01v8_lvt"
MIRROR_OUTPUT = "m.xdut.xmirror.xma1.msky130_fd_pr__pfet_01v8_lvt"
INPUT_DEVICE = "m.xosc.x25.msky130_fd_pr__pfet_01v8_lvt"
BIAS_DEVICE = "m.xbias.x3.msky130_fd_pr__pfet_01v8_lvt"


def noise_run(freq, devices, flicker=None):
    """Vectors of a noise run whose devices have the given power densities."""
    flicker = flicker or {}
    vectors = {"frequency": freq}
    for name, power in devices.items():
        vectors[f"onoise.{name}"] = np.sqrt(power)
        vectors[f"onoise.{name}.1overf"] = np.sqrt(flicker.get(name, np.zeros_like(freq)))
    vectors["onoise_spectrum"] = np.sqrt(sum(devices.values()))
    return vectors


def current_sigma(vectors, ramp, kind="cycle", record=jitter.RECORD):
    return np.sqrt(jitter.summed(jitter.current_part(vectors, ramp, record=record)[kind]).total)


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
@pytest.mark.parametrize("kind", ["period", "cycle"])
@pytest.mark.parametrize("delay", [0.0, 15e-9])
@pytest.mark.parametrize("device", [MIRROR_INPUT, MIRROR_OUTPUT])
def test_white_current_integrates_over_both_ramps(kind, delay, device):
    # white noise S over two ramps of tau each: sigma^2 = S * 2 tau / 2 / I^2
    ramp = Ramp(CURRENT, CAP, 0.5, delay)
    density = 1e-23
    vectors = noise_run(FREQ, {device: np.full_like(FREQ, density)})
    expected = np.sqrt(density * ramp.duration) / CURRENT
    assert current_sigma(vectors, ramp, kind) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("delay", [0.0, 15e-9])
@pytest.mark.parametrize("device", [MIRROR_INPUT, MIRROR_OUTPUT])
def test_white_current_adds_up_over_the_gate(delay, device):
    # N periods add N times the period variance, less the mean of the
    # record's N T / record codes. A mirror output's noise near fout
    # reaches the gate only by folding.
    ramp = Ramp(CURRENT, CAP, 0.5, delay)
    density = 1e-23
    vectors = noise_run(FREQ, {device: np.full_like(FREQ, density)})
    variance = current_sigma(vectors, ramp, "gate") ** 2
    record_mean = 1 - GATE_PERIODS * ramp.period / jitter.RECORD
    expected = jitter.CLOCK * np.sqrt(GATE_PERIODS * density * ramp.duration * record_mean) / CURRENT
    assert jitter.code_counts(variance) == pytest.approx(expected, rel=0.002)


def test_common_and_branch_noise_differ_for_flicker():
    ramp = Ramp(CURRENT, CAP, 0.5, 0.0)
    power = 1e-18 / FREQ
    common = noise_run(FREQ, {MIRROR_INPUT: power}, {MIRROR_INPUT: power})
    branch = noise_run(FREQ, {MIRROR_OUTPUT: power}, {MIRROR_OUTPUT: power})
    assert current_sigma(common, ramp) > 1.05 * current_sigma(branch, ramp)


@pytest.mark.parametrize("record", [0.01, 1.0])
def test_flicker_current_over_a_record(record):
    # K/f over a window of one period T, with no delay:
    # differenced, sigma^2 = 2 ln2 K T^2 / I^2 whatever the record
    # against the record's mean, sigma^2 = ln(record / T) K T^2 / I^2
    ramp = Ramp(CURRENT, CAP, 0.5, 0.0)
    flicker = 1e-18 / FREQ
    vectors = noise_run(FREQ, {MIRROR_INPUT: flicker}, {MIRROR_INPUT: flicker})
    parts = jitter.current_part(vectors, ramp, record=record)
    cycle = parts["cycle"]["xmirror.xmi1"]
    period = parts["period"]["xmirror.xmi1"]
    scale = np.sqrt(1e-18) * ramp.period / CURRENT
    assert np.sqrt(cycle.flicker) == pytest.approx(np.sqrt(2 * np.log(2)) * scale, rel=0.01)
    assert np.sqrt(period.flicker) == pytest.approx(np.sqrt(np.log(record / ramp.period)) * scale, rel=0.01)
    assert cycle.white == pytest.approx(0.0, abs=1e-6 * cycle.flicker)
    assert period.white == pytest.approx(0.0, abs=1e-6 * period.flicker)


def test_flicker_grows_with_the_record_and_white_does_not():
    ramp = Ramp(CURRENT, CAP)
    flicker = 1e-18 / FREQ
    slow = noise_run(FREQ, {MIRROR_INPUT: flicker}, {MIRROR_INPUT: flicker})
    white = noise_run(FREQ, {MIRROR_INPUT: np.full_like(FREQ, 1e-23)})
    short, long = 0.01, 1.0
    assert current_sigma(slow, ramp, "period", long) > 1.2 * current_sigma(slow, ramp, "period", short)
    assert current_sigma(slow, ramp, "gate", long) > 1.2 * current_sigma(slow, ramp, "gate", short)
    assert current_sigma(slow, ramp, "cycle", long) == pytest.approx(current_sigma(slow, ramp, "cycle", short))
    assert current_sigma(white, ramp, "period", long) == pytest.approx(
        current_sigma(white, ramp, "period", short), rel=1e-3)


@pytest.mark.parametrize("kind", jitter.KINDS)
def test_white_and_flicker_parts_add(kind):
    ramp = Ramp(CURRENT, CAP)
    white = np.full_like(FREQ, 4e-24)
    flicker = 1e-18 / FREQ
    both = jitter.current_part(noise_run(FREQ, {MIRROR_INPUT: white + flicker}, {MIRROR_INPUT: flicker}), ramp)
    alone = jitter.current_part(noise_run(FREQ, {MIRROR_INPUT: white}), ramp)
    slow = jitter.current_part(noise_run(FREQ, {MIRROR_INPUT: flicker}, {MIRROR_INPUT: flicker}), ramp)
    assert both[kind]["xmirror.xmi1"].white == pytest.approx(alone[kind]["xmirror.xmi1"].total, rel=1e-6)
    assert both[kind]["xmirror.xmi1"].flicker == pytest.approx(slow[kind]["xmirror.xmi1"].total, rel=1e-6)


def test_independent_parts_add_in_power():
    assert jitter.jitter_pct(3.0 ** 2 + 4.0 ** 2, 100.0) == pytest.approx(5.0)
    assert jitter.code_counts(3e-8 ** 2 + 4e-8 ** 2, 20e6) == pytest.approx(1.0)
    with pytest.raises(JitterError):
        jitter.jitter_pct(-1.0, 100.0)
    with pytest.raises(JitterError):
        jitter.jitter_pct(1.0, 0.0)
    with pytest.raises(JitterError):
        jitter.code_counts(-1.0)


@pytest.mark.parametrize("freq,record,message", [
    (np.logspace(2, 8, 61), jitter.RECORD, "starts"),
    (np.logspace(-1, 5, 61), jitter.RECORD, "stops"),
    (FREQ, 1e-3, "shorter than one gate"),
])
def test_short_noise_run_or_record_fails(freq, record, message):
    vectors = noise_run(freq, {MIRROR_INPUT: np.full_like(freq, 1e-23)})
    with pytest.raises(JitterError, match=message):
        jitter.current_part(vectors, Ramp(CURRENT, CAP), record=record)


# ------------------------------------------------------------------------------
# Comparator noise
# ------------------------------------------------------------------------------
def comparator_run(density, corner, gain=5000.0, device=INPUT_DEVICE, flicker=False):
    freq = np.logspace(-1, 9, 201)
    response = gain ** 2 / (1 + (freq / corner) ** 2)
    power = density / freq if flicker else np.full_like(freq, density)
    vectors = noise_run(freq, {device: power * response}, {device: power * response} if flicker else None)
    vectors["inoise_spectrum"] = np.sqrt(power)
    return vectors


def comparator_sigma(vectors, ramp, kind):
    parts, _ = jitter.comparator_part(vectors, ramp)
    return np.sqrt(jitter.summed(parts[kind]).total)


def test_white_comparator_noise_at_two_crossings():
    # sigma_v / S at each of two independent crossings a period
    ramp = Ramp(CURRENT, CAP)
    density, corner = (40e-9) ** 2, 10e6
    vectors = comparator_run(density, corner)
    parts, gain = jitter.comparator_part(vectors, ramp)
    sigma_v = np.sqrt(density * np.pi / 2 * corner)
    assert gain == pytest.approx(5000.0, rel=1e-3)
    assert jitter.noise_bandwidth(vectors, gain) == pytest.approx(np.pi / 2 * corner, rel=0.03)
    assert jitter.input_noise(vectors, gain) == pytest.approx(sigma_v, rel=0.01)
    for kind in ("period", "cycle"):
        assert np.sqrt(jitter.summed(parts[kind]).total) == pytest.approx(np.sqrt(2) * sigma_v / ramp.slope, rel=0.01)


def test_comparator_crossings_add_up_over_the_gate():
    # Crossings 10 MHz wide are independent from period to period, so N
    # periods hold 2 N of them. Only folding brings them to the gate.
    ramp = Ramp(CURRENT, CAP)
    density, corner = (40e-9) ** 2, 10e6
    sigma_v = np.sqrt(density * np.pi / 2 * corner)
    record_mean = 1 - GATE_PERIODS * ramp.period / jitter.RECORD
    expected = np.sqrt(2 * GATE_PERIODS * record_mean) * sigma_v / ramp.slope
    assert comparator_sigma(comparator_run(density, corner), ramp, "gate") == pytest.approx(expected, rel=0.01)


def test_bias_noise_reaches_both_crossings_alike():
    # slow bias noise moves both crossings together, so it doubles in power
    # over the gate, while broad white bias noise folds into a period as the
    # comparator's own does
    ramp = Ramp(CURRENT, CAP)
    density, corner = (40e-9) ** 2, 10e6
    slow = {device: comparator_sigma(comparator_run(1e-12, corner, device=device, flicker=True), ramp, "gate")
            for device in (INPUT_DEVICE, BIAS_DEVICE)}
    broad = {device: comparator_sigma(comparator_run(density, corner, device=device), ramp, "period")
             for device in (INPUT_DEVICE, BIAS_DEVICE)}
    assert (slow[BIAS_DEVICE] / slow[INPUT_DEVICE]) ** 2 == pytest.approx(2.0, rel=0.01)
    assert broad[BIAS_DEVICE] == pytest.approx(broad[INPUT_DEVICE], rel=0.01)


def test_comparator_gain_must_be_flat_at_the_low_end():
    vectors = comparator_run((40e-9) ** 2, 10e6)
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * (1 + 0.1 * (vectors["frequency"] < 0.3))
    with pytest.raises(JitterError, match="not flat"):
        jitter.low_frequency_gain(vectors)
    del vectors["inoise_spectrum"]
    with pytest.raises(JitterError):
        jitter.low_frequency_gain(vectors)


# ------------------------------------------------------------------------------
# Noise output
# ------------------------------------------------------------------------------
def test_raw_case_split_into_devices():
    vectors = read_raw(CASES / "jitter_noise_ok.raw")
    devices = jitter.device_spectra(vectors)
    names = {jitter.instance_of(device): device for device in devices}
    assert sorted(names) == ["xopamp.xload_o", "xvi.xr1"]
    power, flicker = devices[names["xopamp.xload_o"]]
    assert power == pytest.approx([16e-24] * 3)
    assert flicker == pytest.approx([9e-24, 9e-26, 9e-28])
    assert devices[names["xvi.xr1"]][1] == pytest.approx([0.0] * 3)


def test_noise_run_without_total_fails():
    vectors = read_raw(CASES / "jitter_noise_no_total.raw")
    with pytest.raises(JitterError, match="onoise_spectrum"):
        jitter.device_spectra(vectors)


def test_devices_must_add_up_to_total():
    vectors = read_raw(CASES / "jitter_noise_ok.raw")
    del vectors["onoise_r.xdut.xvi.xr1.x0.rbody"]
    del vectors["onoise_r.xdut.xvi.xr1.x0.rbody_thermal"]
    with pytest.raises(JitterError, match="miss"):
        jitter.device_spectra(vectors)


def test_r1_share_and_silent_r1():
    ramp = Ramp(CURRENT, CAP)
    vectors = read_raw(CASES / "jitter_noise_wide.raw")
    parts = jitter.current_part(vectors, ramp, "xdut")["period"]
    assert jitter.r1_variance(parts) / jitter.summed(parts).total == pytest.approx(9 / 25, rel=0.01)

    silent = dict(vectors)
    for name in ("onoise_r.xdut.xvi.xr1.x0.rbody", "onoise_r.xdut.xvi.xr1.x0.rbody_thermal"):
        silent[name] = np.zeros(4)
    silent["onoise_spectrum"] = vectors["onoise.m.xdut.xopamp.xload_o.msky130_fd_pr__nfet_01v8_lvt"]
    with pytest.raises(JitterError, match="no noise"):
        jitter.r1_variance(jitter.current_part(silent, ramp, "xdut")["period"])

    for name in ("onoise_r.xdut.xvi.xr1.x0.rbody", "onoise_r.xdut.xvi.xr1.x0.rbody_thermal"):
        del silent[name]
    with pytest.raises(JitterError, match="missing"):
        jitter.r1_variance(jitter.current_part(silent, ramp, "xdut")["period"])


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
# Decks
# ------------------------------------------------------------------------------
def test_decks_run_without_klu_on_one_thread():
    core = Placement("xdut.xcore", "ledra_core", "xosc", {"ich1": "ich1", "ich2": "ich2"})
    current = "\n".join(jitter.current_deck("h.spice", "c.spice", "t.spice", core))
    comparator = "\n".join(jitter.comparator_deck("h.spice", "c.spice", []))
    for deck in (current, comparator):
        assert "klu" not in deck.lower()
        assert "set num_threads=1" in deck
    assert "vsense    hold1     xdut.xcore.ich1 dc 0" in current
    assert "v(xdut.xcore.xosc.q)" in current
    trims = [line for line in current.splitlines() if line.startswith("+ trim")]
    assert trims == ["+ trim_low trim_low trim_low trim_low trim_low trim_high"] * 4


def test_noise_runs_reach_below_the_record():
    core = Placement("xdut.xcore", "ledra_core", "xosc", {"ich1": "ich1", "ich2": "ich2"})
    decks = (jitter.current_deck("h.spice", "c.spice", "t.spice", core),
             jitter.comparator_deck("h.spice", "c.spice", []))
    for deck in decks:
        fields = next(line for line in deck if line.startswith("noise ")).split()
        assert fields[3:5] == ["dec", "10"]
        assert float(fields[5]) <= 0.1 / jitter.RECORD
