#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

NUMBER = r"(-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class FlowReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowReportError(f"{path}: {error.strerror}") from None


# ROUTING

def drc_violations(report_path, log_path):
    """Markers left by the detailed router, one 'violation type:' block each.

    The router's log gives the count of its last iteration, so the two must
    agree.
    """
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", read(log_path))
    if not counts:
        raise FlowReportError(f"{log_path}: no detailed routing iteration")
    logged = int(counts[-1])

    markers = 0
    for line in read(report_path).splitlines():
        if line.startswith("violation type:"):
            markers += 1
        elif line.strip() and not line[0].isspace():
            raise FlowReportError(f"{report_path}: unexpected line {line!r}")
    if markers != logged:
        raise FlowReportError(f"{report_path}: {markers} markers against {logged} in {log_path}")
    return logged


def antenna_violations(report_path, log_path):
    """Nets that break the antenna rule after routing.

    The router's log gives the count of its last check and the report names
    each net, so the two must agree.
    """
    counts = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", read(log_path))
    if not counts:
        raise FlowReportError(f"{log_path}: no antenna check")
    logged = int(counts[-1])

    nets = 0
    for line in read(report_path).splitlines():
        if re.match(r"Net \S+", line):
            nets += 1
        elif line.strip() and not line[0].isspace():
            raise FlowReportError(f"{report_path}: unexpected line {line!r}")
    if nets != logged:
        raise FlowReportError(f"{report_path}: {nets} nets against {logged} in {log_path}")
    return logged


# DESIGN

def design(path):
    """Placed cells without fillers, their area in um2 and the core utilization
    in percent, from the final report."""
    text = read(path)
    areas = re.findall(rf"^Design area {NUMBER} um\^2 {NUMBER}% utilization\.", text, re.MULTILINE)
    totals = re.findall(rf"^\s+Total\s+(\d+)\s+{NUMBER}\s*$", text, re.MULTILINE)
    fillers = re.findall(rf"^\s+Fill cell\s+(\d+)\s+{NUMBER}\s*$", text, re.MULTILINE)
    if len(areas) != 1 or len(totals) != 1 or len(fillers) > 1:
        raise FlowReportError(f"{path}: no single design area and cell count")
    filler_count = int(fillers[0][0]) if fillers else 0
    return {"cells": int(totals[0][0]) - filler_count, "area_um2": float(areas[0][0]),
            "utilization_pct": float(areas[0][1])}


# TIMING

def corner_slack(path):
    """Worst setup and hold slack and both total negative slacks, in ns, of
    one corner's report."""
    text = read(path)
    found = {}
    for key, pattern in (("setup", r"worst slack max"), ("hold", r"worst slack min"),
                         ("setup_tns", r"tns max"), ("hold_tns", r"tns min")):
        values = re.findall(rf"^{pattern} {NUMBER}\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise FlowReportError(f"{path}: {len(values)} lines of '{pattern}'")
        found[key] = float(values[0])
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the routed logic from the flow's reports.")
    parser.add_argument("--drc", required=True, help="detailed router's DRC report")
    parser.add_argument("--antenna", required=True, help="antenna report of the routed block")
    parser.add_argument("--route-log", required=True, help="detailed router's log")
    parser.add_argument("--final-log", required=True, help="log of the flow's final report")
    parser.add_argument("--corner", nargs=2, action="append", required=True, metavar=("NAME", "REPORT"),
                        help="a corner's name and its timing report")
    args = parser.parse_args(argv)

    try:
        figures = [("violations", drc_violations(args.drc, args.route_log)
                    + antenna_violations(args.antenna, args.route_log))]
        figures += list(design(args.final_log).items())
        for name, report in args.corner:
            slack = corner_slack(report)
            figures += [(f"setup_slack_{name}_ns", slack["setup"]), (f"hold_slack_{name}_ns", slack["hold"]),
                        (f"setup_tns_{name}_ns", slack["setup_tns"]), (f"hold_tns_{name}_ns", slack["hold_tns"])]
    except FlowReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 2

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
