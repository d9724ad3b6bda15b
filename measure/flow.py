"""Slack and routing figures of the placed and routed sequencer, from the flow's own metrics."""

import json
import math

from phase import MeasureError
from run import main, show

LOGS = "logs/sky130hd/sequencer/base"

# OpenSTA gives 1e30 as the slack of a check that has no timed path
UNTIMED = 1e29


def metrics(path):
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if not isinstance(report, dict):
        raise MeasureError(f"{path} holds no table of metrics")
    return report


def number(report, key, path):
    if key not in report:
        raise MeasureError(f"{path.name} has no {key}")
    value = report[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{path.name}: {key} is {value!r}, not a number")
    return float(value)


def slack(report, key, path):
    value = number(report, key, path)
    if abs(value) >= UNTIMED:
        raise MeasureError(f"{path.name}: {key} is {value:g}, so no path was timed")
    return value


def measure(folder):
    final = folder / LOGS / "6_report.json"
    route = folder / LOGS / "5_2_route.json"
    final_report, route_report = metrics(final), metrics(route)
    setup = slack(final_report, "finish__timing__setup__ws", final)
    hold = slack(final_report, "finish__timing__hold__ws", final)
    violations = number(route_report, "detailedroute__route__drc_errors", route)
    if violations < 0 or violations != int(violations):
        raise MeasureError(f"{route.name}: {violations:g} is not a count of violations")

    show("setup_slack_ns", setup)
    show("hold_slack_ns", hold)
    show("route_violations", violations)


if __name__ == "__main__":
    main(measure)
