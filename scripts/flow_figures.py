"""Violations and worst slacks of the sequencer's routed layout, from the checks on its final database."""

import argparse
import math
import re
import sys

DRC_LINES = (re.compile(r"violation type: \S.*"), re.compile(r"\tsrcs:.*"),
             re.compile(r"\tbbox = \(.*\) - \(.*\) on Layer \S+"))
ANTENNA = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
UNROUTED = re.compile(r"unrouted nets (\d+)")
UNITS = re.compile(r"\s*time 1(\S+)")
SLACK = re.compile(r"worst slack (max|min) (\S+)")
UNCONSTRAINED = re.compile(r"Warning: There (is|are) ")


class FlowError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def only(path, lines, pattern, what):
    found = [match for match in map(pattern.fullmatch, lines) if match]
    if len(found) != 1:
        raise FlowError(f"{path}: {len(found)} lines of {what}, one expected")
    return found[0]


def drc_count(path):
    """Markers in a report of the detailed router's DRC, each written as three lines."""
    lines = [line for line in read(path) if line.strip()]
    for number, line in enumerate(lines):
        if not DRC_LINES[number % 3].fullmatch(line):
            raise FlowError(f"{path}: unexpected line {line!r}")
    if len(lines) % 3:
        raise FlowError(f"{path}: the last marker is cut short")
    return len(lines) // 3


def check_counts(path):
    lines = read(path)
    antenna = int(only(path, lines, ANTENNA, "antenna net violations").group(1))
    unrouted = int(only(path, lines, UNROUTED, "unrouted nets").group(1))
    return antenna, unrouted


def slacks(path):
    """Worst setup and hold slack in ns of one corner's timing log."""
    lines = read(path)
    for line in lines:
        if UNCONSTRAINED.match(line):
            raise FlowError(f"{path}: {line}")
    unit = only(path, lines, UNITS, "time unit").group(1)
    if unit != "ns":
        raise FlowError(f"{path}: time unit {unit}, ns expected")
    found = {}
    for kind in ("max", "min"):
        match = [m for m in map(SLACK.fullmatch, lines) if m and m.group(1) == kind]
        if len(match) != 1:
            raise FlowError(f"{path}: {len(match)} lines of worst {kind} slack, one expected")
        try:
            value = float(match[0].group(2))
        except ValueError:
            raise FlowError(f"{path}: worst {kind} slack {match[0].group(2)!r}") from None
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{path}: worst {kind} slack {value}, so no path is timed")
        found[kind] = value
    return found["max"], found["min"]


def figures(drc, checks, timing):
    """timing maps each corner to its timing log."""
    if not timing:
        raise FlowError("no corner to time")
    antenna, unrouted = check_counts(checks)
    violations = drc_count(drc) + antenna + unrouted
    corners = {corner: slacks(path) for corner, path in timing.items()}
    for corner, (setup, hold) in corners.items():
        print(f"{corner}: setup slack {setup} ns, hold slack {hold} ns", file=sys.stderr)
    return [("violations", violations),
            ("setup_slack_ns", min(setup for setup, _ in corners.values())),
            ("hold_slack_ns", min(hold for _, hold in corners.values()))]


def corner_log(text):
    corner, separator, path = text.partition("=")
    if not separator or not corner or not path:
        raise argparse.ArgumentTypeError(f"{text!r} is not CORNER=LOG")
    return corner, path


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc", required=True, help="report of drt::check_drc")
    parser.add_argument("--checks", required=True, help="log of the antenna and routing checks")
    parser.add_argument("timing", nargs="+", type=corner_log, help="CORNER=LOG, one a corner")
    args = parser.parse_args(argv)
    timing = dict(args.timing)
    if len(timing) != len(args.timing):
        parser.error("a corner is given twice")
    try:
        result = figures(args.drc, args.checks, timing)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
