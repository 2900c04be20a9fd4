#!/usr/bin/env python3
"""testmode bench: AC transimpedance, then the tester's two passes with the sequencer in d_cosim."""

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

_spec = importlib.util.spec_from_file_location("testmode_measure", ROOT / "scripts" / "testmode.py")
measure = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(measure)

# Tester timing. Clock edges rise at 5 ns + k x 10 ns. rst_n and test_en move
# between edges, and done rises 46 + SETTLE edges after the first.
PERIOD = 10e-9
FIRST_EDGE = 5e-9
RESET_RELEASE = 12e-9
ENABLE_RISE = 22e-9
DONE_EDGE = 46

# The DAC's NMOS gate line follows the forced reference even while the DAC is
# off, so only the switches and the small mid-scale line move when test_en
# rises. The count covers their settling, and the drift of both lines over the
# search is printed.
SETTLE = 40

# The figure is a count of codes, and out settles within a nanosecond or two of
# each code step. Clock, bridge and PWL corners are breakpoints, so the step
# control resolves the edges and this bound only thins the quiet part of each
# period (a quarter of the time points at 200 ps).
MAX_STEP = 1e-9

CELL_DELAY = 50e-12
BRIDGE_DELAY = 20e-12
EDGE = 50e-12
CELL_RESISTANCE = 1e3

# A failed operating point does not stop ngspice: it starts a transient op and
# carries on, so its note counts as an error here.
TROUBLE = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|error:|aborted|timestep too small|no convergence|"
                     r"transient op started|source stepping failed|cannot open|unable to open|"
                     r"undefined parameter|too (few|many) parameters|measure.*failed", re.I | re.M)

# sequencer_cosim ports, MSB first
OUTPUTS = ["dac_en", "code3", "code2", "code1", "code0", "sel", "hold"] + [
    f"zt{bit}" for bit in range(11, -1, -1)] + ["done", "fail"]
DRIVEN = ["dac_en", "hold", "sel", "code3", "code2", "code1", "code0"]
READOUT = [name for name in OUTPUTS if name not in DRIVEN]

# sequencer outputs under reset (code 8, all else low)
RESET_HIGH = ["code3"]

# d_cosim outputs read zero until Icarus first runs, one cell delay into the
# transient, so the operating point would see code 0 rather than the reset code
# 8, and at code 0 one mismatch sample at ss_cold has no operating point. The
# reset-high lines are ORed with a flip-flop that starts set and clears on the
# first clock edge, by when the sequencer drives them itself. It stays digital
# because a bridged analog pulse moves during gmin and source stepping.
PRESET_DELAY = 1e-12

NODESET = ".nodeset v(xfe.xopen.vstar)=0.68 v(xfe.xopen.vsink)=0.55 v(pd)=0.68 v(out)=0.62"

# Starting guesses, tried in this order until the operating deck converges, and
# then kept for both passes. Under mismatch at ss_cold the ac bench's guesses
# found no operating point for one sample that converged without them, and
# another needed them.
STARTS = [("guessed", NODESET), ("plain", "* no starting guesses")]


class BenchError(Exception):
    pass


def environment():
    try:
        return {
            "corner": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        }
    except (KeyError, ValueError) as problem:
        raise BenchError(f"signoff setting missing or unreadable: {problem}") from None


def compile_sequencer(folder):
    image = folder / "sequencer.vvp"
    image.unlink(missing_ok=True)
    done = subprocess.run(
        ["iverilog", "-g2012", "-s", "sequencer_cosim", "-o", str(image),
         str(ROOT / "rtl" / "sequencer.sv"), str(ROOT / "tb" / "sequencer_cosim.sv")],
        capture_output=True, text=True)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode or not image.exists():
        raise BenchError(f"iverilog failed, see {folder / 'iverilog.log'}")
    return image.name


def bits(value, width):
    if not 0 <= value < 1 << width:
        raise BenchError(f"{value} does not fit {width} bits")
    return ["one" if value >> bit & 1 else "zero" for bit in range(width - 1, -1, -1)]


