"""Reading the controller's OpenROAD flow: route violations and slack at the slow and fast corners."""
import os
import subprocess
import sys

import pytest

import flow

CASES = os.path.join(os.path.dirname(__file__), "cases")
BENCH = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "flow.py")


def read(name):
    return open(os.path.join(CASES, name)).read()


# route violations
def test_clean_route_is_zero_after_dirty_iterations():
    assert flow.route_violations(read("flow_route_clean.log"), "") == 0


def test_last_iteration_counts():
    assert flow.route_violations(read("flow_route_dirty.log"), read("flow_drc_three.rpt")) == 3


def test_report_must_agree_with_log():
    with pytest.raises(flow.BenchError):
        flow.route_violations(read("flow_route_clean.log"), read("flow_drc_three.rpt"))
    with pytest.raises(flow.BenchError):
        flow.route_violations(read("flow_route_dirty.log"), "")


@pytest.mark.parametrize("name", ["flow_route_garbled.log", "flow_route_no_count.log"])
def test_unreadable_route_log_raises(name):
    with pytest.raises(flow.BenchError):
        flow.route_violations(read(name), "")


def test_empty_route_log_raises():
    with pytest.raises(flow.BenchError):
        flow.route_violations("", "")


# slack
def test_known_slack():
    tables = flow.slack_tables(read("flow_slack.txt"))
    assert tables[("slow", "setup")] == [22.6804, 22.2423]
    assert flow.worst_slack(tables, "setup") == pytest.approx(22.2423, abs=1e-6)
    assert flow.worst_slack(tables, "hold") == pytest.approx(0.2582, abs=1e-6)


def test_worst_is_taken_whichever_corner_comes_first():
    tables = flow.slack_tables(read("flow_slack_fast_first.txt"))
    assert flow.worst_slack(tables, "setup") == pytest.approx(-0.3125, abs=1e-6)
    assert flow.worst_slack(tables, "hold") == pytest.approx(-0.0625, abs=1e-6)
    assert flow.worst_slack(tables, "setup", ("fast", "slow")) == pytest.approx(-0.3125, abs=1e-6)
    assert flow.worst_slack(tables, "hold", ("fast", "slow")) == pytest.approx(-0.0625, abs=1e-6)


def test_worst_of_unequal_corners_in_both_orders():
    slow_worse = {("slow", "setup"): [1.5], ("fast", "setup"): [2.5]}
    fast_worse = {("slow", "setup"): [2.5], ("fast", "setup"): [1.5]}
    for tables in (slow_worse, fast_worse):
        assert flow.worst_slack(tables, "setup") == 1.5


def test_missing_corner_raises():
    tables = flow.slack_tables(read("flow_slack_slow_only.txt"))
    with pytest.raises(flow.BenchError):
        flow.worst_slack(tables, "setup")
    with pytest.raises(flow.BenchError):
        flow.worst_slack(tables, "hold")


def test_empty_table_raises():
    tables = flow.slack_tables("corner slow setup\ncorner fast setup\nGroup Slack\n")
    with pytest.raises(flow.BenchError):
        flow.worst_slack(tables, "setup")


@pytest.mark.parametrize("name", ["flow_slack_garbled.txt", "flow_slack_unconstrained.txt"])
def test_unreadable_slack_raises(name):
    with pytest.raises(flow.BenchError):
        flow.slack_tables(read(name))


def test_corner_printed_twice_raises():
    text = read("flow_slack.txt")
    with pytest.raises(flow.BenchError):
        flow.slack_tables(text + text)


def test_no_output_raises():
    with pytest.raises(flow.BenchError):
        flow.worst_slack(flow.slack_tables(""), "setup")


# the bench itself
def test_bench_without_the_flow_prints_no_figure(tmp_path):
    environment = {**os.environ, "FLOW_HOME": str(tmp_path), "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, BENCH], capture_output=True, text=True, env=environment, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "FLOW_HOME" in result.stderr
