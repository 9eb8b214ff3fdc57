#!/usr/bin/env python3
"""Routed control logic figures"""

import json
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("slow", "fast")
STAGE = os.path.join("ihp-sg13g2", "humlad_ctrl", "base")

# Violations left after routing, each from the flow's own metrics. Detailed-route DRC
# errors and nets that break the antenna rule are counted from the route stage, and
# max slew, max capacitance and max fanout violators from the finish stage's timing.
VIOLATIONS = {
    "5_2_route.json": ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"],
    "6_report.json": ["finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
                      "finish__timing__drv__max_fanout"],
}


class FlowError(Exception):
    pass


def read_metrics(path):
    """The metrics of one flow stage, as a dictionary."""
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None
    except ValueError as error:
        raise FlowError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no metrics object")
    return metrics


def number(metrics, key, source):
    """One finite numeric field, or an error naming it."""
    if key not in metrics:
        raise FlowError(f"{source} has no field {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{source}: {key} is {value!r}, not a number")
    return float(value)


def count(metrics, key, source):
    """One field that must be a count."""
    value = number(metrics, key, source)
    if value < 0 or value != int(value):
        raise FlowError(f"{source}: {key} is {value!r}, not a count")
    return int(value)


def worst_slacks(metrics, source):
    """Worst setup and hold slack over the corners, in ns."""
    worst = {}
    for check in ("setup", "hold"):
        slacks = [number(metrics, f"finish__timing__{check}__ws__corner:{corner}", source) for corner in CORNERS]
        overall = number(metrics, f"finish__timing__{check}__ws", source)

        # Stop where the flow timed a corner that is not read here
        if abs(min(slacks) - overall) > 1e-4:
            raise FlowError(f"{source}: worst {check} slack {overall} is not that of the corners {CORNERS}")
        worst[check] = min(slacks)
    return worst["setup"], worst["hold"]


def violations(metrics_by_file):
    """Violations left after routing, summed over the counted fields."""
    total = 0
    for name, keys in VIOLATIONS.items():
        for key in keys:
            total += count(metrics_by_file[name], key, name)
    return total


def figures(work):
    """Setup slack, hold slack and violations of a finished flow in its work folder."""
    logs = os.path.join(work, "logs", STAGE)
    results = os.path.join(work, "results", STAGE)

    # Check that the flow finished
    layout = os.path.join(results, "6_final.gds")
    if not os.path.isfile(layout) or os.path.getsize(layout) == 0:
        raise FlowError(f"no finished layout {layout}: the flow did not finish")
    metrics = {name: read_metrics(os.path.join(logs, name)) for name in VIOLATIONS}
    if count(metrics["6_report.json"], "finish__flow__errors__count", "6_report.json"):
        raise FlowError("the finish stage reports errors")

    setup, hold = worst_slacks(metrics["6_report.json"], "6_report.json")
    return setup, hold, violations(metrics)


def main():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow")
    setup, hold, total = figures(work)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {total}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow_post: {error}", file=sys.stderr)
        sys.exit(1)
