"""Figures of the encoder's flow run: worst slack over the Liberty corners and routing violations."""
import json
import math
import sys
from pathlib import Path

from measure.common import MeasureError, emit, main

CORNERS = ("slow", "fast")
SLACKS = ("setup_slack_ns", "hold_slack_ns")
ROUTE_JSON = "logs/sky130hd/encoder/base/5_2_route.json"
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")

# OpenSTA gives 1e30 when no path is constrained
SLACK_LIMIT_NS = 100.0


def read_timing(path):
    """Setup and hold slack from one corner's report written by flow/timing.tcl."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    words = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, _, value = line.strip().partition(" ")
        words[name] = value.strip()
    slacks = {}
    for name in SLACKS:
        if name not in words:
            raise MeasureError(f"{path} has no {name}")
        try:
            value = float(words[name])
        except ValueError:
            raise MeasureError(f"{path}: {name} is not a number: {words[name][:40]}") from None
        if not math.isfinite(value) or abs(value) > SLACK_LIMIT_NS:
            raise MeasureError(f"{path}: {name} = {words[name]}, so no path was timed")
        slacks[name] = value
    return slacks


def worst_slacks(folder):
    corners = [read_timing(Path(folder) / f"timing_{corner}.txt") for corner in CORNERS]
    return {name: min(corner[name] for corner in corners) for name in SLACKS}


def route_violations(folder):
    """Detailed-routing DRC violations and antenna violations from the flow's route metrics."""
    path = Path(folder) / ROUTE_JSON
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path} is not JSON: {error}") from None
    total = 0
    for key in ROUTE_METRICS:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise MeasureError(f"{path} has no count {key} (found {value!r})")
        total += value
    return total


def measure():
    if len(sys.argv) != 2:
        raise MeasureError("usage: python3 -m measure.encoder_flow RUN_FOLDER")
    folder = Path(sys.argv[1])
    for name, value in worst_slacks(folder).items():
        emit(name, value)
    emit("route_violations", route_violations(folder))


if __name__ == "__main__":
    main(measure)
