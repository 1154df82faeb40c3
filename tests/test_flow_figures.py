import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import flow_figures  # noqa: E402


def log(corner, setup, hold, period=2.03125, cells=83):
    return (f"corner {corner}\nclock TCLK period {period}\nworst slack max {setup}\n"
            f"worst slack min {hold}\ncells {cells}\ncell area 1515.02 um2\ncore area 3374.78 um2\n")


def path(kind, slack, word="MET"):
    return (f"Startpoint: a (rising edge-triggered flip-flop clocked by TCLK)\n"
            f"Endpoint: b (rising edge-triggered flip-flop clocked by TCLK)\nPath Group: TCLK\n"
            f"Path Type: {kind}\n\n  1.0  1.0 data arrival time\n"
            f"-----\n                                 {slack}   slack ({word})\n\n")


def flow_folder(tmp_path, slow=None, fast=None, drc_errors=0, drc_report=""):
    slow = slow or {"log": log("slow", 0.3006, 0.2885), "rpt": path("max", 0.3006) + path("min", 0.2885)}
    fast = fast or {"log": log("fast", 0.3254, 0.1222), "rpt": path("max", 0.3254) + path("min", 0.1222)}
    for corner, files in (("slow", slow), ("fast", fast)):
        (tmp_path / f"sta_{corner}.log").write_text(files["log"])
        (tmp_path / f"sta_{corner}.rpt").write_text(files["rpt"])
    (tmp_path / flow_figures.RESULTS).mkdir(parents=True)
    (tmp_path / flow_figures.REPORTS).mkdir(parents=True)
    (tmp_path / flow_figures.RESULTS / "5_2_route.json").write_text(
        json.dumps({"detailedroute__route__drc_errors__iter:0": 11, "detailedroute__route__drc_errors": drc_errors}))
    (tmp_path / flow_figures.REPORTS / "5_route_drc.rpt").write_text(drc_report)
    return tmp_path


def test_known_answer(tmp_path):
    found = flow_figures.figures(flow_folder(tmp_path))
    assert found == {"clock_period_ns": 2.03125, "setup_slack_slow_ns": 0.3006, "setup_slack_fast_ns": 0.3254,
                     "hold_slack_slow_ns": 0.2885, "hold_slack_fast_ns": 0.1222, "route_violations": 0,
                     "area_um2": 1515.02, "core_area_um2": 3374.78, "cells": 83}


def test_main_prints_name_equals_number(tmp_path, capsys):
    assert flow_figures.main([str(flow_folder(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "clock_period_ns = 2.03125" in lines
    assert "hold_slack_fast_ns = 0.1222" in lines
    assert "cells = 83" in lines


@pytest.mark.parametrize("order", [(0.41, -0.052, 0.3), (0.3, -0.052, 0.41)])
def test_worst_setup_and_hold_in_both_orders(tmp_path, order):
    paths = "".join(path("max", slack, "VIOLATED" if slack < 0 else "MET") for slack in order)
    paths += "".join(path("min", slack + 0.1) for slack in reversed(order))
    slow = {"log": log("slow", 0.3, 0.2), "rpt": paths}
    found = flow_figures.figures(flow_folder(tmp_path, slow=slow))
    assert found["setup_slack_slow_ns"] == -0.052
    assert found["hold_slack_slow_ns"] == pytest.approx(0.048)


def test_log_worse_than_listed_paths_wins(tmp_path):
    slow = {"log": log("slow", 0.1, 0.2), "rpt": path("max", 0.3) + path("min", 0.25)}
    found = flow_figures.figures(flow_folder(tmp_path, slow=slow))
    assert (found["setup_slack_slow_ns"], found["hold_slack_slow_ns"]) == (0.1, 0.2)


def test_route_violations_from_metrics_or_report(tmp_path):
    assert flow_figures.figures(flow_folder(tmp_path, drc_errors=3))["route_violations"] == 3
    report = "violation type: Short\n\tsrcs: a b\nviolation type: Metal2 spacing\n"
    other = tmp_path / "other"
    other.mkdir()
    assert flow_figures.figures(flow_folder(other, drc_report=report))["route_violations"] == 2


def test_missing_report_fails(tmp_path):
    folder = flow_folder(tmp_path)
    (folder / "sta_fast.rpt").unlink()
    with pytest.raises(flow_figures.FigureError, match="no such file"):
        flow_figures.figures(folder)
    assert flow_figures.main([str(folder)]) == 1


def test_missing_route_metrics_fail(tmp_path):
    folder = flow_folder(tmp_path)
    (folder / flow_figures.RESULTS / "5_2_route.json").write_text(json.dumps({"detailedroute__route__net": 83}))
    with pytest.raises(flow_figures.FigureError, match="drc_errors"):
        flow_figures.figures(folder)


@pytest.mark.parametrize("text", ["", "corner slow\nworst slack max\n", "garbage\x00\n",
                                  log("slow", "nan", 0.2), log("slow", "0.3", "0.2x"),
                                  log("slow", 0.3, 0.2) + "worst slack max 0.1\n"])
def test_garbled_log_fails(tmp_path, text):
    slow = {"log": text, "rpt": path("max", 0.3) + path("min", 0.2)}
    with pytest.raises(flow_figures.FigureError):
        flow_figures.figures(flow_folder(tmp_path, slow=slow))


@pytest.mark.parametrize("text", ["", "No paths found.\n", path("max", 0.3),
                                  path("max", 0.3) + path("min", "abc"),
                                  path("max", 0.3) + path("min", 0.2).replace("slack (MET)", "")])
def test_garbled_paths_fail(tmp_path, text):
    slow = {"log": log("slow", 0.3, 0.2), "rpt": text}
    with pytest.raises(flow_figures.FigureError):
        flow_figures.figures(flow_folder(tmp_path, slow=slow))


def test_corners_that_disagree_fail(tmp_path):
    fast = {"log": log("fast", 0.3, 0.1, period=2.5), "rpt": path("max", 0.3) + path("min", 0.1)}
    with pytest.raises(flow_figures.FigureError, match="period"):
        flow_figures.figures(flow_folder(tmp_path, fast=fast))


def test_log_of_the_wrong_corner_fails(tmp_path):
    fast = {"log": log("slow", 0.3, 0.1), "rpt": path("max", 0.3) + path("min", 0.1)}
    with pytest.raises(flow_figures.FigureError, match="not the fast"):
        flow_figures.figures(flow_folder(tmp_path, fast=fast))
