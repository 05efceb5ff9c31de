import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("flow_figures", ROOT / "flow/figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def timing_report(setup, hold, registers=25, clocked=25):
    return (f"corner sky130_fd_sc_hd__ss_n40C_1v60\nregisters {registers}\nclocked_registers {clocked}\n"
            "max_delay/setup group ckt\n"
            f"worst slack max {setup}\nworst slack min {hold}\n")


def flow_folder(tmp_path, slacks, violations=0):
    logs = tmp_path / figures.LOGS
    logs.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 11,
                                                     "detailedroute__route__drc_errors": violations}))
    (logs / "6_report.json").write_text(json.dumps({"finish__design__instance__count": 136,
                                                    "finish__design__core__area": 3336.95}))
    for corner, (setup, hold) in zip(figures.CORNERS, slacks):
        (tmp_path / f"sta_{corner}.rpt").write_text(timing_report(setup, hold))
    return tmp_path


def test_known_reports_give_known_figures(tmp_path):
    values = figures.figures(flow_folder(tmp_path, [(0.30, 0.12), (0.16, 0.04), (0.50, 0.20)], violations=3))
    assert values == {"route_violations": 3, "setup_slack_ns": 0.16, "hold_slack_ns": 0.04,
                      "cells": 136, "core_area_um2": 3336.95}


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_worst_slack_in_any_order(tmp_path, order):
    slacks = [(0.40, 0.05), (-0.25, 0.30), (0.10, -0.02)]
    values = figures.figures(flow_folder(tmp_path, [slacks[index] for index in order]))
    assert values["setup_slack_ns"] == -0.25
    assert values["hold_slack_ns"] == -0.02


def test_main_prints_figures(tmp_path, capsys):
    assert figures.main(["figures.py", str(flow_folder(tmp_path, [(0.3, 0.1)] * 3))]) == 0
    assert "setup_slack_ns = 0.3000" in capsys.readouterr().out


@pytest.mark.parametrize("text", [
    "",
    timing_report("INF", 0.1),
    timing_report("abc", 0.1),
    timing_report(0.2, 0.1) + "worst slack max 0.5\n",
    timing_report(0.2, 0.1).replace("worst slack min 0.1\n", ""),
    timing_report(0.2, 0.1, clocked=22),
    timing_report(0.2, 0.1, registers=0, clocked=0),
    timing_report(0.2, 0.1).replace("registers 25\n", ""),
])
def test_garbled_timing_report_fails(tmp_path, capsys, text):
    folder = flow_folder(tmp_path, [(0.3, 0.1)] * 3)
    (folder / f"sta_{figures.CORNERS[1]}.rpt").write_text(text)
    with pytest.raises(figures.ReportError):
        figures.figures(folder)
    assert figures.main(["figures.py", str(folder)]) == 1
    assert "slack_ns =" not in capsys.readouterr().out


def test_missing_timing_report_fails(tmp_path):
    folder = flow_folder(tmp_path, [(0.3, 0.1)] * 3)
    (folder / f"sta_{figures.CORNERS[2]}.rpt").unlink()
    with pytest.raises(figures.ReportError):
        figures.figures(folder)


@pytest.mark.parametrize("name, text", [
    ("5_2_route.json", None),
    ("5_2_route.json", "{"),
    ("5_2_route.json", json.dumps({"detailedroute__route__drc_errors__iter:0": 0})),
    ("5_2_route.json", json.dumps({"detailedroute__route__drc_errors": "N/A"})),
    ("5_2_route.json", json.dumps({"detailedroute__route__drc_errors": -1})),
    ("6_report.json", json.dumps({"finish__design__instance__count": 136})),
])
def test_missing_or_garbled_flow_metrics_fail(tmp_path, name, text):
    folder = flow_folder(tmp_path, [(0.3, 0.1)] * 3)
    path = folder / figures.LOGS / name
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    with pytest.raises(figures.ReportError):
        figures.figures(folder)


def test_openroad_report_gives_its_worst_slacks():
    slacks = figures.corner_slacks(ROOT / "tests/cases/logic_flow_timing.rpt")
    assert slacks == {"setup": 0.1586, "hold": 0.0386}
