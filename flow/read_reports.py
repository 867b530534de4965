#!/usr/bin/env python3

import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
STAGE = "ihp-sg13g2/gulcap_seq/base"


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


# ROUTING

def drc_count(text, route_log):
    """Violations listed by the detailed router, which must match the count of its last iteration."""
    listed = len(re.findall(r"^violation type:", text, re.M))
    if text.strip() and not listed:
        raise ReportError("the DRC report lists no violation in a form that can be read")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log)
    if not counts:
        raise ReportError("the route log has no violation count")
    if int(counts[-1]) != listed:
        raise ReportError(f"the DRC report lists {listed} violations and the route log counts {counts[-1]}")
    return listed


def antenna_count(route_log):
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", route_log)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", route_log)
    if not nets or not pins:
        raise ReportError("the route log has no antenna check")
    return int(nets[-1]) + int(pins[-1])


def electrical_count(finish):
    total = 0
    for check in ("slew", "fanout", "cap"):
        found = re.findall(rf"^max {check} violation count (\d+)$", finish, re.M)
        if not found:
            raise ReportError(f"the final report has no max {check} violation count")
        total += int(found[-1])
    return total


# SLACK

def corner_slacks(text):
    """{corner: {"setup": ns, "hold": ns}} from report_checks -format end, written corner by corner."""
    slacks = {}
    corner = None
    kind = None
    for line in text.splitlines():
        header = re.match(r"^corner (\S+)$", line)
        if header:
            corner = header.group(1)
            if corner in slacks:
                raise ReportError(f"corner {corner} is reported twice")
            slacks[corner] = {}
            kind = None
            continue
        group = re.match(r"^(max_delay/setup|min_delay/hold) group \S+", line)
        if group:
            if corner is None:
                raise ReportError("a path group comes before any corner")
            kind = "setup" if group.group(1).startswith("max") else "hold"
            continue
        row = re.search(r"\s(-?\d+\.\d+) \((MET|VIOLATED)\)$", line)
        if row:
            if kind is None:
                raise ReportError(f"a slack outside any path group: {line.strip()}")
            slack = float(row.group(1))
            if (slack < 0) != (row.group(2) == "VIOLATED"):
                raise ReportError(f"slack and verdict disagree: {line.strip()}")
            worst = slacks[corner].get(kind)
            slacks[corner][kind] = slack if worst is None else min(worst, slack)
    for name in CORNERS:
        for kind in ("setup", "hold"):
            if kind not in slacks.get(name, {}):
                raise ReportError(f"no {kind} slack at the {name} corner")
    return slacks


def worst(slacks, kind):
    return min(slacks[name][kind] for name in CORNERS)


# RUN

def figures(work):
    work = Path(work)
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE

    route_log = read(logs / "5_2_route.log")
    finish = read(reports / "6_finish.rpt")
    constraints = read(reports / "6_check_setup.rpt")
    if constraints.strip():
        raise ReportError("check_setup found unconstrained or unclocked paths:\n" + constraints.strip())

    violations = (drc_count(read(reports / "5_route_drc.rpt"), route_log)
                  + antenna_count(route_log) + electrical_count(finish))
    slacks = corner_slacks(read(reports / "6_corner_slack.rpt"))

    lines = [f"violations = {violations}",
             f"setup_slack_ns = {worst(slacks, 'setup'):.3f}",
             f"hold_slack_ns = {worst(slacks, 'hold'):.3f}"]
    for name in CORNERS:
        lines.append(f"setup_slack_{name}_ns = {slacks[name]['setup']:.3f}")
        lines.append(f"hold_slack_{name}_ns = {slacks[name]['hold']:.3f}")
    return lines


def main(argv):
    if len(argv) != 2:
        print("usage: read_reports.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        lines = figures(argv[1])
    except ReportError as error:
        print(f"flow reports: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
