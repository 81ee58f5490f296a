#!/usr/bin/env python3
# ==============================================================================
# figures.py  Flow figures from the slack logs and route metrics
# ==============================================================================
import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
ROUTE_METRICS = "logs/sky130hd/sar_ctrl/base/5_2_route.json"
ROUTE_KEYS = (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
)


class FigureError(Exception):
    pass


def corner_slack(log):
    """Setup and hold slack in ns from one corner's slack log."""
    if not log.is_file():
        raise FigureError(f"no slack log {log}")
    text = log.read_text()
    slack = {}
    for kind in ("setup", "hold"):
        match = re.search(rf"^{kind}_slack (\S+)$", text, re.M)
        if match is None:
            raise FigureError(f"{log.name}: no {kind} slack")
        try:
            value = float(match.group(1))
        except ValueError:
            raise FigureError(f"{log.name}: {kind} slack '{match.group(1)}'") from None
        if abs(value) > 1e-3:
            raise FigureError(f"{log.name}: {kind} slack {value} is not in seconds")
        slack[kind] = value * 1e9
    return slack


def route_violations(path):
    if not path.is_file():
        raise FigureError(f"no route metrics {path}")
    metrics = json.loads(path.read_text())
    missing = [key for key in ROUTE_KEYS if key not in metrics]
    if missing:
        raise FigureError(f"{path.name}: missing {', '.join(missing)}")
    return sum(int(metrics[key]) for key in ROUTE_KEYS)


def main(work):
    slacks = [corner_slack(work / f"slack_{corner}.log") for corner in CORNERS]
    print(f"setup_slack_ns = {min(s['setup'] for s in slacks):.4f}")
    print(f"hold_slack_ns = {min(s['hold'] for s in slacks):.4f}")
    print(f"route_violations = {route_violations(work / ROUTE_METRICS)}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: figures.py FLOW_FOLDER")
    try:
        main(Path(sys.argv[1]))
    except (FigureError, json.JSONDecodeError) as error:
        sys.exit(f"figures.py: {error}")
