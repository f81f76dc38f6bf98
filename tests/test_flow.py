# ==============================================================================
# test_flow.py  Flow report reading and the flow command's failures
# ==============================================================================
from pathlib import Path

import pytest

from ledra import flow
from ledra.flow import FlowError

CASES = Path(__file__).parent / "cases"


def case(name):
    return CASES / f"flow_{name}"


def figures(timing, drc="drc_three.rpt", log="route_three.log"):
    values, comments = flow.summary(case(timing), case(drc), case(log))
    return dict(values), comments


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_report():
    values, comments = figures("timing_ok.rpt")
    assert values["setup_slack_ns"] == pytest.approx(2.4606, abs=1e-9)
    assert values["hold_slack_ns"] == pytest.approx(0.1114, abs=1e-9)
    assert values["route_violations"] == 3 + 2
    assert "setup slow: 2.4606 ns, sel[1] -> dac[4]" in comments
    assert comments[0].startswith("372 cells, die 102.56 x 102.56 um")


def test_worst_corner_in_either_order():
    # setup binds at slow and hold at fast in one report, the reverse in the
    # other, with negative slacks so that a lost sign shows
    values, _ = figures("timing_ok.rpt")
    assert (values["setup_slack_ns"], values["hold_slack_ns"]) == (2.4606, 0.1114)
    values, _ = figures("timing_order.rpt", "drc_empty.rpt", "route_clean.log")
    assert values["setup_slack_ns"] == pytest.approx(-1.5, abs=1e-9)
    assert values["hold_slack_ns"] == pytest.approx(-0.035, abs=1e-9)
    assert values["route_violations"] == 0


def test_middle_corner_can_bind():
    values, comments = figures("timing_slow_hot.rpt")
    assert values["setup_slack_ns"] == pytest.approx(1.9, abs=1e-9)
    assert "setup slow_hot: 1.9000 ns, sel[1] -> dac[4]" in comments
    assert "setup slow: 2.4606 ns, sel[1] -> dac[4]" in comments


def test_worst_names_the_binding_path():
    paths, _, _ = flow.read_timing(case("timing_order.rpt"))
    assert flow.worst(paths, "setup") == (-1.5, "fast", "sel[0]", "pair_on_b[2]")
    assert flow.worst(paths, "hold")[:2] == (-0.035, "slow")


def test_drc_counts():
    assert flow.read_drc(case("drc_three.rpt")) == 3
    assert flow.read_drc(case("drc_empty.rpt")) == 0
    assert flow.route_log_count(case("route_three.log")) == 3
    assert flow.route_log_count(case("route_clean.log")) == 0


# ------------------------------------------------------------------------------
# Missing, garbled and inconsistent reports
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("timing_missing.rpt", "timing report missing"),
    ("timing_garbled.rpt", "not a number"),
    ("timing_cut.rpt", "no end line"),
    ("timing_no_fast_hold.rpt", "no hold fast"),
    ("timing_no_slow_hot.rpt", "no hold slow_hot"),
    ("timing_lost_buffer.rpt", "u_ctrl.u_active is missing"),
    ("timing_unconstrained.rpt", "unconstrained paths"),
])
def test_bad_timing_report_fails(name, message):
    with pytest.raises(FlowError, match=message):
        figures(name)


def test_bad_drc_report_fails():
    with pytest.raises(FlowError, match="DRC report missing"):
        figures("timing_ok.rpt", drc="drc_missing.rpt")
    with pytest.raises(FlowError, match="unexpected line"):
        figures("timing_ok.rpt", drc="drc_garbled.rpt")


def test_route_log_must_agree():
    with pytest.raises(FlowError, match="ends with 0"):
        figures("timing_ok.rpt", log="route_clean.log")
    with pytest.raises(FlowError, match="no violation count"):
        figures("timing_ok.rpt", log="route_no_count.log")


def test_non_finite_slack_fails(tmp_path):
    report = tmp_path / "timing.rpt"
    report.write_text(case("timing_ok.rpt").read_text().replace("2.4606", "inf"))
    with pytest.raises(FlowError, match="not a number"):
        flow.read_timing(report)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def command_case(tmp_path, monkeypatch, body):
    script = tmp_path / "run.sh"
    script.write_text(f"#!/usr/bin/env bash\n{body}\n")
    monkeypatch.setattr(flow, "SCRIPT", script)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def test_failed_flow_fails(tmp_path, monkeypatch):
    command_case(tmp_path, monkeypatch, "echo routing failed; exit 3")
    with pytest.raises(FlowError, match="exit code 3"):
        flow.main()


def test_flow_without_reports_fails(tmp_path, monkeypatch):
    command_case(tmp_path, monkeypatch, "mkdir -p \"$1\"")
    with pytest.raises(FlowError, match="timing report missing"):
        flow.main()


def test_missing_work_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(FlowError, match="SIGNOFF_DIR"):
        flow.main()
