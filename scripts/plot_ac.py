#!/usr/bin/env python3
"""Transimpedance against frequency at each corner, from the ac runs of `make corners`."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from results_table import ResultsError, read_corners  # noqa: E402


def read_curve(path):
    # wrdata writes frequency and value pairs, one point a line
    points = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) < 2:
            continue
        points.append((float(fields[0]), float(fields[-1])))
    if len(points) < 10:
        raise ValueError(f"{path}: no curve")
    return points


def save(figure, axes, xlabel, ylabel, title, output):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both", linewidth=0.3)
    if title:
        axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--sim", default="build/corners")
    parser.add_argument("--output", default="doc/ac_corners.png")
    parser.add_argument("--title", default="")
    parser.add_argument("--limits", default="signoff/coqpip.limits.toml")
    args = parser.parse_args(argv)
    try:
        corners = read_corners(args.limits)
        curves = {c: read_curve(Path(args.sim) / "spec" / "ac" / c / "zt_curve.txt") for c in corners}
    except (OSError, ValueError, ResultsError) as error:
        print(f"plot_ac: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner, points in curves.items():
        axes.semilogx([f / 1e9 for f, _ in points], [z for _, z in points], label=corner)
    axes.set_xlim(0.1, 40)
    axes.set_ylim(40, 70)
    axes.legend(loc="lower left")
    save(figure, axes, "frequency (GHz)", "Zt (dBohm)", args.title, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
