"""Figures of a finished OpenROAD flow run."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SLACK = re.compile(rf"^(\w+) (setup|hold)_slack_ns ({NUMBER})$")
UNROUTED = re.compile(r"^unrouted_nets (\d+)$")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
DRC_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")

# Slack above this means the corner had no constrained path
NO_PATH_NS = 1e20


class ReportError(Exception):
    """A flow report that is missing, garbled or incomplete."""


def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


def read_corner_report(path, corners=CORNERS):
    """Worst setup and hold slack over the corners, and the unrouted nets."""
    slacks = {"setup": {}, "hold": {}}
    unrouted = None
    for number, line in enumerate(read_text(path).splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        slack = SLACK.match(line)
        count = UNROUTED.match(line)
        if slack:
            corner, check, value = slack.group(1), slack.group(2), float(slack.group(3))
            if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
                raise ReportError(f"{path}:{number}: no constrained {check} path at {corner}")
            if corner in slacks[check]:
                raise ReportError(f"{path}:{number}: {check} slack at {corner} given twice")
            slacks[check][corner] = value
        elif count:
            unrouted = int(count.group(1))
        else:
            raise ReportError(f"{path}:{number}: unreadable line: {line!r}")

    for check, values in slacks.items():
        missing = [corner for corner in corners if corner not in values]
        if missing:
            raise ReportError(f"{path}: no {check} slack at {', '.join(missing)}")
    if unrouted is None:
        raise ReportError(f"{path}: no count of unrouted nets")

    return {
        "setup_slack_ns": min(slacks["setup"][corner] for corner in corners),
        "hold_slack_ns": min(slacks["hold"][corner] for corner in corners),
        "unrouted_nets": unrouted,
    }


def read_route_log(path):
    """Detailed-route DRC count and antenna net violations after the last pass."""
    text = read_text(path)
    if ROUTE_DONE not in text:
        raise ReportError(f"{path}: detailed routing did not complete")
    drc = DRC_COUNT.findall(text)
    if not drc:
        raise ReportError(f"{path}: no DRC count from the detailed router")
    antenna = ANTENNA_NETS.findall(text[text.rindex(ROUTE_DONE):])
    if not antenna:
        raise ReportError(f"{path}: no antenna check after detailed routing")
    return {"drc_violations": int(drc[-1]), "antenna_violations": int(antenna[-1])}


def read_final_metrics(path):
    """Standard-cell and core area from the final stage's metrics."""
    try:
        metrics = json.loads(read_text(path))
        area = float(metrics["finish__design__instance__area__stdcell"])
        core = float(metrics["finish__design__core__area"])
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"{path}: no area ({error})") from error
    if not (math.isfinite(area) and math.isfinite(core) and 0 < area <= core):
        raise ReportError(f"{path}: area {area} um2 in a core of {core} um2")
    return {"area_um2": area, "core_area_um2": core}


def read_flow(reports, logs):
    """Every figure of one run, from its reports and logs folders."""
    reports, logs = Path(reports), Path(logs)
    corners = read_corner_report(reports / "6_finish_corners.rpt")
    route = read_route_log(logs / "5_2_route.log")
    area = read_final_metrics(logs / "6_report.json")
    violations = route["drc_violations"] + route["antenna_violations"] + corners["unrouted_nets"]
    return {
        "setup_slack_ns": corners["setup_slack_ns"],
        "hold_slack_ns": corners["hold_slack_ns"],
        "violations": violations,
        "drc_violations": route["drc_violations"],
        "antenna_violations": route["antenna_violations"],
        "unrouted_nets": corners["unrouted_nets"],
        "area_um2": area["area_um2"],
        "core_area_um2": area["core_area_um2"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reports", help="the run's reports folder")
    parser.add_argument("logs", help="the run's logs folder")
    arguments = parser.parse_args(argv)

    try:
        figures = read_flow(arguments.reports, arguments.logs)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    print(
        f"flow_report: {figures['drc_violations']} DRC, {figures['antenna_violations']} antenna, "
        f"{figures['unrouted_nets']} unrouted"
    )
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"violations = {figures['violations']}")
    print(f"area_um2 = {figures['area_um2']:.2f}")
    print(f"core_area_um2 = {figures['core_area_um2']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