def logic(vdd, image, dv_mv):
    half = vdd / 2
    inputs = ["clk_d", "rst_n_d", "test_en_d"] + bits(SETTLE, 16) + bits(dv_mv, 10) + ["q_d"]
    outputs = [f"{name}_d" for name in OUTPUTS]
    driven = [f"{name}_held" if name in RESET_HIGH else f"{name}_d" for name in DRIVEN]
    read = [f"{name}_d" for name in READOUT]
    presets = "".join(f"apreset_{name} [{name}_d preset_d] {name}_held preset_or\n" for name in RESET_HIGH)
    return f"""* sequencer: clock and q enter through bridges with one threshold, since a band
* passes X and Verilog would count two clock edges for each
ainputs [clk reset enable q] [clk_d rst_n_d test_en_d q_d] input_bridge
.model input_bridge adc_bridge(in_low={half:.4f} in_high={half:.4f} rise_delay={BRIDGE_DELAY:.4g} fall_delay={BRIDGE_DELAY:.4g})
aone one tie_high
azero zero tie_low
.model tie_high d_pullup
.model tie_low d_pulldown
asequencer [{' '.join(inputs)}] [{' '.join(outputs)}] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["{image}"] delay={CELL_DELAY:.4g}

* reset code at the operating point
apreset zero clk_d NULL NULL preset_d NULL preset_flop
.model preset_flop d_dff(ic=1 clk_delay={PRESET_DELAY:.4g} rise_delay={PRESET_DELAY:.4g} fall_delay={PRESET_DELAY:.4g})
{presets}.model preset_or d_or(rise_delay={PRESET_DELAY:.4g} fall_delay={PRESET_DELAY:.4g})

adrives [{' '.join(driven)}] [{' '.join(f"{name}_drive" for name in DRIVEN)}] drive_bridge
.model drive_bridge dac_bridge(out_low=0 out_high={vdd:.4f} out_undef=0 t_rise={EDGE:.4g} t_fall={EDGE:.4g})
areadout [{' '.join(read)}] [{' '.join(f"{name}_level" for name in READOUT)}] readout_bridge
.model readout_bridge dac_bridge(out_low=0 out_high={vdd:.4f} out_undef={half:.4f} t_rise={EDGE:.4g} t_fall={EDGE:.4g})

"""


def reset_state():
    """The sequencer's outputs under reset (code 8, all else low), for the AC run.

    An Icarus image runs once and can't be rewound, so d_cosim serves one
    transient and no operating point or AC analysis of its own.
    """
    return "\n".join(f"vseq_{name} {name}_drive 0 {'{vdd}' if name in RESET_HIGH else 0}"
                     for name in DRIVEN) + "\n"


def check_reset_start(names, rows, vdd):
    """The drives at the transient's operating point must be the reset state."""
    column = {name.lower(): index for index, name in enumerate(names)}
    wrong = []
    for name in DRIVEN:
        key = f"v({name}_drive)"
        if key not in column:
            raise BenchError(f"no {key} in the table")
        high = rows[0][column[key]] > vdd / 2
        if high != (name in RESET_HIGH):
            wrong.append(name)
    if wrong:
        raise BenchError("the operating point is not at the reset code: " + ", ".join(wrong) + " wrong")


def deck(settings, title, vth_a, vth_b, sequencer, control, start=NODESET):
    vdd = settings["vdd"]
    drives = "\n".join(f"rseq_{name} {name}_drive {name} {CELL_RESISTANCE:g}" for name in DRIVEN)
    enable_end = ENABLE_RISE + 100e-12
    reset_end = RESET_RELEASE + 100e-12
    return f"""coqpip testmode: {title}
.include "{settings['header']}"
.include "{settings['netlist']}"
.include "{ROOT / 'spice' / 'coqpip.spice'}"

vsup vdd 0 {{vdd}}
xfe pd out vdd 0 iref_test dac_en hold sel clk code3 code2 code1 code0 vth_a vth_b q coqpip

* starting guesses for the operating point
{start}

* photodiode model
cpd pd 0 300f
iin 0 pd dc 0 ac 1

* receiver: 50 ohm to its own supply, pad
rload out term 50
vterm term 0 {{vdd}}
cout out 0 30f

* tester: forced LSB reference, thresholds through the pin's 200 ohm and 200 fF
vreference reference 0 {{vdd}}
iref reference iref_test 16u
vtha thasource 0 {vth_a:.6f}
rtha thasource vth_a 200
ctha vth_a 0 200f
vthb thbsource 0 {vth_b:.6f}
rthb thbsource vth_b 200
cthb vth_b 0 200f

* tester: 100 MHz clock through 50 ohm, reset and test enable
vclock clocksource 0 pulse(0 {{vdd}} {FIRST_EDGE:.4g} {EDGE:.4g} {EDGE:.4g} {PERIOD / 2 - EDGE:.4g} {PERIOD:.4g})
rclock clocksource clk 50
vreset reset 0 pwl(0 0 {RESET_RELEASE:.4g} 0 {reset_end:.4g} {{vdd}})
venable enable 0 pwl(0 0 {ENABLE_RISE:.4g} 0 {enable_end:.4g} {{vdd}})

* q into a standard-cell input
cq q 0 5f

{sequencer}
* standard-cell drive into the front end's test inputs
{drives}

.options method=gear
.control
set num_threads=1
{control}
.endc
.end
"""


