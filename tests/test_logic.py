# ==============================================================================
# test_logic.py  Counter stimulus, output parsers and one Icarus run
# ==============================================================================

from pathlib import Path

import pytest

from ledra import logic
from ledra.logic import LogicError
from ledra.model import TYPICAL, frequency

CASES = Path(__file__).parent / "cases"
CLOCK = 50000


def case_text(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Expected codes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gate, code", [(0, 320.0), (1, 1280.0), (2, 5120.0), (3, 20480.0)])
def test_expected_code_one_microsecond(gate, code):
    assert logic.expected_code(1_000_000, gate, CLOCK) == (pytest.approx(code), 0)


def test_expected_code_scales_with_period_and_clock():
    assert logic.expected_code(666_667, 0, CLOCK)[0] == pytest.approx(213.33344)
    assert logic.expected_code(1_000_000, 0, 2 * CLOCK)[0] == pytest.approx(160.0)


def test_expected_code_saturates():
    assert logic.expected_code(1_000_000_000, 3, CLOCK) == (logic.CODE_MAX, 1)
    assert logic.expected_code(3_000_000_000, 0, CLOCK) == (960000.0, 0)


@pytest.mark.parametrize("period, gate", [(1_000_000, 4), (1_000_000, -1), (0, 0), (-5, 1)])
def test_expected_code_refuses_bad_input(period, gate):
    with pytest.raises(ValueError):
        logic.expected_code(period, gate, CLOCK)


def test_half_period():
    assert logic.half_period_ps(1e6) == 500_000
    assert logic.half_period_ps(1.5e6) == 333_333
    with pytest.raises(ValueError):
        logic.half_period_ps(0.0)


def test_clock_period():
    assert logic.clock_ps(50e-9) == 50000
    for period in (49.999e-9, 50.00001e-9, 0.0):
        with pytest.raises(ValueError):
            logic.clock_ps(period)


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def test_pair_segments():
    assert logic.pair_segments([5, 5, 5, 5, 7]) == [(5, 5, 2), (7, 0, 1)]
    assert logic.pair_segments([3, 4, 3, 4, 4, 3]) == [(3, 4, 2), (4, 3, 1)]
    for halves in ([], [5, 0, 5]):
        with pytest.raises(ValueError):
            logic.pair_segments(halves)


def test_model_cases_follow_the_model():
    cases = logic.model_cases(TYPICAL, CLOCK)
    assert len(cases) == len(logic.INPUTS) * len(logic.TRIMS) * len(logic.GATES) + 2
    assert {case.gate for case in cases} == set(logic.GATES)
    for case in cases[:-2]:
        high, low, periods = case.segments[0]
        assert high + low == pytest.approx(1e12 / frequency(TYPICAL, case.v_in, case.trim), abs=1)
        assert periods == 2 * logic.gate_periods(case.gate) + 1
        code = logic.gate_periods(case.gate) * (high + low) / CLOCK
        assert case.expected == [(pytest.approx(code), 0)] * 2
        assert 0 <= case.offset_ps < CLOCK


def test_model_cases_end_with_stop_and_run_low():
    stopped, idle = logic.model_cases(TYPICAL, CLOCK)[-2:]
    assert [overflow for _, overflow in stopped.expected] == [0, 1, 0]
    assert stopped.segments[1][1] > logic.CODE_MAX * CLOCK
    assert idle.run == 0 and idle.expected == []
    assert idle.checks() == 3 and stopped.checks() == 9


def test_stimulus_file(tmp_path):
    case = logic.Case(1, 1, 123, 500_000, [(400_000, 400_000, 65)], [(512.0, 0)], 0.3, 32)
    path = tmp_path / "stimulus.txt"
    logic.write_stimulus(path, [case], CLOCK)
    assert path.read_text().splitlines() == [
        "clock 50000", "cases 1", "case 1 0.300 32 1 1 123 500000 1 1",
        "seg 400000 400000 65", "code 512.000 0"]


def test_stimulus_refuses_inner_lone_half(tmp_path):
    case = logic.Case(0, 1, 0, 0, [(400_000, 0, 1), (400_000, 400_000, 3)])
    with pytest.raises(ValueError):
        logic.write_stimulus(tmp_path / "stimulus.txt", [case], CLOCK)


# ------------------------------------------------------------------------------
# Output parsers
# ------------------------------------------------------------------------------

def test_parse_good_output():
    output = logic.parse_output(case_text("logic_ok.txt"))
    assert output.cases == [1, 2]
    assert output.strobes == {1: [(320, 0), (319, 0)], 2: []}
    assert (output.checks, output.failures, output.messages) == (10, 0, [])


def test_parse_failed_output():
    output = logic.parse_output(case_text("logic_failed.txt"))
    assert output.strobes[1] == [(160, 0), (None, 0)]
    assert output.failures == 2
    assert output.messages[0] == "case 1: strobe 0 code 160 expected 320.000"


def test_parse_missing_summary():
    with pytest.raises(LogicError, match="no summary"):
        logic.parse_output(case_text("logic_missing.txt"))


def test_parse_garbled_output():
    with pytest.raises(LogicError, match="line 3: unparsed"):
        logic.parse_output(case_text("logic_garbled.txt"))


@pytest.mark.parametrize("text, message", [
    ("", "no summary"),
    ("error stimulus case 3 header\n", "testbench stopped"),
    ("case 1 0.300 32 0 1\nsummary checks 3 failures 1\n", "1 failures, 0 were printed"),
    ("case 1 0.300 32 0 1\nstrobe 2 100 5 0\nsummary checks 3 failures 0\n", "unannounced"),
    ("case 2 0.300 32 0 1\nsummary checks 3 failures 0\n", "out of order"),
    ("summary checks 3 failures 0\ncase 1 0.300 32 0 1\n", "after the summary"),
    ("case 1 0.300 32 0 1\n./ledra_counter_tb.sv:180: $finish called at 5 (1ps)\n"
     "summary checks 3 failures 0\n", "unparsed"),
])
def test_parse_refuses(text, message):
    with pytest.raises(LogicError, match=message):
        logic.parse_output(text)


def test_parse_reset():
    assert logic.parse_reset(case_text("logic_reset_ok.txt")) == 0
    assert logic.parse_reset("reset cycles 300 unknowns 42\n") == 42
    for text in (case_text("logic_reset_garbled.txt"), "", "reset cycles 12 unknowns 0\n",
                 "reset cycles 267 unknowns 0\nreset cycles 267 unknowns 0\n"):
        with pytest.raises(LogicError):
            logic.parse_reset(text)


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------

def test_counter_codes_known_period(tmp_path):
    halves = [500e-9] * 34
    codes = logic.counter_codes(halves, 0, tmp_path)
    assert len(codes) == 1
    code, overflow = codes[0]
    assert abs(code - 320) <= 1 and overflow == 0


def test_counter_codes_gate_over_a_step(tmp_path):
    # 8 periods of 1000 ns then 8 of 500 ns close a gate of 16
    halves = [500e-9] * 16 + [250e-9] * 18
    codes = logic.counter_codes(halves, 0, tmp_path)
    assert len(codes) == 1
    assert abs(codes[0][0] - 240) <= 1 and codes[0][1] == 0


def test_counter_codes_gate_one(tmp_path):
    codes = logic.counter_codes([200e-9] * 260, 1, tmp_path)
    assert [overflow for _, overflow in codes] == [0, 0]
    assert all(abs(code - 512) <= 1 for code, _ in codes)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LogicError, match="iverilog not found"):
        logic.counter_codes([500e-9] * 34, 0, tmp_path)
