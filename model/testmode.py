"""The tester's two passes run on the model's out(code)."""

import importlib.util
import math
from pathlib import Path

_spec = importlib.util.spec_from_file_location("testmode_measure", Path(__file__).resolve().parents[1] / "scripts" / "testmode.py")
measure = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(measure)

CODES = range(16)
MID = 8


def out_of_code(zt_gate_ohm, gate0_v, driver):
    """out at each code with the servo held: the DAC's cells sink LSB x (code - 8) from pd,
    which the chain carries to the driver's gate, and the driver's own DC transfer gives out."""
    lsb = measure.LSB_UA * 1e-6
    return {code: driver(gate0_v - zt_gate_ohm * lsb * (code - MID)) for code in CODES}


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