OPERATING = """op
let out0 = v(out)
echo "bench out0_v = $&out0"
ac lin 1 100e6 100e6
let zt_ac = mag(v(out))
echo "bench zt_ac_ohm = $&zt_ac"
"""

# ngspice cuts trtol from 7 to 1 when XSPICE devices are present, which
# multiplies the time points. xtrtol keeps the default that the other benches use.
PASS = """set xtrtol=7
save v(clk) v(q) v(out) v(pd) v(iref_test) v(xfe.xopen.xdac.mid_gate) {saved}
tran 100p {end:.4g} 0 {step:.4g}
let out_op = v(out)[0]
echo "bench out_op_v = $&out_op"
set wr_singlescale
set wr_vecnames
wrdata {table} v(clk) v(q) v(out) v(pd) v(iref_test) v(xfe.xopen.xdac.mid_gate) {saved}
echo "bench tran_done = 1"
"""


def run(settings, name, text):
    folder = settings["folder"]
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    trouble = TROUBLE.search(text)
    if done.returncode or trouble:
        reason = trouble[0].strip() if trouble else f"exit {done.returncode}"
        raise BenchError(f"{name}: ngspice reported '{reason}', see {log}")
    values = {}
    for key, value in re.findall(r"^bench (\w+) = (\S+)", text, re.M):
        values[key] = float(value)
    return values


