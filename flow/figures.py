"""Reads the flow's timing summary and the detailed router's report, and prints the flow's figures."""

import argparse
import math
import os
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
COUNTS = ("constraint_problems", "cells")
AREAS = ("cell_area_um2", "die_area_um2")


def fail(message):
    sys.exit(f"flow figures: {message}")


def read_timing(path):
    slacks, values = {}, {}
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        fail(f"cannot read {path}: {error}")
    for line in lines:
        words = line.split()
        if not words:
            continue
        if len(words) == 3 and words[0] in CORNERS and words[1] in CHECKS:
            key, value = (words[0], words[1]), words[2]
            store = slacks
        elif len(words) == 2 and words[0] in COUNTS + AREAS:
            key, value = words[0], words[1]
            store = values
        else:
            fail(f"unexpected line in {path}: {line!r}")
        if key in store:
            fail(f"{path} gives {key} twice")
        try:
            number = float(value)
        except ValueError:
            fail(f"unreadable number in {path}: {line!r}")
        # the timer gives about 1e30 where nothing is constrained
        if not math.isfinite(number) or abs(number) >= 1e6:
            fail(f"{path} has no real figure for {key}: {value}")
        store[key] = number
    missing = [f"{c} {k}" for c in CORNERS for k in CHECKS if (c, k) not in slacks]
    missing += [name for name in COUNTS + AREAS if name not in values]
    if missing:
        fail(f"{path} lacks {', '.join(missing)}")
    return slacks, values


def read_violations(path):
    count = 0
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        fail(f"cannot read {path}: {error}")
    for line in lines:
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not (line.startswith(("\t", " ")) and count):
            fail(f"unexpected line in {path}: {line!r}")
    return count


def read_route_log(path):
    try:
        text = open(path).read()
    except OSError as error:
        fail(f"cannot read {path}: {error}")
    counts = re.findall(r"Number of violations = (\d+)\.", text)
    if not counts:
        fail(f"{path} gives no count of violations")
    return int(counts[-1])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--timing", required=True, help="summary written by flow/timing.tcl")
    parser.add_argument("--drc", required=True, help="the detailed router's violation report")
    parser.add_argument("--route-log", required=True, help="the detailed router's log")
    args = parser.parse_args()

    slacks, values = read_timing(args.timing)
    violations = read_violations(args.drc)
    logged = read_route_log(args.route_log)
    if logged != violations:
        fail(f"{args.drc} lists {violations} violations and {args.route_log} counts {logged}")
    if values["constraint_problems"]:
        log = os.path.join(os.path.dirname(args.timing), "timing.log")
        fail(f"check_setup found unconstrained or unclocked paths, see {log}")

    print(f"setup_slack_ns = {min(slacks[c, 'setup'] for c in CORNERS):.3f}")
    print(f"hold_slack_ns = {min(slacks[c, 'hold'] for c in CORNERS):.3f}")
    print(f"route_violations = {violations}")
    for corner in CORNERS:
        for check in CHECKS:
            print(f"{check}_slack_{corner}_ns = {slacks[corner, check]:.3f}")
    print(f"cells = {int(values['cells'])}")
    print(f"cell_area_um2 = {values['cell_area_um2']:.1f}")
    print(f"die_area_um2 = {values['die_area_um2']:.1f}")


if __name__ == "__main__":
    main()
