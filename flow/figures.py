"""Figures of the sequencer's flow run, read from the detailed router's log and the final timing log."""

import argparse
import math
import re
import sys
from pathlib import Path

CHECKS = [(check, corner) for check in ("setup", "hold") for corner in ("slow", "fast")]


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise ReportError(f"can't read {path}: {error.strerror}") from error


def route_violations(text):
    # The last count is the router's final one; antenna counts follow its last check.
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise ReportError("the detailed router did not complete")
    drc = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not drc:
        raise ReportError("no final violation count from the detailed router")
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    if not nets:
        raise ReportError("no antenna check after detailed routing")
    return int(drc[-1]) + int(nets[-1])


def worst_slacks(text):
    found = {}
    for check, corner, value in re.findall(r"^figure (setup|hold) (slow|fast) (\S+)$", text, re.M):
        try:
            slack = float(value)
        except ValueError:
            raise ReportError(f"unreadable {check} slack at {corner}: {value}") from None
        # An unconstrained design reports an infinite slack.
        if not math.isfinite(slack) or abs(slack) > 1e3:
            raise ReportError(f"{check} slack at {corner} is {value}, so nothing is timed")
        found[check, corner] = slack
    missing = [f"{check} at {corner}" for check, corner in CHECKS if (check, corner) not in found]
    if missing:
        raise ReportError("no slack for " + ", ".join(missing))
    return tuple(min(found[check, corner] for corner in ("slow", "fast")) for check in ("setup", "hold"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--sta-log", required=True)
    args = parser.parse_args(argv)
    try:
        violations = route_violations(read(args.route_log))
        setup, hold = worst_slacks(read(args.sta_log))
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
