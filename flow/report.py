#!/usr/bin/env python3
# ============================================================================
# report.py  Route violations and slack of the sequencer flow
# ============================================================================
"""Reads the reports that flow/run.sh leaves in its folder. A missing report
or an unread or garbled value stops the script with a non-zero exit before
any figure is printed."""

import math
import os
import re
import sys

ROUTE_LOG = os.path.join("logs", "sky130hd", "sequencer", "base", "5_2_route.log")
CORNERS = ("slow", "fast")

NUMBER = r"([-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations\s*=\s*(\S+?)\.?$")
WORST = re.compile(r"^worst slack (max|min)\s+(\S+)$")


class ReportError(Exception):
    """A report that cannot give the figure."""


def read_lines(path):
    if not os.path.isfile(path):
        raise ReportError(f"missing report {path}")
    with open(path) as handle:
        return [line.strip() for line in handle]


def number(text, where):
    if not re.fullmatch(NUMBER, text):
        raise ReportError(f"{where}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise ReportError(f"{where}: '{text}' is not finite")
    return value


# ----------------------------------------------------------------------------
# Detailed route
# ----------------------------------------------------------------------------
def route_violations(path):
    """Violation count after the last pass of the detailed router."""
    counts = [match.group(1) for line in read_lines(path) if (match := VIOLATIONS.search(line))]
    if not counts:
        raise ReportError(f"{path}: no violation count of the detailed router")
    count = number(counts[-1], path)
    if count != int(count) or count < 0:
        raise ReportError(f"{path}: violation count {counts[-1]}")
    return int(count)


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------
def worst_slack(path):
    """Worst setup (max) and hold (min) slack in ns; each line once."""
    found = {}
    for line in read_lines(path):
        match = WORST.match(line)
        if not match:
            continue
        kind, text = match.groups()
        if kind in found:
            raise ReportError(f"{path}: worst slack {kind} given twice")
        found[kind] = number(text, path)
    for kind in ("max", "min"):
        if kind not in found:
            raise ReportError(f"{path}: no worst slack {kind}")
    return found["max"], found["min"]


def figures(folder):
    result = {"route_violations": route_violations(os.path.join(folder, ROUTE_LOG))}
    for corner in CORNERS:
        setup, hold = worst_slack(os.path.join(folder, "sta", f"{corner}.rpt"))
        result[f"setup_slack_{corner}_ns"] = setup
        result[f"hold_slack_{corner}_ns"] = hold
    return result


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: report.py FLOW_FOLDER")
    try:
        result = figures(sys.argv[1])
    except ReportError as error:
        sys.exit(f"report.py: {error}")
    for name, value in result.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
