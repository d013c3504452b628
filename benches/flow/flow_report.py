# ----------------------------------------------------------------------------
# flow_report.py  Routing and slack figures from the flow's logs
# ----------------------------------------------------------------------------
import json
import math
import re
import sys
from pathlib import Path

CORNERS        = ("slow", "fast")
LIBERTY_TAGS   = {"slow": "_SS_", "fast": "_FF_"}
TIME_UNIT      = "1ps"
ROUTE_LOG      = "5_2_route.log"
FINAL_METRICS  = "6_report.json"
CELL_COUNT     = "finish__design__instance__count__stdcell"
CELL_AREA      = "finish__design__instance__area__stdcell"


class FlowReportError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowReportError(f"{what}: {text} is not finite")
    return value


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"no file {path}")
    return path.read_text(errors="replace")


def check_errors(text, what):
    errors = re.findall(r"^\[ERROR .*$", text, re.M)
    if errors:
        raise FlowReportError(f"{what}: {errors[0]}")


# ----------------------------------------------------------------------------
# detailed routing
# ----------------------------------------------------------------------------
def route_violations(text):
    """Violations left after the detailed router's last iteration."""
    check_errors(text, "route log")
    done = re.search(r"^\[INFO DRT-0198\] Complete detail routing\.", text, re.M)
    if not done:
        raise FlowReportError("route log: detailed routing did not complete")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+)$", text[:done.start()], re.M)
    if not counts:
        raise FlowReportError("route log: no violation count")
    last = counts[-1].rstrip(".")
    if not re.fullmatch(r"\d+", last):
        raise FlowReportError(f"route log: violation count '{counts[-1]}' is not a whole number")
    return int(last)


# ----------------------------------------------------------------------------
# slack at one corner
# ----------------------------------------------------------------------------
def corner_slack(text, corner):
    """Worst setup and hold slack (ps) of a slack.tcl log run at corner."""
    what = f"{corner} slack log"
    check_errors(text, what)

    if re.findall(r"^corner (\S+)$", text, re.M) != [corner]:
        raise FlowReportError(f"{what}: not a run at the {corner} corner")
    libraries = re.findall(r"^liberty (\S+)$", text, re.M)
    if not libraries:
        raise FlowReportError(f"{what}: no Liberty listed")
    foreign = [name for name in libraries if LIBERTY_TAGS[corner] not in Path(name).name]
    if foreign:
        raise FlowReportError(f"{what}: {Path(foreign[0]).name} is not a {corner} Liberty")
    if re.findall(r"^\s*time (\S+)$", text, re.M) != [TIME_UNIT]:
        raise FlowReportError(f"{what}: time unit is not {TIME_UNIT}")

    slack = {}
    for check in ("max", "min"):
        found = re.findall(rf"^worst slack {check} (\S+)$", text, re.M)
        if len(found) != 1:
            raise FlowReportError(f"{what}: {len(found)} worst {check} slack lines")
        slack[check] = number(found[0], f"{what} {check}")
    return slack["max"], slack["min"]


# ----------------------------------------------------------------------------
# size
# ----------------------------------------------------------------------------
def cell_figures(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"final metrics: {error}") from None
    figures = []
    for key in (CELL_COUNT, CELL_AREA):
        if key not in metrics:
            raise FlowReportError(f"final metrics: no {key}")
        figures.append(number(str(metrics[key]), key))
    return figures


# ----------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------
def figures(log_dir):
    """Yields (name, value) for every figure read, and an error for each one that was not."""
    log_dir = Path(log_dir)

    try:
        yield "route_violations", route_violations(read(log_dir / ROUTE_LOG))
    except FlowReportError as error:
        yield None, error

    for corner in CORNERS:
        try:
            setup, hold = corner_slack(read(log_dir / f"slack_{corner}.log"), corner)
            yield f"setup_slack_{corner}_ps", setup
            yield f"hold_slack_{corner}_ps", hold
        except FlowReportError as error:
            yield None, error

    try:
        cells, area = cell_figures(read(log_dir / FINAL_METRICS))
        yield "cells", int(cells)
        yield "area_um2", area
    except FlowReportError as error:
        yield None, error


def main(argv):
    if len(argv) != 2:
        print("usage: flow_report.py LOG_DIR", file=sys.stderr)
        return 2
    status = 0
    for name, value in figures(argv[1]):
        if name is None:
            print(f"flow_report: {value}", file=sys.stderr)
            status = 1
        elif isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.2f}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
