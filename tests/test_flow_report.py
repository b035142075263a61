import importlib.util
import json
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow/cal_ctrl/run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

SETUP = (CASES / "flow_setup.rpt").read_text()
ROUTE = (CASES / "flow_route.json").read_text()


def paths(text):
    return [part for part in re.split(r"(?m)^(?=Startpoint:)", text) if part.strip()]


def test_setup_report_known_answer():
    assert flow.worst_slack(SETUP, "setup") == pytest.approx(0.3829)


def test_worst_slack_in_either_order():
    assert flow.worst_slack("".join(reversed(paths(SETUP))), "setup") == pytest.approx(0.3829)

    met = "             0.0922   slack (MET)\n"
    violated = "            -0.0150   slack (VIOLATED)\n"
    assert flow.worst_slack(met + violated, "hold") == pytest.approx(-0.015)
    assert flow.worst_slack(violated + met, "hold") == pytest.approx(-0.015)


@pytest.mark.parametrize("text", [
    "",
    "No paths found.\n",
    SETUP.replace("0.3829   slack", "0.38x9   slack"),
    SETUP.replace("17.5966   slack", "INF   slack"),
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text, "setup")


def test_route_metrics_known_answer():
    assert flow.route_violations(ROUTE) == 0

    metrics = json.loads(ROUTE)
    metrics["detailedroute__route__drc_errors"] = 3
    assert flow.route_violations(json.dumps(metrics)) == 3


@pytest.mark.parametrize("text", [
    "",
    ROUTE[: len(ROUTE) // 2],
    ROUTE.replace('"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": "none"'),
    ROUTE.replace('"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": -1'),
    json.dumps({key: value for key, value in json.loads(ROUTE).items()
                if key != "detailedroute__route__drc_errors"}),
])
def test_missing_or_garbled_route_metric_fails(text):
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)
