#!/usr/bin/env python3
"""Figures of the SAR logic's OpenROAD run: worst slack over the corners and the routing violations left."""

import argparse
import math
import pathlib
import re
import sys

CORNERS = ("slow", "fast")
SLACK_LINE = re.compile(r"corner (\S+) setup_slack (\S+) hold_slack (\S+)")
VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
DRC_ENTRY = re.compile(r"^violation type:", re.MULTILINE)

# OpenSTA prints about 1e30 when no path is constrained
LARGEST_SLACK_NS = 1e3


class ReportError(Exception):
    pass


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise ReportError(f"can't read {path}: {error.strerror}") from error


def corner_slack(path, corner):
    """Setup and hold slack in ns from final_timing.tcl's summary of one corner."""
    lines = [line for line in read(path).splitlines() if line.strip()]
    if len(lines) != 1:
        raise ReportError(f"{path}: expected one summary line, found {len(lines)}")
    match = SLACK_LINE.fullmatch(lines[0].strip())
    if not match:
        raise ReportError(f"{path}: unreadable summary line {lines[0]!r}")
    if match.group(1) != corner:
        raise ReportError(f"{path}: summary is for corner {match.group(1)}, not {corner}")
    slacks = []
    for text in match.group(2, 3):
        try:
            value = float(text)
        except ValueError:
            raise ReportError(f"{path}: slack {text!r} is no number") from None
        if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
            raise ReportError(f"{path}: slack {text} ns means no constrained path")
        slacks.append(value)
    return tuple(slacks)


def route_violations(log_path, drc_path):
    """Violations after the last iteration of the detailed router, checked against its DRC report."""
    log = read(log_path)
    done = log.rfind(ROUTE_DONE)
    if done < 0:
        raise ReportError(f"{log_path}: detailed routing did not complete")
    counts = VIOLATIONS_LINE.findall(log[:done])
    if not counts:
        raise ReportError(f"{log_path}: no violation count before the end of detailed routing")
    count = int(counts[-1])
    listed = len(DRC_ENTRY.findall(read(drc_path)))
    if listed != count:
        raise ReportError(f"{drc_path} lists {listed} violations, but {log_path} counts {count}")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", type=pathlib.Path, help="the flow's WORK_HOME, such as build/flow")
    parser.add_argument("--platform", default="ihp-sg13g2")
    parser.add_argument("--design", default="sar_ctrl")
    parser.add_argument("--variant", default="base")
    args = parser.parse_args(argv)

    run = pathlib.Path(args.platform, args.design, args.variant)
    reports = args.work / "reports" / run
    logs = args.work / "logs" / run
    try:
        slacks = [corner_slack(reports / f"6_slack_{corner}.rpt", corner) for corner in CORNERS]
        violations = route_violations(logs / "5_2_route.log", reports / "5_route_drc.rpt")
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {min(setup for setup, _ in slacks):.4f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slacks):.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
