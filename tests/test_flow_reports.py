# Flow report parsing tests

import os
import subprocess
import sys
from pathlib import Path

import pytest

from bench.flow import flow_reports
from bench.flow.flow_reports import ReportError

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def read(name):
    return (CASES / name).read_text()


def test_slow_corner_known_answer():
    figures = flow_reports.corner_figures(read("corner_slow.rpt"))
    assert figures["setup_slack_ns"] == pytest.approx(0.880238)
    assert figures["hold_slack_ns"] == pytest.approx(0.034245)
    assert figures["power_mw"] == pytest.approx(0.23303)
    assert figures["area_um2"] == pytest.approx(234)
    assert figures["cell_count"] == 4353 - 2361 - 166


def test_time_unit_is_applied():
    in_ps = flow_reports.corner_figures(read("corner_slow.rpt"))
    in_ns = flow_reports.corner_figures(read("corner_slow_ns.rpt"))
    assert in_ns["setup_slack_ns"] == pytest.approx(in_ps["setup_slack_ns"])
    assert in_ns["hold_slack_ns"] == pytest.approx(in_ps["hold_slack_ns"])


def test_negative_slack_keeps_its_sign():
    figures = flow_reports.corner_figures(read("corner_fast.rpt"))
    assert figures["hold_slack_ns"] == pytest.approx(-0.01476)
    assert figures["setup_slack_ns"] == pytest.approx(1.079523)
    assert figures["power_mw"] == pytest.approx(0.33)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_both_orders(order):
    reports = {"slow": "corner_slow.rpt", "fast": "corner_fast.rpt"}
    figures = {corner: flow_reports.corner_figures(read(reports[corner])) for corner in order}
    setup = flow_reports.worst_corner({corner: figures[corner]["setup_slack_ns"] for corner in order})
    hold = flow_reports.worst_corner({corner: figures[corner]["hold_slack_ns"] for corner in order})
    assert setup == ("slow", pytest.approx(0.880238))
    assert hold == ("fast", pytest.approx(-0.01476))


def test_worst_of_nothing_fails():
    with pytest.raises(ReportError):
        flow_reports.worst_corner({})


@pytest.mark.parametrize("name, message", [
    ("corner_no_hold.rpt", "'hold' section"),
    ("corner_garbled.rpt", "not a number"),
    ("corner_infinite.rpt", "not a finite number"),
    ("corner_cut.rpt", "cut off"),
    ("corner_no_power.rpt", "total power"),
    ("corner_milliwatts.rpt", "not Watts"),
])
def test_bad_corner_report_fails(name, message):
    with pytest.raises(ReportError, match=message):
        flow_reports.corner_figures(read(name))


def test_route_violations_takes_the_last_count():
    assert flow_reports.route_violations(read("route_clean.log")) == 0
    assert flow_reports.route_violations(read("route_dirty.log")) == 3


@pytest.mark.parametrize("name, message", [
    ("route_unfinished.log", "routing completed"),
    ("route_no_count.log", "no violation count"),
    ("route_garbled.log", "not a count"),
])
def test_bad_route_log_fails(name, message):
    with pytest.raises(ReportError, match=message):
        flow_reports.route_violations(read(name))


def run_bench(environment):
    root = Path(__file__).resolve().parent.parent
    base = {key: value for key, value in os.environ.items() if key not in ("SIGNOFF_DIR", "FLOW_HOME")}
    return subprocess.run([sys.executable, "-m", "flow.run_flow"], cwd=root, env={**base, **environment},
                          capture_output=True, text=True)


def test_bench_outside_signoff_fails():
    result = run_bench({})
    assert result.returncode != 0
    assert "missing SIGNOFF_DIR" in result.stderr


def test_bench_without_the_flow_fails(tmp_path):
    result = run_bench({"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "FLOW_HOME is not set" in result.stderr
    assert "setup_slack_ns" not in result.stdout
