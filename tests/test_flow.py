import shutil
from pathlib import Path

import pytest

from scripts import flow
from scripts.flow import FlowError, main, route_violations, worst_slack

CASES = Path(__file__).parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def test_setup_slack_from_report():
    assert worst_slack(text("slow_setup.rpt"), "max") == pytest.approx(0.8726)


def test_negative_hold_slack_stays_negative():
    assert worst_slack(text("fast_hold_violated.rpt"), "min") == pytest.approx(-0.0421)


def test_report_of_the_other_check_fails():
    with pytest.raises(FlowError, match="found 0"):
        worst_slack(text("slow_setup.rpt"), "min")


@pytest.mark.parametrize("name", ["unconstrained.rpt", "cut_short.rpt"])
def test_garbled_or_untimed_report_fails(name):
    with pytest.raises(FlowError):
        worst_slack(text(name), "max")


def test_violations_after_the_last_iteration():
    assert route_violations(text("route_clean.log")) == 0
    assert route_violations(text("route_left.log")) == 4


def test_route_log_without_count_fails():
    with pytest.raises(FlowError, match="no violation count"):
        route_violations(text("slow_setup.rpt"))


# BENCH WITHOUT THE TOOLS
# The fake run writes what the flow and each timing session would leave, from the cases.
def fake_run(reports):
    def run(command, log, folder, env):
        if Path(command[0]).name == "make":
            work = Path(next(str(part)[len("WORK_HOME="):] for part in command if str(part).startswith("WORK_HOME=")))
            (work / "results" / flow.STAGE_DIR).mkdir(parents=True)
            (work / "results" / flow.STAGE_DIR / "5_route.odb").write_bytes(b"")
            (work / "logs" / flow.STAGE_DIR).mkdir(parents=True)
            shutil.copy(CASES / "route_clean.log", work / "logs" / flow.STAGE_DIR / "5_2_route.log")
        elif env["FLOW_CHECK"] in reports:
            shutil.copy(CASES / reports[env["FLOW_CHECK"]], env["FLOW_REPORT"])
        Path(log).write_text("")
    return run


def test_bench_prints_three_figures(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(flow, "run", fake_run({"max": "slow_setup.rpt", "min": "fast_hold_violated.rpt"}))
    assert main(["flow", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 0.8726", "hold_slack_ns = -0.0421", "route_violations = 0"]


def test_missing_report_prints_no_figure(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(flow, "run", fake_run({"max": "slow_setup.rpt"}))
    assert main(["flow", str(tmp_path)]) == 1
    out = capsys.readouterr()
    assert out.out == ""
    assert "fast_hold.rpt is missing" in out.err


def test_failed_step_prints_no_figure(monkeypatch, tmp_path, capsys):
    def run(command, log, folder, env):
        raise FlowError("make exited with 2")
    monkeypatch.setattr(flow, "run", run)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["flow"]) == 1
    assert capsys.readouterr().out == ""
