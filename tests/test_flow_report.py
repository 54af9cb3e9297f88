"""Counter flow figures from typed-in reports."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import flow_report  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def run_report(*args):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "flow_report.py"), *args],
                          capture_output=True, text=True, check=False)


@pytest.mark.parametrize("name, setup, hold", [
    ("flow_sta_slow.txt", 2.7438, 0.1575),
    ("flow_sta_fast.txt", 3.5006, 0.1228),
    ("flow_sta_violated.txt", -0.3120, -0.0415),
])
def test_corner_slacks(name, setup, hold):
    print(f"flow_report: slacks of {name}")
    found = flow_report.corner_slacks(case(name), name)
    assert found == (pytest.approx(setup, abs=1e-6), pytest.approx(hold, abs=1e-6))


@pytest.mark.parametrize("name, message", [
    ("flow_sta_garbled.txt", "not a number"),
    ("flow_sta_untimed.txt", "times no path"),
    ("flow_sta_warning.txt", "not found"),
    ("flow_sta_no_hold.txt", "no worst min slack"),
])
def test_bad_sta_report_fails(name, message):
    print(f"flow_report: {name} must fail")
    with pytest.raises(flow_report.ReportError, match=message):
        flow_report.corner_slacks(case(name), name)


def test_slack_given_twice_fails():
    print("flow_report: two sessions in one log must fail")
    text = case("flow_sta_slow.txt") + case("flow_sta_fast.txt")
    with pytest.raises(flow_report.ReportError, match="twice"):
        flow_report.corner_slacks(text)


@pytest.mark.parametrize("slacks, corner, value", [
    ({"slow": 0.40, "fast": 1.20}, "slow", 0.40),
    ({"slow": 1.20, "fast": 0.40}, "fast", 0.40),
    ({"fast": 0.40, "slow": 1.20}, "fast", 0.40),
    ({"fast": 1.20, "slow": 0.40}, "slow", 0.40),
    ({"slow": -0.25, "fast": 0.10}, "slow", -0.25),
    ({"slow": 0.10, "fast": -0.25}, "fast", -0.25),
])
def test_worst_corner(slacks, corner, value):
    print(f"flow_report: worst of {slacks}")
    assert flow_report.worst_corner(slacks) == (corner, value)


def test_no_corner_fails():
    print("flow_report: no corners must fail")
    with pytest.raises(flow_report.ReportError, match="no corners"):
        flow_report.worst_corner({})


@pytest.mark.parametrize("log, metrics, count", [
    ("flow_route_clean.txt", "flow_metrics_clean.txt", 0),
    ("flow_route_open.txt", "flow_metrics_open.txt", 12),
])
def test_route_violations(log, metrics, count):
    print(f"flow_report: violations in {log}")
    assert flow_report.route_log_violations(case(log)) == count
    assert flow_report.route_metric_violations(case(metrics)) == count
    assert flow_report.route_violations(case(log), case(metrics)) == count


@pytest.mark.parametrize("name, message", [
    ("flow_route_unfinished.txt", "did not finish"),
    ("flow_route_garbled.txt", "not a whole number"),
    ("flow_sta_slow.txt", "no violation count"),
])
def test_bad_route_log_fails(name, message):
    print(f"flow_report: {name} must fail")
    with pytest.raises(flow_report.ReportError, match=message):
        flow_report.route_log_violations(case(name))


@pytest.mark.parametrize("text, message", [
    (case("flow_metrics_garbled.txt"), "not JSON"),
    ('{"detailedroute__route__drc_errors": "12"}', "not a count"),
    ('{"detailedroute__route__drc_errors": -1}', "not a count"),
    ('{"globalroute__antenna_diodes_count": 0}', "no detailedroute__route__drc_errors"),
])
def test_bad_route_metrics_fail(text, message):
    print(f"flow_report: metrics {text[:40]!r} must fail")
    with pytest.raises(flow_report.ReportError, match=message):
        flow_report.route_metric_violations(text)


def test_log_and_metrics_disagree_fails():
    print("flow_report: log and metrics that disagree must fail")
    with pytest.raises(flow_report.ReportError, match="metrics give 12"):
        flow_report.route_violations(case("flow_route_clean.txt"), case("flow_metrics_open.txt"))


def test_command_prints_figures():
    print("flow_report: command line with both corners")
    done = run_report("--sta", f"slow={CASES / 'flow_sta_slow.txt'}", "--sta", f"fast={CASES / 'flow_sta_fast.txt'}",
                      "--route-log", str(CASES / "flow_route_open.txt"),
                      "--route-metrics", str(CASES / "flow_metrics_open.txt"))
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == [
        "setup_slack_ns = 2.7438",
        "hold_slack_ns = 0.1228",
        "route_violations = 12",
    ]


@pytest.mark.parametrize("fast", ["flow_sta_absent.txt", "flow_sta_garbled.txt"])
def test_command_fails_on_bad_report(fast):
    print(f"flow_report: command line with {fast} must fail")
    done = run_report("--sta", f"slow={CASES / 'flow_sta_slow.txt'}", "--sta", f"fast={CASES / fast}",
                      "--route-log", str(CASES / "flow_route_clean.txt"),
                      "--route-metrics", str(CASES / "flow_metrics_clean.txt"))
    assert done.returncode == 1
    assert done.stdout == ""
    assert "error" in done.stderr


def test_empty_report_fails(tmp_path):
    print("flow_report: an empty report must fail")
    empty = tmp_path / "slow.log"
    empty.write_text("")
    with pytest.raises(flow_report.ReportError, match="empty"):
        flow_report.read_text(empty)
