#!/usr/bin/env python3
"""Eye diagram of one eye run, folded over two bits after the skipped ones."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from eye import EyeError, read_waveform  # noqa: E402
from plot_ac import save  # noqa: E402


def traces(times, values, bit_s, start_s, skip_bits, delay_s=0.0, span_bits=2):
    """One trace a bit after the skipped ones, span_bits long, with the eye centres at half a bit
    and one and a half bits when delay_s is the centre's delay after the bit's start."""
    first = start_s + skip_bits * bit_s + delay_s - bit_s / 2
    folded = []
    begin = 0
    number = 0
    while True:
        edge = first + number * bit_s
        if edge + span_bits * bit_s > times[-1]:
            break
        while times[begin] < edge:
            begin += 1
        trace = []
        index = begin
        while index < len(times) and times[index] <= edge + span_bits * bit_s:
            trace.append((times[index] - edge, values[index]))
            index += 1
        folded.append(trace)
        number += 1
    if not folded:
        raise EyeError("no whole trace after the skipped bits")
    return folded


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("waveform")
    parser.add_argument("--output", required=True)
    parser.add_argument("--bit-ps", type=float, default=125.0)
    parser.add_argument("--start-ps", type=float, default=200.0)
    parser.add_argument("--skip-bits", type=int, default=127)
    parser.add_argument("--delay-ps", type=float, default=0.0, help="eye centre after the bit's start")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        times, values = read_waveform(args.waveform)
        folded = traces(times, values, args.bit_ps * 1e-12, args.start_ps * 1e-12, args.skip_bits,
                        args.delay_ps * 1e-12)
    except (EyeError, OSError) as error:
        print(f"plot_eye: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for trace in folded:
        axes.plot([phase * 1e12 for phase, _ in trace], [value * 1e3 for _, value in trace],
                  color="tab:blue", linewidth=0.4, alpha=0.5)
    axes.set_xlim(0, 2 * args.bit_ps)
    save(figure, axes, "time (ps)", "out (mV)", args.title, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
