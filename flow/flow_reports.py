"""Flow report reader"""

import math
import re
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# A slack this large means that no path was timed
UNTIMED_NS = 1.0e3

VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ROUTE_DONE = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.\s*$")
DRC_TYPE = re.compile(r"^\s*violation type:\s*\S")
DRC_BOX = re.compile(r"^\s*bbox = \(\s*[-\d.]+,\s*[-\d.]+\s*\) - \(\s*[-\d.]+,\s*[-\d.]+\s*\) on Layer \S+\s*$")
SLACK = re.compile(r"^(\S+) (\S+) (\S+)$")


class FlowReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: missing")
    return path.read_text(errors="replace")


def route_violations(log_text, drc_text, where="detailed route"):
    """Violations left by the detailed router, from its log and its DRC report."""
    counts = []
    done = False
    for line in log_text.splitlines():
        match = VIOLATIONS.search(line)
        if match:
            if done:
                raise FlowReportError(f"{where}: violation count after the end of routing")
            counts.append(int(match.group(1)))
        elif ROUTE_DONE.search(line):
            done = True
    if not done:
        raise FlowReportError(f"{where}: the log never completes detailed routing")
    if not counts:
        raise FlowReportError(f"{where}: the log gives no violation count")

    # Check that every marker in the DRC report has its box
    markers = 0
    open_marker = False
    for number, line in enumerate(drc_text.splitlines(), 1):
        if DRC_TYPE.match(line):
            if open_marker:
                raise FlowReportError(f"{where}: DRC report line {number} starts a marker before the last one has its box")
            markers += 1
            open_marker = True
        elif DRC_BOX.match(line):
            if not open_marker:
                raise FlowReportError(f"{where}: DRC report line {number} has a box without a marker")
            open_marker = False
        elif line.strip() and not open_marker:
            raise FlowReportError(f"{where}: DRC report line {number} is not understood: {line.strip()}")
    if open_marker:
        raise FlowReportError(f"{where}: DRC report ends inside a marker")

    if markers != counts[-1]:
        raise FlowReportError(f"{where}: the log gives {counts[-1]} violations and the DRC report {markers}")
    return counts[-1]


def corner_slack(text, where="corner slack report", corners=CORNERS):
    """Worst setup and hold slack in ns over the corners, and each corner's own."""
    slacks = {}
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if ended:
            raise FlowReportError(f"{where}: line {number} follows the end line")
        if line == "end":
            ended = True
            continue
        match = SLACK.match(line)
        if not match or match.group(2) not in CHECKS:
            raise FlowReportError(f"{where}: line {number} is not understood: {line}")
        corner, check, value = match.groups()
        try:
            slack = float(value)
        except ValueError:
            raise FlowReportError(f"{where}: line {number} has no number: {line}") from None
        if not math.isfinite(slack) or abs(slack) >= UNTIMED_NS:
            raise FlowReportError(f"{where}: {corner} {check} slack {value} means that no path was timed")
        if (corner, check) in slacks:
            raise FlowReportError(f"{where}: {corner} {check} is given twice")
        slacks[(corner, check)] = slack
    if not ended:
        raise FlowReportError(f"{where}: no end line, so the report is truncated")

    missing = [f"{corner} {check}" for corner in corners for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FlowReportError(f"{where}: no slack for {', '.join(missing)}")
    extra = sorted({corner for corner, _ in slacks} - set(corners))
    if extra:
        raise FlowReportError(f"{where}: unexpected corners {', '.join(extra)}")

    worst = {check: min(slacks[(corner, check)] for corner in corners) for check in CHECKS}
    return worst, slacks
