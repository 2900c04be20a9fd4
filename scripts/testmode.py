#!/usr/bin/env python3
"""Test-mode error: the sequencer's second-pass estimate against the AC transimpedance."""

import argparse
import math
import sys

LSB_UA = 16
FIRST_DV_MV = 200
SECOND_CODES = 11
LEAST_CODES = 8
FULL_SCALE_OHM = 4095

PASSES = (1, 2)
PASS_INPUTS = ("dv{}_mv", "zt{}_ohm", "done{}", "fail{}")
REQUIRED = ("zt_ac_ohm", "out0_v") + tuple(name.format(number) for number in PASSES for name in PASS_INPUTS)


class Invalid(Exception):
    """An input or a pass result that leaves no figure."""


def second_dv_mv(zt1_ohm):
    """dv_mv of the second pass, for 11 codes at the lowest transimpedance that the first
    pass's code difference allows.

    The first pass counts N1 codes between its thresholds, and the true count lies between
    N1 - 1 and N1 + 1, so sizing the window at zt1 alone asked for more codes than code 8 has
    below it whenever zt1 read high."""
    first_codes = round(code_difference(FIRST_DV_MV, zt1_ohm))
    return round(SECOND_CODES * FIRST_DV_MV / (first_codes + 1))


# share of dv_mv above and below out at code 8, by pass
SPLIT = {1: (7 / 15, 8 / 15), 2: (2 / 5, 3 / 5)}


def thresholds(out0_v, dv_mv, number):
    """vth_a and vth_b about out at code 8, for pass 1 or 2.

    Code 8 leaves 7 codes above and 8 below. The second pass sits lower than that, because
    the driver's current falls above code 8 and compresses the top of the window."""
    above, below = SPLIT[number]
    dv = dv_mv * 1e-3
    return out0_v + above * dv, out0_v - below * dv


def code_difference(dv_mv, zt_ohm):
    return dv_mv * 1e3 / (LSB_UA * zt_ohm)


def error_db(zt_ohm, zt_ac_ohm):
    """A magnitude, so an estimate below the AC figure fails as one above does."""
    if not (zt_ohm > 0 and zt_ac_ohm > 0):
        raise Invalid(f"no error from zt_ohm {zt_ohm} and zt_ac_ohm {zt_ac_ohm}")
    return abs(20 * math.log10(zt_ohm / zt_ac_ohm))


def read(text):
    """The 'name = number' lines of a results file. Any other line is garbled."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or not name.isidentifier():
            raise Invalid(f"line {number} is not 'name = number': {line!r}")
        if name in values:
            raise Invalid(f"{name} is given twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise Invalid(f"line {number} has no number: {line!r}") from None
        if not math.isfinite(values[name]):
            raise Invalid(f"line {number} is not finite: {line!r}")
    return values


def _whole(values, name, low, high):
    value = values[name]
    if value != round(value) or not low <= value <= high:
        raise Invalid(f"{name} = {value:g} is not a whole number from {low} to {high}")
    return int(value)


def judge(values):
    """Figures for the report, and the error. Raises Invalid where the tester would reject the part."""
    missing = [name for name in ("zt_ac_ohm", "out0_v") if name not in values]
    if missing:
        raise Invalid("missing " + ", ".join(missing))
    if not values["zt_ac_ohm"] > 0:
        raise Invalid(f"zt_ac_ohm = {values['zt_ac_ohm']:g} is not positive")
    if not 0 < values["out0_v"] < 2:
        raise Invalid(f"out0_v = {values['out0_v']:g} is off the supply range")

    # pass by pass, so that a failed first pass is named as such and not as a missing second one
    for number in PASSES:
        missing = [name.format(number) for name in PASS_INPUTS if name.format(number) not in values]
        if missing:
            raise Invalid("missing " + ", ".join(missing))
        done = _whole(values, f"done{number}", 0, 1)
        fail = _whole(values, f"fail{number}", 0, 1)
        _whole(values, f"dv{number}_mv", 1, 1023)
        _whole(values, f"zt{number}_ohm", 0, FULL_SCALE_OHM)
        if not done:
            raise Invalid(f"pass {number} ended with done low")
        if fail:
            raise Invalid(f"pass {number} ended with fail high")
        if values[f"zt{number}_ohm"] == 0:
            raise Invalid(f"pass {number} reports 0 ohm")

    if values["dv1_mv"] != FIRST_DV_MV:
        raise Invalid(f"dv1_mv = {values['dv1_mv']:g}, where the first pass uses {FIRST_DV_MV}")
    expected = second_dv_mv(values["zt1_ohm"])
    if values["dv2_mv"] != expected:
        raise Invalid(f"dv2_mv = {values['dv2_mv']:g} does not follow from zt1_ohm, which gives {expected}")

    codes = code_difference(values["dv2_mv"], values["zt2_ohm"])
    if codes < LEAST_CODES:
        raise Invalid(f"the second pass spans {codes:.2f} codes, under {LEAST_CODES}")
    return codes, error_db(values["zt2_ohm"], values["zt_ac_ohm"])


def report(values, stream=sys.stdout):
    """Print what was read, then the error. Returns the exit code."""
    for name in ("out0_v", "zt_ac_ohm", "dv1_mv", "zt1_ohm", "code_a1", "code_b1",
                 "dv2_mv", "zt2_ohm", "code_a2", "code_b2"):
        if name in values:
            print(f"{name} = {values[name]:g}", file=stream)
    try:
        codes, error = judge(values)
    except Invalid as problem:
        print(f"testmode: no figure, {problem}", file=sys.stderr)
        return 1
    print(f"codes2 = {codes:.3f}", file=stream)
    print(f"error_db = {error:.4f}", file=stream)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("results", help="'name = number' lines written by the testmode bench")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.results) as handle:
            values = read(handle.read())
    except (OSError, Invalid) as problem:
        print(f"testmode: no figure, {problem}", file=sys.stderr)
        return 1
    return report(values)


if __name__ == "__main__":
    sys.exit(main())