def table(path):
    lines = path.read_text().splitlines()
    names = lines[0].split()
    rows = [[float(field) for field in line.split()] for line in lines[1:] if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise BenchError(f"{path} is empty or ragged")
    return names, rows


def decisions(names, rows, vdd):
    """(code, sel, q) at each decision after hold: the second edge of a code, when q holds
    the comparator's call on that code."""
    column = {name.lower(): index for index, name in enumerate(names)}

    def level(row, node):
        return row[column[f"v({node})"]] > vdd / 2

    edges = []
    for previous, row in zip(rows, rows[1:]):
        if previous[column["v(clk)"]] < vdd / 2 <= row[column["v(clk)"]]:
            code = sum(level(previous, f"code{bit}_drive") << bit for bit in range(4))
            edges.append((code, level(previous, "sel_drive"), level(previous, "q"),
                          level(previous, "hold_drive"), row[0]))
    found = []
    for first, second, third in zip(edges, edges[1:], edges[2:]):
        if second[3] and third[3] and third[0] == second[0] != first[0]:
            found.append(third)
    return found


def level_at(names, rows, node, time):
    column = [name.lower() for name in names].index(f"v({node})")
    before = [row for row in rows if row[0] <= time]
    if not before:
        raise BenchError(f"no {node} at {time:g} s")
    return before[-1][column]


def lowest_above(found, sel):
    above = [code for code, selected, q, _, _ in found if selected == sel and q]
    return min(above) if above else None


def one_pass(settings, image, number, out0, dv_mv, start):
    vth_a, vth_b = measure.thresholds(out0, dv_mv, number)
    saved = " ".join([f"v({name}_drive)" for name in DRIVEN] + [f"v({name}_level)" for name in READOUT])
    end = FIRST_EDGE + (DONE_EDGE + SETTLE + 2) * PERIOD
    name = f"pass{number}"
    control = PASS.format(saved=saved, end=end, step=MAX_STEP, table=f"{name}.txt")
    sequencer = logic(settings["vdd"], image, dv_mv)
    values = run(settings, name, deck(settings, f"pass {number}, dv_mv {dv_mv}",
                                      vth_a, vth_b, sequencer, control, start))
    if values.get("tran_done") != 1 or "out_op_v" not in values:
        raise BenchError(f"{name}: the transient did not finish")
    if abs(values["out_op_v"] - out0) > 1e-4:
        raise BenchError(f"{name}: out at the operating point is {values['out_op_v']:.6f} V, not {out0:.6f} V")

    names, rows = table(settings["folder"] / f"{name}.txt")
    try:
        check_reset_start(names, rows, settings["vdd"])
    except BenchError as problem:
        raise BenchError(f"{name}: {problem}") from None
    column = {name.lower(): index for index, name in enumerate(names)}
    last = rows[-1]
    vdd = settings["vdd"]

    # An unknown output comes out at half the supply and is refused here.
    def readout(node):
        value = last[column[f"v({node}_level)"]] / vdd
        if 0.1 < value < 0.9:
            raise BenchError(f"{name}: {node} ended unknown, at {value:.2f} vdd")
        return int(value > 0.5)

    result = {
        f"dv{number}_mv": dv_mv,
        f"zt{number}_ohm": sum(readout(f"zt{bit}") << bit for bit in range(12)),
        f"done{number}": readout("done"),
        f"fail{number}": readout("fail"),
    }
    found = decisions(names, rows, vdd)
    if not found:
        raise BenchError(f"{name}: no comparator decision after hold")

    # The DAC's gate lines must have settled by hold, so their drift over the
    # search is printed.
    start = found[0][4]
    for node, label in (("iref_test", "gate"), ("xfe.xopen.xdac.mid_gate", "mid_gate")):
        drift = level_at(names, rows, node, found[-1][4]) - level_at(names, rows, node, start - 2 * PERIOD)
        print(f"{label}_drift{number}_mv = {drift * 1e3:.3f}")

    # out just before hold against out0, and the DC transimpedance from the
    # codes 0 and 15 of the vth_a search, which shows the chain's curvature
    shift = level_at(names, rows, "out", start - 3 * PERIOD - 1e-9) - out0
    print(f"out_shift{number}_mv = {shift * 1e3:.3f}")
    ends = {}
    for code, sel, _, _, time in found:
        if not sel and code in (0, 15):
            ends.setdefault(code, time)
    if len(ends) == 2:
        swing = level_at(names, rows, "out", ends[15] - 1e-9) - level_at(names, rows, "out", ends[0] - 1e-9)
        print(f"zt_dc{number}_ohm = {swing / (15 * measure.LSB_UA * 1e-6):.1f}")
    for key, sel in (("code_a", False), ("code_b", True)):
        code = lowest_above(found, sel)
        if code is not None:
            result[f"{key}{number}"] = code
    return result


def main():
    try:
        settings = environment()
        image = compile_sequencer(settings["folder"])

        operating, start, refused = None, None, []
        for label, lines in STARTS:
            try:
                operating = run(settings, f"operating_{label}", deck(settings, "operating point and AC", 0.0, 0.0,
                                                                     reset_state(), OPERATING, lines))
            except BenchError as problem:
                refused.append(str(problem))
                continue
            start = lines
            print(f"start_{label} = 1")
            break
        if operating is None:
            raise BenchError("operating: no operating point from any start: " + "; ".join(refused))
        missing = [key for key in ("out0_v", "zt_ac_ohm") if key not in operating]
        if missing:
            raise BenchError("operating: no " + ", ".join(missing))
        results = {"out0_v": operating["out0_v"], "zt_ac_ohm": operating["zt_ac_ohm"]}

        results |= one_pass(settings, image, 1, results["out0_v"], measure.FIRST_DV_MV, start)
        if results["done1"] and not results["fail1"] and results["zt1_ohm"] > 0:
            dv2 = measure.second_dv_mv(results["zt1_ohm"])
            results |= one_pass(settings, image, 2, results["out0_v"], dv2, start)
    except BenchError as problem:
        print(f"testmode: {problem}", file=sys.stderr)
        return 1

    path = settings["folder"] / "testmode.txt"
    path.write_text("".join(f"{key} = {value:.6g}\n" for key, value in results.items()))
    return measure.main([str(path)])


if __name__ == "__main__":
    sys.exit(main())
