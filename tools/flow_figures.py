"""Figures of the counter's last flow run (flow/run.sh), as "name = number" lines.

    python3 tools/flow_figures.py build/flow

Reads the one-corner timing runs (sta_slow.log and .rpt, sta_fast.log and .rpt)
and the detailed router's metrics and report under orfs/. A missing, empty or
garbled file fails, as does a figure that the two corners or two sources give
differently where they must agree.
"""
import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
RESULTS = Path("orfs/logs/ihp-sg13g2/pap_counter/base")
REPORTS = Path("orfs/reports/ihp-sg13g2/pap_counter/base")
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FigureError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such file")
    return path.read_text(errors="replace")


def number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise FigureError(f"{what}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise FigureError(f"{what}: {text!r} is not finite")
    return value


def one(text, pattern, what):
    """The number that pattern's one group takes in text, which must occur exactly once."""
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise FigureError(f"{what}: expected one line, found {len(found)}")
    return number(found[0], what)


# TIMING

def read_log(path):
    """The session's own lines: corner, clock period, worst slacks, cells and areas."""
    text = read(path)
    clocks = re.findall(r"^clock (\S+) period (\S+)$", text, re.M)
    if len(clocks) != 1:
        raise FigureError(f"{path}: expected one clock, found {len(clocks)}")
    corner = re.findall(r"^corner (\S+)$", text, re.M)
    return {
        "corner": corner[0] if len(corner) == 1 else None,
        "period": number(clocks[0][1], f"{path}: period of {clocks[0][0]}"),
        "setup": one(text, rf"^worst slack max (\S+)$", f"{path}: worst slack max"),
        "hold": one(text, rf"^worst slack min (\S+)$", f"{path}: worst slack min"),
        "cells": one(text, r"^cells (\S+)$", f"{path}: cells"),
        "cell_area": one(text, r"^cell area (\S+) um2$", f"{path}: cell area"),
        "core_area": one(text, r"^core area (\S+) um2$", f"{path}: core area"),
    }


def read_paths(path):
    """{"max": [slack, ...], "min": [...]} of every path in an OpenSTA report_checks report."""
    text = read(path)
    found = {"max": [], "min": []}
    blocks = re.split(r"(?m)^Startpoint: ", text)[1:]
    if not blocks:
        raise FigureError(f"{path}: no path")
    for block in blocks:
        kind = re.findall(r"^Path Type: (\S+)$", block, re.M)
        slack = re.findall(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$", block, re.M)
        if len(kind) != 1 or kind[0] not in found or len(slack) != 1:
            raise FigureError(f"{path}: a path without one path type and one slack")
        found[kind[0]].append(number(slack[0], f"{path}: slack"))
    for kind, slacks in found.items():
        if not slacks:
            raise FigureError(f"{path}: no {kind} path")
    return found


def corner_figures(folder, corner):
    """Worst setup and hold slack of one corner: the worse of the session's worst slack and its paths."""
    log = read_log(folder / f"sta_{corner}.log")
    if log["corner"] != corner:
        raise FigureError(f"{folder / f'sta_{corner}.log'}: not the {corner} corner's run")
    paths = read_paths(folder / f"sta_{corner}.rpt")
    log["setup"] = min(log["setup"], *paths["max"])
    log["hold"] = min(log["hold"], *paths["min"])
    return log


# ROUTING

def route_violations(folder):
    """The detailed router's count of violations: its metrics, and the entries of its report."""
    metrics_path = folder / RESULTS / "5_2_route.json"
    try:
        metrics = json.loads(read(metrics_path))
    except json.JSONDecodeError as error:
        raise FigureError(f"{metrics_path}: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or count < 0:
        raise FigureError(f"{metrics_path}: no count detailedroute__route__drc_errors")
    listed = len(re.findall(r"(?m)^\s*violation type:", read(folder / REPORTS / "5_route_drc.rpt")))
    return max(count, listed)


# ALL

def figures(folder):
    folder = Path(folder)
    corners = {corner: corner_figures(folder, corner) for corner in CORNERS}
    slow, fast = corners["slow"], corners["fast"]
    for key in ("period", "cells", "cell_area", "core_area"):
        if slow[key] != fast[key]:
            raise FigureError(f"the slow and fast runs give {key} {slow[key]} and {fast[key]}")
    return {
        "clock_period_ns": slow["period"],
        "setup_slack_slow_ns": slow["setup"],
        "setup_slack_fast_ns": fast["setup"],
        "hold_slack_slow_ns": slow["hold"],
        "hold_slack_fast_ns": fast["hold"],
        "route_violations": route_violations(folder),
        "area_um2": slow["cell_area"],
        "core_area_um2": slow["core_area"],
        "cells": int(slow["cells"]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="the flow's output folder, build/flow")
    args = parser.parse_args(argv)
    try:
        found = figures(args.folder)
    except FigureError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
