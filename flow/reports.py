"""Figures from the flow's route reports and from the timing sessions of flow/corner.tcl."""

import json
import math
import re

LIBRARIES = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95",
    "typical": "sky130_fd_sc_hd__tt_025C_1v80",
}

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class ReportError(Exception):
    pass


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"'{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"'{text}' is not a finite number")
    return value


def single(pattern, text, what):
    """The one match of a pattern, anchored to whole lines."""
    found = re.findall(rf"^\s*{pattern}\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{what}: {len(found)} lines found, one expected")
    return found[0]


def check_session(text, corner):
    """Fails unless the report is of the corner, with that corner's library alone."""
    if single(r"corner (\S+)", text, "corner") != corner:
        raise ReportError(f"report is not of corner {corner}")
    libraries = re.findall(r"^library (\S+)\s*$", text, re.MULTILINE)
    if libraries != [LIBRARIES[corner]]:
        raise ReportError(f"corner {corner} loaded {libraries or 'no library'}, not {LIBRARIES[corner]} alone")


def corner_slacks(text, corner):
    """Worst setup and hold slack of a session with one corner's library alone."""
    check_session(text, corner)
    # drivers with no net (spare adder outputs, tree load cells) are unannotated anyway
    single(r"Found (\d+) unannotated drivers\.", text, "parasitic annotation")
    partial = single(r"Found (\d+) partially unannotated drivers\.", text, "parasitic annotation")
    if int(partial) != 0:
        raise ReportError(f"corner {corner}: {partial} nets partly without parasitics")
    setup = single(rf"worst slack max (\S+)", text, f"setup slack at {corner}")
    hold = single(rf"worst slack min (\S+)", text, f"hold slack at {corner}")
    return {"setup": number(setup), "hold": number(hold)}


def typical_figures(text):
    """Cell area, die area, cell count, power and antenna violations of the typical session."""
    check_session(text, "typical")
    area = single(rf"Design area {NUMBER} um\^2 {NUMBER}% utilization\.", text, "design area")
    die = single(rf"die area {NUMBER} {NUMBER} {NUMBER} {NUMBER}", text, "die area")
    cells = single(rf"cells (\d+)", text, "cell count")
    power = single(rf"Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}%", text, "power")
    nets = single(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text, "antenna nets")
    pins = single(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", text, "antenna pins")

    low_x, low_y, high_x, high_y = (number(value) for value in die)
    if high_x <= low_x or high_y <= low_y:
        raise ReportError("die area is empty")
    internal, switching, leakage, total = (number(value) for value in power[:4])
    if total <= 0 or not math.isclose(internal + switching + leakage, total, rel_tol=0.02, abs_tol=2e-8):
        raise ReportError("power total does not match its parts")
    return {
        "cell_area_um2": number(area[0]),
        "area_um2": (high_x - low_x) * (high_y - low_y),
        "cells": int(cells),
        "power_mw": total * 1e3,
        "antenna_violations": int(nets) + int(pins),
    }


def route_violations(drc_report, metrics):
    """Violations left by the detailed router, from its report and its metrics, which must agree."""
    if drc_report is None or metrics is None:
        raise ReportError("detailed route report or metrics missing")
    try:
        recorded = json.loads(metrics)["detailedroute__route__drc_errors"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise ReportError("route metrics hold no violation count") from None
    if not isinstance(recorded, int) or recorded < 0:
        raise ReportError(f"route metrics give {recorded!r} violations")
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if listed != recorded:
        raise ReportError(f"route report lists {listed} violations, its metrics {recorded}")
    return recorded


def figures(corner_reports, drc_report, metrics):
    """Every figure of the bench, in print order."""
    missing = [corner for corner in LIBRARIES if corner not in corner_reports]
    if missing:
        raise ReportError(f"no timing report of {', '.join(missing)}")
    values = {}
    for corner in ("slow", "fast"):
        slacks = corner_slacks(corner_reports[corner], corner)
        values[f"setup_slack_{corner}_ns"] = slacks["setup"]
        values[f"hold_slack_{corner}_ns"] = slacks["hold"]
    values["route_violations"] = route_violations(drc_report, metrics)
    values.update(typical_figures(corner_reports["typical"]))
    return values
