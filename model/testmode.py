"""The tester's two passes run on the model's out(code)."""

import importlib.util
import math
from pathlib import Path

_spec = importlib.util.spec_from_file_location("testmode_measure", Path(__file__).resolve().parents[1] / "scripts" / "testmode.py")
measure = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(measure)

CODES = range(16)
MID = 8


def out_curve(zt_gate_ohm, gate0_v, driver):
    """out against a code that may be fractional, with the servo held: the DAC's cells sink
    LSB x (code - 8) from pd, which the chain carries to the driver's gate, and the driver's
    own DC transfer gives out."""
    lsb = measure.LSB_UA * 1e-6
    return lambda code: driver(gate0_v - zt_gate_ohm * lsb * (code - MID))


def out_of_code(zt_gate_ohm, gate0_v, driver):
    curve = out_curve(zt_gate_ohm, gate0_v, driver)
    return {code: curve(code) for code in CODES}


def lowest_above(out, threshold):
    above = [code for code in CODES if out[code] > threshold]
    return min(above) if above else None


def estimate(out, dv_mv, number):
    """One pass: code_a, code_b and the sequencer's zt_ohm, rounded with halves up."""
    vth_a, vth_b = measure.thresholds(out[MID], dv_mv, number)
    code_a, code_b = lowest_above(out, vth_a), lowest_above(out, vth_b)
    if code_a is None or code_b is None or code_a <= code_b:
        raise ValueError(f"pass {number}: no code difference (code_a {code_a}, code_b {code_b})")
    return code_a, code_b, math.floor(dv_mv * 1e3 / (measure.LSB_UA * (code_a - code_b)) + 0.5)


def sequence(out, zt_ac_ohm):
    first = estimate(out, measure.FIRST_DV_MV, 1)
    dv2 = measure.second_dv_mv(first[2])
    second = estimate(out, dv2, 2)
    return {"code_a1": first[0], "code_b1": first[1], "zt1_ohm": first[2], "dv2_mv": dv2,
            "code_a2": second[0], "code_b2": second[1], "zt2_ohm": second[2],
            "error_db": measure.error_db(second[2], zt_ac_ohm)}


# budget terms, kept apart from the error as a bound

HALF_CODE = 0.5
BISECTIONS = 60


def crossing(curve, threshold, code):
    """The fractional code in (code - 1, code] where curve rises through threshold."""
    low, high = code - 1.0, float(code)
    if not curve(low) <= threshold < curve(high):
        raise ValueError(f"out does not rise through {threshold:.4f} V between codes {code - 1} and {code}")
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        if curve(middle) > threshold:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def curvature(curve, dv_mv, number, code_a, code_b):
    """The secant slope of out between the pass's thresholds against the slope at code 8.

    The secant runs between the fractional codes where out crosses vth_a and vth_b, so the
    rounding to whole codes stays in the quantization term. A central difference is exact
    for a square law, which is the driver's leading term."""
    vth_a, vth_b = measure.thresholds(curve(MID), dv_mv, number)
    secant = (vth_a - vth_b) / (crossing(curve, vth_a, code_a) - crossing(curve, vth_b, code_b))
    slope = (curve(MID + HALF_CODE) - curve(MID - HALF_CODE)) / (2 * HALF_CODE)
    if not slope > 0:
        raise ValueError(f"out does not rise with code at code {MID}")
    return abs(secant / slope - 1)


def budget(curve, passes, zt_dc_ohm, zt_ac_ohm):
    """The test-mode budget terms that the model can compute, as fractions, and their worst-case sum.

    The LSB mirror, the comparator's offset change between thresholds and the charge that
    hold injects are left out, because the model has an exact 16 uA LSB, an ideal comparator
    and a servo whose output stays put in hold."""
    terms = {"quantization1": 1 / (passes["code_a1"] - passes["code_b1"]),
             "quantization2": 1 / (passes["code_a2"] - passes["code_b2"]),
             "curvature": curvature(curve, passes["dv2_mv"], 2, passes["code_a2"], passes["code_b2"]),
             "dc_gain": abs(abs(zt_dc_ohm) / zt_ac_ohm - 1)}

    # the second pass's estimate is the result, so the first pass's quantization only sizes its window
    total = terms["quantization2"] + terms["curvature"] + terms["dc_gain"]
    if not total < 1:
        raise ValueError(f"the terms sum to {total:.2f}, which leaves no bound")
    terms["bound"] = total
    terms["bound_db"] = -20 * math.log10(1 - total)
    return terms
