#!/usr/bin/env python3
"""Typical figures of the front end from the ac, noise and eye runs of `make typ`."""
import argparse
import re
import sys
from pathlib import Path

from results_table import ResultsError, netlist_kind, run_id

FIGURES = [
    ("ac", "zt_db", "transimpedance at 100 MHz", "dBohm", 2),
    ("ac", "bw_ghz", "-3 dB bandwidth", "GHz", 2),
    ("ac", "peaking_db", "peaking", "dB", 2),
    ("ac", "s11_db", "S11 to 5 GHz, photodiode removed", "dB", 2),
    ("ac", "psr_100mhz_db", "out over vdd at 100 MHz", "dB", 2),
    ("noise", "irn_ua", "input-referred noise to 7.5 GHz", "uA", 3),
    ("eye", "eye_mv", "eye opening, PRBS7 at 8 Gb/s", "mV", 1),
    ("eye", "bit_errors", "bit errors at the eye centre", "", 0),
    ("eye", "power_mw", "supply power", "mW", 1),
]


def figure(folder, name):
    # a deck prints its figures in run.log, a post script in post.log, a command in command.log
    for log in (folder / "run.log", folder / "post.log", folder / "command.log"):
        text = log.read_text() if log.is_file() else ""
        match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if match:
            try:
                return float(match.group(1))
            except ValueError:
                raise ResultsError(f"{log}: {name} is no number") from None
    raise ResultsError(f"{folder}: no {name}")


def summary(sim, corner):
    spec = Path(sim) / "spec"
    figures = {(bench, name): figure(spec / bench / corner, name) for bench, name, *_ in FIGURES}
    kind, sentence = netlist_kind(sim)
    lines = [f"Typical figures at {corner}, run {run_id(sim)}. {sentence}", "",
             "| Figure | Value | Unit |", "|---|---|---|"]
    for bench, name, label, unit, digits in FIGURES:
        lines.append(f"| {label} ({bench}.{name}) | {figures[bench, name]:.{digits}f} | {unit} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--sim", default="build/typ")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    try:
        print(summary(args.sim, args.corner))
    except (ResultsError, OSError) as error:
        print(f"typical: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
