import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import run_flow  # noqa: E402
from run_flow import FlowError  # noqa: E402

CASES = ROOT / "tests" / "cases"


# SLACK

def test_corner_slack():
    worst = run_flow.corner_slack((CASES / "flow_corner_slack.rpt").read_text())
    assert worst["slow"] == pytest.approx(-0.3520)
    assert worst["fast"] == pytest.approx(0.0638)


def test_corner_slack_either_order():
    text = (CASES / "flow_corner_slack.rpt").read_text()
    swapped = text.replace("-0.3520", "0.7040").replace("0.4276", "-0.2138")
    worst = run_flow.corner_slack(swapped)
    assert worst["slow"] == pytest.approx(-0.2138)
    assert worst["fast"] == pytest.approx(0.0638)


def test_corner_slack_garbled():
    with pytest.raises(FlowError):
        run_flow.corner_slack((CASES / "flow_corner_slack_garbled.rpt").read_text())
    with pytest.raises(FlowError):
        run_flow.corner_slack("")
    text = (CASES / "flow_corner_slack.rpt").read_text()
    with pytest.raises(FlowError):
        run_flow.corner_slack(text.split("corner fast min")[0])


# ROUTING

def test_route_violations():
    assert run_flow.route_violations((CASES / "flow_route.log").read_text()) == 2 + 1


def test_route_violations_unfinished():
    with pytest.raises(FlowError):
        run_flow.route_violations((CASES / "flow_route_unfinished.log").read_text())
    text = (CASES / "flow_route.log").read_text()
    with pytest.raises(FlowError):
        run_flow.route_violations(text.replace("[INFO ANT-0002]", "[INFO ANT-0000]"))


# CONSTRAINTS

def test_derates():
    assert run_flow.derates((CASES / "flow_final.sdc").read_text()) == (0.95, 1.05)
    with pytest.raises(FlowError):
        run_flow.derates("create_clock -name clk -period 20.0 [get_ports clk]\n")


def test_missing_report(tmp_path):
    with pytest.raises(FlowError):
        run_flow.read(tmp_path / "6_corner_slack.rpt")
