#!/usr/bin/env python3
"""Vertical eye opening and bit errors of the front end's PRBS7 response."""
import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from prbs import prbs7  # noqa: E402


class EyeError(Exception):
    pass


def read_waveform(path):
    path = Path(path)
    if not path.is_file():
        raise EyeError(f"{path}: no waveform file")
    rows = path.read_text().split("\n")
    header = rows[0].split()
    if len(header) < 2 or header[0].lower() != "time":
        raise EyeError(f"{path}: the first line must name the columns, time first")
    times, values = [], []
    for number, row in enumerate(rows[1:], start=2):
        if not row.strip():
            continue
        words = row.split()
        if len(words) != len(header):
            raise EyeError(f"{path}:{number}: {len(words)} columns, expected {len(header)}")
        try:
            time, value = float(words[0]), float(words[1])
        except ValueError:
            raise EyeError(f"{path}:{number}: not a number: {row.strip()}") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise EyeError(f"{path}:{number}: not a finite number: {row.strip()}")
        if times and time < times[-1]:
            raise EyeError(f"{path}:{number}: time goes backwards")
        times.append(time)
        values.append(value)
    if len(times) < 2:
        raise EyeError(f"{path}: fewer than two samples")
    return times, values


def sample(times, values, at):
    # linear interpolation by bisection
    low, high = 0, len(times) - 1
    if at < times[0] or at > times[-1]:
        raise EyeError(f"sample at {at:.4e} s lies outside the waveform")
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span <= 0:
        return values[low]
    return values[low] + (values[high] - values[low]) * (at - times[low]) / span


def levels_at(times, values, bits, bit_s, start_s, skip, inverting, delay):
    ones, zeros = [], []
    for index in range(skip, len(bits)):
        level = sample(times, values, start_s + index * bit_s + delay)
        if inverting:
            level = -level
        (ones if bits[index] else zeros).append(level)
    if not ones or not zeros:
        raise EyeError("the pattern has no ones or no zeros after the skipped bits")
    return ones, zeros


def measure(times, values, bits, bit_s, start_s, skip, inverting, steps=50, max_latency_bits=4):
    """Returns (opening in V, bit errors at the eye centre, centre delay in s).

    The eye centre is the delay with the best Q factor, the distance between the
    mean one and the mean zero over the sum of their spreads. We don't take the
    delay of widest opening, because a few bad bits then steer the centre onto an
    edge, where every transition reads as an error. Ties go to the middle delay.
    """
    if len(bits) <= skip:
        raise EyeError("no bit left after the skipped ones")
    delays = []
    for step in range(steps * max_latency_bits):
        delay = step * bit_s / steps
        if start_s + (len(bits) - 1) * bit_s + delay > times[-1]:
            break
        delays.append(delay)
    if not delays:
        raise EyeError("the waveform ends before the last bit")

    cache = {}
    for delay in delays:
        cache[delay] = levels_at(times, values, bits, bit_s, start_s, skip, inverting, delay)

    def quality(delay):
        ones, zeros = cache[delay]
        mean_one, mean_zero = sum(ones) / len(ones), sum(zeros) / len(zeros)
        spread_one = math.sqrt(sum((level - mean_one) ** 2 for level in ones) / len(ones))
        spread_zero = math.sqrt(sum((level - mean_zero) ** 2 for level in zeros) / len(zeros))
        return (mean_one - mean_zero) / (spread_one + spread_zero + 1e-9)

    scores = {delay: quality(delay) for delay in delays}
    best = max(scores.values())
    ties = [delay for delay in delays if scores[delay] >= best - 1e-6 * abs(best)]
    centre = ties[len(ties) // 2]
    ones, zeros = cache[centre]
    opening = min(ones) - max(zeros)
    threshold = (sum(ones) / len(ones) + sum(zeros) / len(zeros)) / 2
    errors = sum(1 for level in ones if level <= threshold) + sum(1 for level in zeros if level >= threshold)
    return opening, errors, centre


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("waveform", nargs="?", default=None)
    parser.add_argument("--bits", type=int, default=381)
    parser.add_argument("--skip-bits", type=int, default=127)
    parser.add_argument("--bit-ps", type=float, default=125.0)
    parser.add_argument("--start-ps", type=float, default=200.0)
    parser.add_argument("--inverting", action="store_true")
    args = parser.parse_args(argv)

    # signoff runs this after the deck, in the deck's own folder
    waveform = args.waveform or str(Path(__import__("os").environ.get("SIGNOFF_DIR", ".")) / "eye.txt")
    try:
        times, values = read_waveform(waveform)
        opening, errors, delay = measure(times, values, prbs7(args.bits), args.bit_ps * 1e-12,
                                         args.start_ps * 1e-12, args.skip_bits, args.inverting)
    except EyeError as error:
        print(f"eye: {error}", file=sys.stderr)
        return 1
    print(f"eye_mv = {opening * 1e3:.3f}")
    print(f"bit_errors = {errors}")
    print(f"eye_delay_ps = {delay * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
