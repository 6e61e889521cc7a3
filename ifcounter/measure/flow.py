"""Slack and routing violations of the routed controller."""

import json
import math
from pathlib import Path

from . import MeasureError, main_guard, report, run_folder

CORNERS = ("slow", "fast")
FLOW_FOLDER = "flow"
DESIGN_PATH = Path("ihp-sg13g2") / "ifc_ctrl" / "base"

# OpenSTA reports a huge slack where no path is timed
LARGEST_SLACK_NS = 1e3


def read_slacks(path, corner):
    """Return (setup, hold) in ns from the report that flow/sta.tcl wrote at one corner."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no timing report")
    fields = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2:
            raise MeasureError(f"{path}: unparsed line '{line}'")
        fields[words[0]] = words[1]
    if fields.get("corner") != corner:
        raise MeasureError(f"{path}: written for corner {fields.get('corner')}, expected {corner}")

    slacks = []
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if name not in fields:
            raise MeasureError(f"{path}: no {name}")
        try:
            value = float(fields[name])
        except ValueError:
            raise MeasureError(f"{path}: {name} '{fields[name]}' is not a number") from None
        if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
            raise MeasureError(f"{path}: {name} {value} means that no path was timed")
        slacks.append(value)
    return tuple(slacks)


def worst_slacks(slacks):
    """Pick the worst setup and hold slack from {corner: (setup, hold)}."""
    if not slacks:
        raise MeasureError("no corner was timed")
    setup = min(pair[0] for pair in slacks.values())
    hold = min(pair[1] for pair in slacks.values())
    return setup, hold


def count_drc_markers(path):
    """Count the violations in a detailed router's DRC report, each with its box."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no DRC report")
    markers = 0
    boxes = 0
    for line in path.read_text().splitlines():
        text = line.strip()
        if not text:
            continue
        if text.startswith("violation type:"):
            markers += 1
        elif text.startswith("bbox ="):
            boxes += 1
        elif not text.startswith(("srcs:", "congestion information:")):
            raise MeasureError(f"{path}: unparsed line '{text}'")
    if boxes != markers:
        raise MeasureError(f"{path}: {markers} violations but {boxes} boxes")
    return markers


def read_route_metrics(path):
    """Return (DRC errors, antenna nets) from the detailed routing step's metrics."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no routing metrics")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: unparsed metrics ({error})") from None
    counts = []
    for name in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(name) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or value < 0:
            raise MeasureError(f"{path}: no count {name}")
        counts.append(value)
    return tuple(counts)


def measure(folder):
    folder = Path(folder)

    # Worst slack over both corners
    slacks = {corner: read_slacks(folder / f"sta_{corner}.txt", corner) for corner in CORNERS}
    setup, hold = worst_slacks(slacks)

    # Violations left after detailed routing
    work = folder / FLOW_FOLDER
    markers = count_drc_markers(work / "reports" / DESIGN_PATH / "5_route_drc.rpt")
    drc_errors, antenna_nets = read_route_metrics(work / "logs" / DESIGN_PATH / "5_2_route.json")
    if markers != drc_errors:
        raise MeasureError(f"DRC report holds {markers} violations, the router's metrics {drc_errors}")

    figures = {"setup_slack_ns": setup, "hold_slack_ns": hold, "violations": markers + antenna_nets}
    for corner, (corner_setup, corner_hold) in slacks.items():
        figures[f"setup_slack_{corner}_ns"] = corner_setup
        figures[f"hold_slack_{corner}_ns"] = corner_hold
    figures["drc_markers"] = markers
    figures["antenna_nets"] = antenna_nets
    return figures


def main():
    report(measure(run_folder()))


if __name__ == "__main__":
    main_guard(main)
