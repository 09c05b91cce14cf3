# ============================================================================
# flow.py: sequencer through the stock OpenROAD flow
# ============================================================================
"""Runs OpenROAD-flow-scripts on rtl/spot_seq.sv for ihp-sg13g2 into build/flow
and prints the routed design's worst slacks and the router's violations."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PLATFORM = "ihp-sg13g2"
DESIGN = "spot_seq"
CORNERS = ("slow", "fast")

# finish report and the per-corner report must agree this closely (ns)
AGREEMENT_NS = 0.01

SECTION = re.compile(r"^=+\n(finish [^\n]+)\n-+\n(.*?)(?=^=+\n|\Z)", re.M | re.S)
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowError(RuntimeError):
    """A failed flow, or a report that is missing or garbled."""


# ---------------------------------------------------------------- parsing

def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: not finite: {text!r}")
    return value


def sections(text):
    return {name.strip(): body for name, body in SECTION.findall(text)}


def parse_finish(text):
    """Worst setup and hold slack (ns) over all corners from 6_finish.rpt."""
    found = sections(text)

    worst = found.get("finish report_worst_slack")
    if worst is None:
        raise FlowError("finish report has no report_worst_slack section")
    match = re.search(r"^worst slack max (\S+)\s*$", worst, re.M)
    if not match:
        raise FlowError("report_worst_slack section has no setup slack")
    setup = number(match.group(1), "worst setup slack")

    paths = found.get("finish report_checks -path_delay min")
    if paths is None:
        raise FlowError("finish report has no hold path section")
    slacks = re.findall(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$", paths, re.M)
    if not slacks:
        raise FlowError("hold path section has no slack")
    hold = min(number(slack, "hold slack") for slack in slacks)
    return setup, hold


def parse_corners(text):
    """Setup and hold slack (ns) at each corner from 6_finish_corners.rpt."""
    corners = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"corner (\S+) setup (\S+) hold (\S+)", line.strip())
        if not match:
            raise FlowError(f"corner report: unreadable line {line!r}")
        name = match.group(1)
        corners[name] = (number(match.group(2), f"setup slack at {name}"),
                         number(match.group(3), f"hold slack at {name}"))
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise FlowError(f"corner report lacks {', '.join(missing)}")
    return corners


def parse_route_log(text):
    """Violations left by the detailed router, from 5_2_route.log."""
    if "Complete detail routing" not in text:
        raise FlowError("detailed routing did not complete")
    counts = re.findall(r"Number of violations = (\S+?)\.?\s*$", text, re.M)
    if not counts:
        raise FlowError("route log has no violation count")
    last = counts[-1]
    if not last.isdigit():
        raise FlowError(f"route log: garbled violation count {last!r}")
    return int(last)


def check_agreement(setup, hold, corners):
    for what, flow_value, corner_value in (
            ("setup", setup, min(value[0] for value in corners.values())),
            ("hold", hold, min(value[1] for value in corners.values()))):
        if abs(flow_value - corner_value) > AGREEMENT_NS:
            raise FlowError(f"{what} slack {flow_value} of the finish report against "
                            f"{corner_value} over the corners")


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def figures(work):
    """All printed figures from a finished run under work."""
    reports = Path(work) / "reports" / PLATFORM / DESIGN / "base"
    logs = Path(work) / "logs" / PLATFORM / DESIGN / "base"

    setup, hold = parse_finish(read(reports / "6_finish.rpt"))
    corners = parse_corners(read(reports / "6_finish_corners.rpt"))
    check_agreement(setup, hold, corners)
    violations = parse_route_log(read(logs / "5_2_route.log"))

    try:
        metrics = json.loads(read(logs / "6_report.json"))
        cells = int(metrics["finish__design__instance__count__stdcell"])
        core = float(metrics["finish__design__core__area"])
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"6_report.json: {error}") from None

    values = {"setup_slack_ns": setup, "hold_slack_ns": hold,
              "route_violations": violations}
    for name, (corner_setup, corner_hold) in corners.items():
        values[f"setup_slack_{name}_ns"] = corner_setup
        values[f"hold_slack_{name}_ns"] = corner_hold
    values["cell_count"] = cells
    values["core_area_um2"] = core
    return values


# ---------------------------------------------------------------- flow

def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")

    # A fresh run every time, because the flow does not track config.mk.
    work = Path(work)
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    command = ["make", "-C", flow_home,
               f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={work}", f"SPOT_ROOT={ROOT}"]
    with open(work / "make.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise FlowError(f"flow failed with exit {result.returncode}, see {work / 'make.log'}")


def main(argv):
    work = ROOT / "build" / "flow"
    try:
        if "--reports-only" not in argv:
            run_flow(work)
        values = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
