import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("ss_100C_1v60", "ss_n40C_1v60", "ff_n40C_1v95")
LOGS = Path("orfs/logs/sky130hd/diaring_test/base")


class ReportError(Exception):
    pass


def metric(path, key):
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: {error}") from None
    if key not in metrics:
        raise ReportError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: {key} is {value!r}")
    return value


def route_violations(path):
    value = metric(path, "detailedroute__route__drc_errors")
    if value != int(value) or value < 0:
        raise ReportError(f"{path}: violation count {value}")
    return int(value)


def corner_slacks(path):
    """Worst setup and hold slack of one corner's timing report, in ns."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error}") from None

    registers = re.findall(r"^registers (\d+)$", text, re.M)
    clocked = re.findall(r"^clocked_registers (\d+)$", text, re.M)
    if len(registers) != 1 or len(clocked) != 1:
        raise ReportError(f"{path}: no register count")
    if int(registers[0]) == 0 or clocked[0] != registers[0]:
        raise ReportError(f"{path}: {clocked[0]} of {registers[0]} registers have a clock")

    slacks = {}
    for check, kind in (("setup", "max"), ("hold", "min")):
        lines = re.findall(rf"^worst slack {kind} (\S+)$", text, re.M)
        if len(lines) != 1:
            raise ReportError(f"{path}: {len(lines)} lines of worst {check} slack")
        try:
            value = float(lines[0])
        except ValueError:
            raise ReportError(f"{path}: worst {check} slack reads {lines[0]}") from None
        if not math.isfinite(value) or abs(value) > 1e3:
            raise ReportError(f"{path}: worst {check} slack reads {lines[0]}, so nothing was timed")
        slacks[check] = value
    return slacks


def figures(folder):
    folder = Path(folder)
    slacks = [corner_slacks(folder / f"sta_{corner}.rpt") for corner in CORNERS]
    return {
        "route_violations": route_violations(folder / LOGS / "5_2_route.json"),
        "setup_slack_ns": min(slack["setup"] for slack in slacks),
        "hold_slack_ns": min(slack["hold"] for slack in slacks),
        "cells": int(metric(folder / LOGS / "6_report.json", "finish__design__instance__count")),
        "core_area_um2": metric(folder / LOGS / "6_report.json", "finish__design__core__area"),
    }


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py FLOW_FOLDER", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
