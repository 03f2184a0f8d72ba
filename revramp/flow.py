#-------------------------------------------------------------------------------
# flow.py  stock OpenROAD flow of the sequencer and its figures
#-------------------------------------------------------------------------------
"""The flow bench: the sequencer through the stock OpenROAD flow.

flow/run.sh takes the sequencer from synthesis to the routed design in
$SIGNOFF_DIR (build/flow when run by hand). The figures are then read from the
flow's own reports: the final metrics, the slack of each corner written by
flow/corners.tcl after the final extraction, the detailed router's DRC report
and the antenna check after routing.
"""

import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
STAGE = Path("sky130hd") / "revramp_logic" / "base"
CORNERS = ("slow", "fast")
LARGEST_SLACK = 1e6                             # ns; the timer gives 1e30 s where no path is timed
AGREEMENT = 0.0005                              # ns, the corner report's rounding
LOG_TAIL = 30

DRC_ENTRY = re.compile(r"^violation type:\s*\S")
DRC_DETAIL = re.compile(r"^\s+(srcs:|bbox = \()")
CORNER_HEADER = ["corner", "setup_ns", "hold_ns"]


class FlowError(RuntimeError):
    """A flow run or a report that did not give what was asked of it."""


#---------------------------------------- report parsing
def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text!r} is not a finite number")
    return value


def read_metrics(text, keys):
    """The named figures of an ORFS metrics JSON."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"metrics: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise FlowError("metrics: not a JSON object")
    found = {}
    for key in keys:
        if key not in metrics:
            raise FlowError(f"metrics: no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise FlowError(f"metrics: {key} is {value!r}, not a number")
        found[key] = number(str(value), key)
    return found


def read_corners(text):
    """Setup and hold slack in ns of each corner, from flow/corners.tcl's report."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != CORNER_HEADER:
        raise FlowError(f"corner report: header is not {' '.join(CORNER_HEADER)}")
    found = {}
    for fields in lines[1:]:
        if len(fields) != 3:
            raise FlowError(f"corner report: unread line {' '.join(fields)!r}")
        corner = fields[0]
        if corner in found:
            raise FlowError(f"corner report: {corner} twice")
        setup, hold = (number(field, f"{corner} {kind}") for field, kind in zip(fields[1:], ("setup", "hold")))
        for kind, slack in (("setup", setup), ("hold", hold)):
            if abs(slack) > LARGEST_SLACK:
                raise FlowError(f"corner report: {corner} {kind} slack {slack:g} ns, so no path is timed")
        found[corner] = (setup, hold)
    if missing := [corner for corner in CORNERS if corner not in found]:
        raise FlowError(f"corner report: no {', '.join(missing)} corner")
    return found


def count_drc(text):
    """Violations in the detailed router's DRC report; an empty report is a clean route."""
    count = 0
    for line in text.splitlines():
        if DRC_ENTRY.match(line):
            count += 1
        elif line.strip() and not DRC_DETAIL.match(line):
            raise FlowError(f"DRC report: unread line {line.strip()!r}")
    return count


def whole(value, what):
    if value != int(value) or value < 0:
        raise FlowError(f"{what}: {value:g} is not a count")
    return int(value)


#---------------------------------------- figures of one run
def figures(folder):
    """Figures of the run in folder, each checked against a second source where the flow has one."""
    logs, reports = folder / "logs" / STAGE, folder / "reports" / STAGE

    final = read_metrics(read(logs / "6_report.json"), [
        "finish__timing__setup__ws", "finish__timing__hold__ws",
        "finish__design__instance__count__stdcell", "finish__design__instance__area__stdcell",
        "finish__design__instance__count__class:tap_cell", "finish__design__instance__area__class:tap_cell",
        "finish__design__core__area"])
    route = read_metrics(read(logs / "5_2_route.json"), [
        "detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"])
    corners = read_corners(read(reports / "6_corners.rpt"))

    # the router's own count and its report must agree
    drc = count_drc(read(reports / "5_route_drc.rpt"))
    if drc != whole(route["detailedroute__route__drc_errors"], "DRC errors"):
        raise FlowError(f"DRC report lists {drc} violations, the route metrics "
                        f"{route['detailedroute__route__drc_errors']:g}")
    antennas = whole(route["detailedroute__antenna__violating__nets"], "antenna nets")

    setup = min(setup for setup, _ in corners.values())
    hold = min(hold for _, hold in corners.values())
    for kind, worst, key in (("setup", setup, "finish__timing__setup__ws"), ("hold", hold, "finish__timing__hold__ws")):
        if abs(worst - final[key]) > AGREEMENT:
            raise FlowError(f"worst {kind} slack {worst:.4f} ns of the corners against {final[key]:.4f} ns in the metrics")

    cells = whole(final["finish__design__instance__count__stdcell"], "cells")
    taps = whole(final["finish__design__instance__count__class:tap_cell"], "tap cells")
    return {
        "drc": drc, "antennas": antennas, "setup": setup, "hold": hold, "corners": corners,
        "cells": cells - taps, "taps": taps,
        "area": final["finish__design__instance__area__stdcell"] - final["finish__design__instance__area__class:tap_cell"],
        "core": final["finish__design__core__area"],
    }


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from None


#---------------------------------------- flow run
def work_folder():
    """$SIGNOFF_DIR under the sign-off tool, else build/flow."""
    return Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()


def run_flow(folder):
    """Runs the flow into folder; wall and CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "run.log"
    before, start = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic()
    with open(log, "w") as output:
        status = subprocess.run(["bash", str(SCRIPT), str(folder)], cwd=ROOT, stdout=output,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if status != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-LOG_TAIL:])
        raise FlowError(f"flow/run.sh exited with {status}; end of {log}:\n{tail}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return wall, cpu


def main():
    folder = work_folder()
    wall, cpu = run_flow(folder)
    found = figures(folder)

    print(f"violations = {found['drc'] + found['antennas']}")
    print(f"note: violations counts the detailed router's DRC markers ({found['drc']}) and the nets "
          f"that check_antennas flags after routing ({found['antennas']})")
    print(f"setup_slack_ns = {found['setup']:.4f}")
    print(f"hold_slack_ns = {found['hold']:.4f}")
    for corner, (setup, hold) in found["corners"].items():
        print(f"note: {corner} corner: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns, 5% derate included")
    print(f"note: {found['cells']} cells of {found['area']:.1f} um2 beside {found['taps']} tap cells, "
          f"in a core of {found['core']:.1f} um2")
    print(f"note: the flow took {wall / 60:.2f} minutes")
    print(f"cpu_min = {cpu / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
