# ==============================================================================
# test_flow.py : report parsers of the flow bench
# ==============================================================================

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))

import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
RUN   = CASES / "flow_run"


def text(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------

def test_known_run():
    values = flow.figures(RUN)
    assert values["period_ns"] == pytest.approx(0.5)
    assert values["derate_pct"] == pytest.approx(5.0)
    assert values["setup_slack_slow_ns"] == pytest.approx(0.040206)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.057409)
    assert values["setup_slack_fast_ns"] == pytest.approx(0.284977)
    assert values["hold_slack_fast_ns"] == pytest.approx(0.026253)
    assert values["route_violations"] == 0
    assert isinstance(values["route_violations"], int)


def test_units_and_clocks():
    assert flow.time_unit_ns(" time 1ps\n capacitance 1fF\n") == pytest.approx(1e-3)
    assert flow.time_unit_ns(" time 1ns\n") == pytest.approx(1.0)
    periods = flow.clock_periods((RUN / "timing" / "slow" / "clocks.rpt").read_text())
    assert periods == {"ck2g": 500.0, "ckword": 2000.0, "ckcal": 8000.0, "ckcal_n": 8000.0}


# ------------------------------------------------------------------------------
# Worst of several slacks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["flow_slacks_worst_first.rpt", "flow_slacks_worst_last.rpt"])
def test_worst_of_two_slacks(name):
    assert flow.worst_slack(text(name)) == pytest.approx(-12.375)


def test_derate_is_the_smaller_side():
    sdc = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0800\n"
    assert flow.derate_pct(sdc) == pytest.approx(5.0)
    assert flow.derate_pct("set_timing_derate -late 1.0500\n") == pytest.approx(0.0)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_missing_report_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    (run / "timing" / "fast" / "hold.rpt").unlink()
    with pytest.raises(flow.ReportError, match="missing report"):
        flow.figures(run)


def test_missing_route_metrics_fail(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    (run / "logs" / "asap7" / "zardo_digital" / "base" / "5_2_route.json").write_text('{"other": 1}')
    with pytest.raises(flow.ReportError, match="drc_errors"):
        flow.figures(run)


def test_garbled_slack_line_fails():
    with pytest.raises(flow.ReportError, match="does not parse"):
        flow.worst_slack(text("flow_slack_garbled.rpt"))


@pytest.mark.parametrize("report", ["", "No paths found.\n"])
def test_report_without_slack_fails(report):
    with pytest.raises(flow.ReportError, match="no slack"):
        flow.worst_slack(report)


def test_garbled_clock_and_derate_lines_fail():
    clocks = (RUN / "timing" / "slow" / "clocks.rpt").read_text().replace("500.00", "5OO.00")
    with pytest.raises(flow.ReportError, match="does not parse"):
        flow.clock_periods(clocks)
    with pytest.raises(flow.ReportError, match="does not parse"):
        flow.derate_pct("set_timing_derate -late 1,05\n")


def test_unclocked_register_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    (run / "timing" / "slow" / "check_setup.rpt").write_text(text("flow_check_unclocked.rpt"))
    with pytest.raises(flow.ReportError, match="no clock"):
        flow.figures(run)


def test_bench_exits_non_zero_on_a_missing_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["flow.py", "--out", str(tmp_path), "--read-only"])
    assert flow.main() != 0
    assert " = " not in capsys.readouterr().out
