#!/usr/bin/env python3
"""Largest input-referred noise contributions from an integrated ngspice noise plot."""
import argparse
import math
import os
import re
import sys
from pathlib import Path

# one device's total, not its partial sources (flicker, igs, rdrain, ...)
DEVICE_TOTAL = re.compile(r"^v\(onoise_total_n\.(?:xfe\.(?:xopen\.)?)?(.+?)\.(?:nsg13_lv_nmos|nsg13_lv_pmos|nr1)\)$")
THERMAL_TOTAL = re.compile(r"^v\(onoise_total_r\.(?:xfe\.(?:xopen\.)?)?(.+?)_thermal\)$")


class NoiseError(Exception):
    pass


def read_raw(path):
    """Names and values of a one-point ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no noise file")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise NoiseError(f"{path}: not an ASCII raw file") from None

    names = []
    for line in lines[start:start + count]:
        words = line.split("\t")
        if len(words) < 3:
            raise NoiseError(f"{path}: bad variable line: {line.strip()}")
        names.append(words[2].strip())

    values = []
    for line in lines[values_at:]:
        words = line.split()
        if not words:
            continue
        try:
            values.append(float(words[-1]))
        except ValueError:
            raise NoiseError(f"{path}: not a number: {line.strip()}") from None
    if len(values) != count:
        raise NoiseError(f"{path}: {len(values)} values for {count} variables")
    if not all(math.isfinite(value) for value in values):
        raise NoiseError(f"{path}: a value is not finite")
    return dict(zip(names, values))


def contributions(vectors, zt_ohm):
    """Each device's output noise over zt_ohm, in uA, largest first."""
    if not zt_ohm > 0:
        raise NoiseError(f"transimpedance {zt_ohm} is not positive")
    found = {}
    for name, value in vectors.items():
        match = DEVICE_TOTAL.match(name) or THERMAL_TOTAL.match(name)
        if match:
            label = re.sub(r"\W", "_", match.group(1))
            found[label] = found.get(label, 0.0) + value / zt_ohm * 1e6
    if not found:
        raise NoiseError("no device contributions in the noise plot")
    return sorted(found.items(), key=lambda item: -item[1])


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("raw", nargs="?", default=None)
    parser.add_argument("--top", type=int, default=8)
    args = parser.parse_args(argv)

    # signoff runs this after the deck, in the deck's own folder
    raw = args.raw or str(Path(os.environ.get("SIGNOFF_DIR", ".")) / "noise.raw")
    try:
        vectors = read_raw(raw)
        zt = vectors.get("zt_ref")
        if zt is None:
            raise NoiseError(f"{raw}: no zt_ref vector")
        ranked = contributions(vectors, zt)
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for label, value in ranked[:args.top]:
        print(f"noise_{label}_ua = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
