"""Figures of the flow bench: worst slack of both corners, routing violations, power."""

import re
import sys

FIGURE = re.compile(r"^([a-z_]+) = (-?[0-9.]+)$")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.$")
NET_ANTENNAS = re.compile(r"\[INFO ANT-0002\] Found ([0-9]+) net violations\.$")


def fail(message):
    sys.exit(f"flow figures: {message}")


def read_figures(path):
    figures = {}
    for line in open(path):
        match = FIGURE.match(line.strip())
        if not match:
            fail(f"unread line in {path}: {line.strip()!r}")
        name, value = match.groups()
        figures.setdefault(name, []).append(float(value))
    return figures


def last_count(pattern, path):
    counts = [int(m.group(1)) for m in map(pattern.match, open(path)) if m]
    if not counts:
        fail(f"no {pattern.pattern!r} in {path}")
    return counts[-1]


# An empty report means a clean route, so each count must agree with the tool's log.
def listed_count(report, start, log, pattern, what):
    count = 0
    for line in open(report):
        if line.startswith(start):
            count += 1
        elif line.strip() and not line[0].isspace():
            fail(f"unread line in {report}: {line.strip()!r}")
    if count != last_count(pattern, log):
        fail(f"{report} lists {count} {what}, the log another number")
    return count


def main():
    figures_path, drc_report, antenna_report, route_log = sys.argv[1:]
    figures = read_figures(figures_path)
    expected = {"setup_slack_ns": 2, "hold_slack_ns": 2, "power_calibration_uw": 1,
                "power_valid_uw": 1, "leakage_ua": 1, "cells": 1}
    for name, count in expected.items():
        if len(figures.get(name, [])) != count:
            fail(f"{name} found {len(figures.get(name, []))} times, not {count}")

    print(f"setup_slack_ns = {min(figures['setup_slack_ns']):.3f}")
    print(f"hold_slack_ns = {min(figures['hold_slack_ns']):.3f}")
    violations = listed_count(drc_report, "violation type:", route_log, VIOLATIONS, "violations")
    antennas = listed_count(antenna_report, "Net:", route_log, NET_ANTENNAS, "nets")
    print(f"route_violations = {violations + antennas}")
    print(f"power_calibration_uw = {figures['power_calibration_uw'][0]:.1f}")
    print(f"power_valid_uw = {figures['power_valid_uw'][0]:.3f}")
    print(f"leakage_ua = {figures['leakage_ua'][0]:.4f}")
    print(f"cells = {int(figures['cells'][0])}")


if __name__ == "__main__":
    main()
