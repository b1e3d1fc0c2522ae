"""scripts/seq_figures.py: the sequencer flow's slack and routing figures from its reports."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "seq_flow"
SCRIPT = ROOT / "scripts" / "seq_figures.py"
sys.path.insert(0, str(ROOT / "scripts"))

import seq_figures  # noqa: E402


def run(slack, route):
    return subprocess.run([sys.executable, str(SCRIPT), "--slack", str(CASES / slack),
                           "--route", str(CASES / route)], capture_output=True, text=True)


def test_flow_report_gives_its_worst_slacks():
    # a report of the flow itself: setup worst at slow, hold worst at fast
    values = seq_figures.figures(CASES / "slack.rpt", CASES / "route.json")
    assert values == {"setup_slack_ns": 5.2480, "hold_slack_ns": 0.2605, "route_violations": 0}


def test_worst_of_unequal_corners_in_both_orders():
    # setup worst at fast and hold worst at slow, then the other way round; signs kept
    first = seq_figures.figures(CASES / "slack_fast_setup_slow_hold.rpt", CASES / "route.json")
    assert first["setup_slack_ns"] == -0.3120
    assert first["hold_slack_ns"] == 0.0500
    second = seq_figures.figures(CASES / "slack_slow_setup_worse.rpt", CASES / "route.json")
    assert second["setup_slack_ns"] == 2.1000
    assert second["hold_slack_ns"] == -0.0800


def test_route_violations_add_drc_and_antenna_nets():
    assert seq_figures.read_route_violations(CASES / "route_violations.json") == 5


def test_prints_name_equals_number():
    result = run("slack.rpt", "route_violations.json")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["setup_slack_ns = 5.2480", "hold_slack_ns = 0.2605",
                                          "route_violations = 5"]


@pytest.mark.parametrize("slack, route", [
    ("absent.rpt", "route.json"),
    ("slack_garbled.rpt", "route.json"),
    ("slack_no_path.rpt", "route.json"),
    ("slack_one_corner.rpt", "route.json"),
    ("slack.rpt", "absent.json"),
    ("slack.rpt", "route_garbled.json"),
    ("slack.rpt", "route_no_antenna.json"),
])
def test_missing_or_garbled_report_fails(slack, route):
    result = run(slack, route)
    assert result.returncode != 0
    assert "seq_figures: error" in result.stderr
    assert "=" not in result.stdout
