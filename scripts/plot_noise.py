#!/usr/bin/env python3
"""Input-referred noise density of one noise run: output density over the 100 MHz transimpedance."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from plot_ac import read_curve, save  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("density", help="noise_density.txt of a noise run")
    parser.add_argument("--output", required=True)
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        points = read_curve(args.density)
    except (OSError, ValueError) as error:
        print(f"plot_noise: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.loglog([f / 1e9 for f, _ in points], [d * 1e12 for _, d in points])
    save(figure, axes, "frequency (GHz)", "input noise (pA/sqrt(Hz))", args.title, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
