#!/usr/bin/env python3
"""model bench: block runs at the corner, the model fitted to them, and the front end on transistors."""

import cmath
import importlib.util
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import frontend, noise, testmode  # noqa: E402
from model.noise import Spectrum  # noqa: E402
from model.frontend import Bias, Device, FrontEnd, Input, Load, Sink, StageValues, Table  # noqa: E402
from model.netlist import read_chain, spice_number, subcircuit  # noqa: E402
from model.network import Network  # noqa: E402


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


testbench = _load("testmode_bench", ROOT / "benches" / "testmode.py")
BenchError = testbench.BenchError

# y-parameters are read well under f_T
Y_FREQUENCY = 1e9
REFERENCE = 100e6
NOISE_START = 1e6
NOISE_STOP = 7.5e9
NOISE_POINTS = 10
SWEEP_STOP = 40e9
DRIVER_SPAN = 0.2
DRIVER_STEP = 1e-3
AC_BENCH = ROOT / "benches" / "ac.sp"
NOISE_BENCH = ROOT / "benches" / "noise.sp"
FRONT_END = "xfe.xopen."
HIERARCHY = FRONT_END + "xchain."


def echo(name, expression):
    return f"let {name} = {expression}\necho \"bench {name} = $&{name}\"\n"


# bench-side SPICE

def spice_copies(folder):
    """Two copies of spice/: one as it is, and one with every coil's L removed and its
    series resistance kept, so the operating point does not move."""
    source = ROOT / "spice"
    inductor_text = (source / "inductor.spice").read_text()
    ports, lines = subcircuit(inductor_text, "inductor")
    coils = [words for words in lines if words[0].lower().startswith("l")]
    resistors = [words for words in lines if words[0].lower().startswith("r")]
    if len(coils) != 1 or len(resistors) != 1:
        raise BenchError("inductor.spice: expected one L and one R")
    inner = coils[0][2] if coils[0][1] == ports[0] else coils[0][1]
    resistor = [ports[0] if node == inner else node for node in resistors[0][1:3]]
    flat = (f"* bench-side copy: the coil's L removed, its series resistance kept\n"
            f".subckt inductor {' '.join(ports)} l=1n\n"
            f"{resistors[0][0]} {' '.join(resistor)} {resistors[0][3]}\n.ends\n")

    folders = {}
    for name, inductor in (("coils", inductor_text), ("nocoil", flat)):
        copy = folder / f"spice_{name}"
        copy.mkdir(exist_ok=True)
        (copy / "coqpip.spice").write_text((source / "coqpip.spice").read_text())
        (copy / "chain.spice").write_text((source / "chain.spice").read_text())
        (copy / "coils.spice").write_text((source / "coils.spice").read_text())
        (copy / "inductor.spice").write_text(inductor)
        folders[name] = copy
    return folders


def frontend_deck(settings, spice, title, control, bench=AC_BENCH):
    """A bench's circuit as it stands, with this bench's own control block."""
    text = bench.read_text()
    circuit = text.split("\n.control")[0].split("\n", 1)[1]
    include = ".include $ROOT/spice/coqpip.spice"
    if include not in circuit:
        raise BenchError(f"{bench} no longer includes {include}")
    circuit = circuit.replace(include, f'.include "{settings["header"]}"\n.include "{settings["netlist"]}"\n'
                                       f'.include "{spice / "coqpip.spice"}"')
    return f"coqpip model: {title}\n{circuit}\n.control\nset num_threads=1\n{control.rstrip()}\n.endc\n.end\n"


def bench_elements():
    """Photodiode capacitance and receiver as the ac bench has them."""
    found = {}
    for line in AC_BENCH.read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].lower() in ("cpd", "rload", "cout"):
            found[words[0].lower()] = spice_number(words[3])
    missing = {"cpd", "rload", "cout"} - set(found)
    if missing:
        raise BenchError(f"{AC_BENCH}: no {', '.join(sorted(missing))}")
    return found["cpd"], Load(found["rload"], found["cout"])


def operating_nodes(chain):
    nodes = {"pd": "pd", "out": "out", "vsink": FRONT_END + "vsink", "iservo": FRONT_END + "iservo"}
    for stage in chain.stages:
        for node in (stage.g, stage.d, stage.gn, stage.l1, stage.l2):
            nodes[node] = HIERARCHY + node
    return nodes


def stage_nodes(chain):
    """(gate, drain) of each gain at 100 MHz as the ac bench takes it: the transimpedance to
    the first gate, each stage's next gate over its own, then the driver."""
    pairs = [(None, HIERARCHY + chain.stages[0].g)]
    pairs += [(HIERARCHY + stage.g, HIERARCHY + stage.gn) for stage in chain.stages]
    pairs.append((HIERARCHY + chain.driver[0], "out"))
    return pairs


def transistor_control(nodes, gains, operating):
    control = "op\n"
    if operating:
        control += "".join(echo(f"op_{name}", f"v({node})") for name, node in nodes.items())
    control += "ac dec 50 10e6 40e9\nlet zt = db(v(out))\n"
    control += "meas ac zt_db find zt at=100e6\nlet edge = zt_db - 3\n"
    control += "meas ac bw_hz when zt=edge fall=1\nmeas ac peak_db max zt from=100e6 to=40e9\n"
    control += echo("t_zt_db", "zt_db") + echo("t_bw_hz", "bw_hz") + echo("t_peaking_db", "peak_db - zt_db")
    control += "wrdata zt_curve.txt zt\n"
    if operating:
        for number, (gate, drain) in enumerate(gains, 1):
            ratio = f"db(v({drain}))" if gate is None else f"db(v({drain}) / v({gate}))"
            control += f"let ratio{number} = {ratio}\nmeas ac t_gain{number} find ratio{number} at={REFERENCE:g}\n"
            control += echo(f"t_gain{number}_db", f"t_gain{number}")
    return control


def run_transistors(settings, folders, nodes, gains):
    values = {}
    for name, operating in (("coils", True), ("nocoil", False)):
        deck = frontend_deck(settings, folders[name], f"front end on transistors, {name}",
                             transistor_control(nodes, gains, operating))
        found = testbench.run(settings, f"frontend_{name}", deck)
        curve = settings["folder"] / "zt_curve.txt"
        if curve.exists():
            curve.rename(settings["folder"] / f"zt_{name}.txt")
        needed = ["t_zt_db", "t_bw_hz", "t_peaking_db"] + (
            [f"op_{key}" for key in nodes]
            + [f"t_gain{number}_db" for number in range(1, len(gains) + 1)] if operating else [])
        missing = [key for key in needed if key not in found]
        if missing:
            raise BenchError(f"frontend_{name}: no {', '.join(missing)}")
        values[name] = found
    return values


def run_noise(settings, spice):
    """The noise bench's own control block, run on the same front end."""
    text = NOISE_BENCH.read_text()
    control = text.split("\n.control\n")[1].split("\n.endc")[0]
    if "\nprint irn_ua\n" not in control:
        raise BenchError(f"{NOISE_BENCH} no longer prints irn_ua")
    control = control.replace("set num_threads=1\n", "").replace("\nprint irn_ua\n",
                                                                  "\nprint irn_ua\n" + echo("t_irn_ua", "irn_ua"))
    found = testbench.run(settings, "frontend_noise", frontend_deck(settings, spice, "noise on transistors",
                                                                   control, NOISE_BENCH))
    if "t_irn_ua" not in found:
        raise BenchError("frontend_noise: no irn_ua")
    return found["t_irn_ua"]


# block runs

def starting_guesses(lines, ports, levels=None):
    """The ac bench's .nodeset, kept to the nodes of the front end's top level that a block
    deck holds and does not drive, and levels {node: volts} of the front end's own."""
    guesses = []
    for line in AC_BENCH.read_text().splitlines():
        if line.lower().startswith(".nodeset"):
            guesses += re.findall(r"v\(\s*([^)\s]+)\s*\)\s*=\s*(\S+)", line)
    if not guesses:
        raise BenchError(f"{AC_BENCH} has no .nodeset to start from")
    nodes = {word for line in lines.splitlines() for word in line.split()[1:]}
    found = {node.removeprefix(FRONT_END): spice_number(value) for node, value in guesses}
    found.update(levels or {})
    kept = [f"v({node})={value:.6g}" for node, value in found.items() if node in nodes and node not in ports]
    return f".nodeset {' '.join(kept)}\n" if kept else ""


def block_deck(title, settings, lines, ports, senses=(), name="block", swept=(), guesses=""):
    """A cell between DC sources at the front end's own voltages, one AC run with the
    source at each port in turn, a sweep with the source at each swept port, and the
    short-circuit noise current at each sensed port."""
    sources = "".join(f"v{port} {port} 0 dc {voltage:.9g} ac 0\n" for port, voltage in ports.items())
    # a CCVS of 1 ohm on a port's source gives its noise current as a voltage, itself noiseless
    sources += "".join(f"hsense_{port} sense_{port} 0 v{port} 1\n" for port in senses)
    control = "op\n"
    for driven in ports:
        control += f"alter v{driven} acmag=1\nac lin 1 {Y_FREQUENCY:g} {Y_FREQUENCY:g}\n"
        for port in ports:
            control += echo(f"y_{port}_{driven}_re", f"real(-i(v{port}))")
            control += echo(f"y_{port}_{driven}_im", f"imag(-i(v{port}))")
        control += f"alter v{driven} acmag=0\n"
    if swept:
        control += "set wr_singlescale\nset wr_vecnames\n"
    for driven in swept:
        control += f"alter v{driven} acmag=1\nac dec {NOISE_POINTS} {NOISE_START:g} {SWEEP_STOP:g}\n"
        columns = []
        for port in ports:
            control += f"let y_{port}_re = real(-i(v{port}))\nlet y_{port}_im = imag(-i(v{port}))\n"
            columns += [f"y_{port}_re", f"y_{port}_im"]
        control += f"wrdata {sweep_file(name, driven)} {' '.join(columns)}\nalter v{driven} acmag=0\n"
    if swept:
        control += "unset wr_singlescale\nunset wr_vecnames\n"
    first = next(iter(ports))
    for port in senses:
        control += f"noise v(sense_{port}) v{first} dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g}\n"
        control += f"setplot previous\nwrdata {noise_file(name, port)} onoise_spectrum\n"
    return (f"coqpip model: {title}\n.include \"{settings['header']}\"\n.include \"{settings['netlist']}\"\n\n"
            f"vsup vdd 0 {{vdd}}\n{lines}\n{sources}{guesses}\n.options method=gear\n.control\nset num_threads=1\n"
            f"{control}.endc\n.end\n")


def sweep_file(name, port):
    return f"sweep_{name}_{port}.txt"


def swept(settings, name, driven, port):
    """y(port, driven) over the sweep, as a table."""
    path = settings["folder"] / sweep_file(name, driven)
    if not path.exists():
        raise BenchError(f"{name}: no sweep with the source at {driven}")
    lines = path.read_text().splitlines()
    header = lines[0].split() if lines else []
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
        real, imaginary = header.index(f"y_{port}_re"), header.index(f"y_{port}_im")
    except ValueError:
        raise BenchError(f"{path} is garbled") from None
    if rows.ndim != 2 or rows.shape[1] != len(header) or len(rows) < 2 or not np.all(np.isfinite(rows)):
        raise BenchError(f"{path} is empty or garbled")
    return Table(rows[:, 0], rows[:, real] + 1j * rows[:, imaginary])


def noise_file(name, port):
    return f"noise_{name}_{port}.txt"


def spectrum(settings, name, port):
    """Noise current density at a sensed port, in A^2/Hz."""
    path = settings["folder"] / noise_file(name, port)
    if not path.exists():
        raise BenchError(f"{name}: no noise written at {port}")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in path.read_text().splitlines()
                         if line.strip()])
    except ValueError:
        raise BenchError(f"{path} holds a line that is not two numbers") from None
    if rows.ndim != 2 or rows.shape[1] != 2 or len(rows) < 2 or not np.all(np.isfinite(rows)):
        raise BenchError(f"{path} is empty or garbled")
    return Spectrum(rows[:, 0], rows[:, 1] ** 2)


def admittances(values, ports):
    result = {}
    for port in ports:
        for driven in ports:
            key = f"y_{port}_{driven}"
            if f"{key}_re" not in values or f"{key}_im" not in values:
                raise BenchError(f"no {key} in the block run")
            value = complex(values[f"{key}_re"], values[f"{key}_im"])
            if not (math.isfinite(value.real) and math.isfinite(value.imag)):
                raise BenchError(f"{key} is not finite in the block run")
            result[(port, driven)] = value
    return result


def delay(y_forward, c_feedback):
    """The transconductance's delay, from its phase once the feedback capacitance is taken out."""
    omega = 2 * math.pi * Y_FREQUENCY
    return -cmath.phase(y_forward + 1j * omega * c_feedback) / omega


def two_port(y, gate, drain):
    omega = 2 * math.pi * Y_FREQUENCY
    c_gd = -y[(gate, drain)].imag / omega
    return Device(gm=y[(drain, gate)].real, go=y[(drain, drain)].real,
                  c_in=y[(gate, gate)].imag / omega - c_gd,
                  c_out=y[(drain, drain)].imag / omega - c_gd, c_gd=c_gd,
                  delay=delay(y[(drain, gate)], c_gd))


def stage_run(settings, stage, voltages, vsink):
    ports = {"g": voltages[stage.g], "d": voltages[stage.d], "gn": voltages[stage.gn],
             "l1": voltages[stage.l1], "l2": voltages[stage.l2], "vsink": voltages["vsink"]}
    lines = "".join(f"x{number} g d gn l1 l2 0 vsink {stage.cell}\n" for number in range(stage.slices))
    deck = block_deck(f"{stage.name}, {stage.slices} x {stage.cell}", settings, lines, ports,
                      ("d", "l1", "gn"), stage.name, tuple(ports))
    y = admittances(testbench.run(settings, stage.name, deck), ports)
    omega = 2 * math.pi * Y_FREQUENCY

    # The sinks' gate line is a node of its own: every drain moves it through the sinks'
    # C_gd, and each sink's g_m feeds it back to its drain.
    c_dv = -y[("vsink", "d")].imag / omega
    c_gv = -y[("vsink", "g")].imag / omega
    device = two_port(y, "g", "d")
    device.c_in -= c_gv
    device.c_out -= c_dv

    # g_o holds 1/R1, which the model carries as its own branch
    r1 = -1 / y[("d", "l1")].real
    r2 = -1 / y[("gn", "l2")].real
    device.go -= 1 / r1
    values = StageValues(device=device, r1=r1, r2=r2, c_l1=y[("l1", "l1")].imag / omega,
                         c_gn=y[("gn", "gn")].imag / omega, c_l2=y[("l2", "l2")].imag / omega,
                         sink=Sink(gm=y[("d", "vsink")].real, c_d=c_dv, c_g=c_gv,
                                   c_gate=y[("vsink", "vsink")].imag / omega - c_dv - c_gv,
                                   delay=delay(y[("d", "vsink")], c_dv)))

    # With d shorted, l1 carries R1's noise alone and gn R2's, so the devices' own is what
    # the drain has beyond R1's.
    at_drain, at_l1, at_gn = (spectrum(settings, stage.name, port) for port in ("d", "l1", "gn"))
    sources = [(stage.d, "0", at_drain.minus(at_l1), f"{stage.name}_devices"),
               (stage.d, stage.l1, at_l1, f"{stage.name}_r1"), (stage.gn, stage.l2, at_gn, f"{stage.name}_r2")]

    # the block over frequency, beyond its lumped elements
    nodes = {"g": stage.g, "d": stage.d, "gn": stage.gn, "l1": stage.l1, "l2": stage.l2, "vsink": vsink}
    lumped = Network()
    frontend.stage_elements(lumped, stage, values, vsink)
    measured = {(nodes[port], nodes[driven]): swept(settings, stage.name, driven, port)
                for port in ports for driven in ports}
    return values, sources, frontend.excess(lumped, measured, Y_FREQUENCY)


def bias_run(settings, voltages):
    """vsink as a one-port: the bias cell with its replica loop, iservo held at its own voltage."""
    ports = {"vsink": voltages["vsink"]}
    lines = f"xbias vdd 0 vsink vstar iservo pgate pgate repsense repsense bias\nviservo iservo 0 dc {voltages['iservo']:.9g}\n"
    deck = block_deck("bias at vsink", settings, lines, ports, ("vsink",), "bias", ("vsink",))
    y = admittances(testbench.run(settings, "bias", deck), ports)
    # The replica loop holds vsink far harder below its crossover than the 1 GHz figure says.
    bias = Bias(g=y[("vsink", "vsink")].real, c=y[("vsink", "vsink")].imag / (2 * math.pi * Y_FREQUENCY),
                admittance=swept(settings, "bias", "vsink", "vsink"))
    return bias, [("vsink", "0", spectrum(settings, "bias", "vsink"), "bias")]


def termination_run(settings, chain, voltages, c_pd):
    """pd as a one-port: termination and pad as chain.spice has them, the servo and the DAC
    in normal mode, and no chain behind L_M. out is held at its own voltage, which keeps the
    servo's integrator near its operating point."""
    ports = {"pd": voltages["pd"], "out": voltages["out"]}
    lines = ("xbias vdd 0 vsink vstar iservo pgate pgate repsense repsense bias\nxservo vdd 0 out pd 0 iservo gate_in gate_in amp_in amp_in servo\n"
             "xdac vdd 0 pd iref_test 0 0 0 0 0 test_dac\n")
    vss = chain.ports[3]
    for words in chain.termination:
        lines += " ".join({vss: "0"}.get(word, word) for word in words) + "\n"
    # With out held, the servo's integrator makes the operating point hard to find. At
    # ss_cold_hv Newton needs more than the default 100 steps, and starts from the ac bench's
    # guesses only with iservo at its own level, since vsink's guess alone led it astray.
    guesses = starting_guesses(lines, ports, {"iservo": voltages["iservo"]}) + ".options itl1=500\n"
    deck = block_deck("pd with termination, servo and DAC", settings, lines, ports, ("pd",), "pd", ("out",), guesses)
    y = admittances(testbench.run(settings, "pd", deck), ports)[("pd", "pd")]
    omega = 2 * math.pi * Y_FREQUENCY
    # the servo closes its loop through the model, from out back to pd
    source = Input(r_term=1 / y.real, c_term=y.imag / omega, c_pd=c_pd,
                   servo=swept(settings, "pd", "out", "pd"), servo_input=swept(settings, "pd", "out", "out"))
    return source, [("pd", "0", spectrum(settings, "pd", "pd"), "termination")]


def driver_run(settings, chain, voltages):
    gate, out = chain.driver
    ports = {"g": voltages[gate], "out": voltages[out]}
    deck = block_deck("driver", settings, "xdrv g out vdd 0 driver\n", ports, ("out",), "driver", tuple(ports))
    device = two_port(admittances(testbench.run(settings, "driver", deck), ports), "g", "out")
    nodes = {"g": gate, "out": out}
    lumped = Network()
    frontend.delayed_device(lumped, gate, out, device)
    measured = {(nodes[port], nodes[driven]): swept(settings, "driver", driven, port)
                for port in ports for driven in ports}
    return device, [(out, "0", spectrum(settings, "driver", "out"), "driver")], frontend.excess(lumped, measured,
                                                                                             Y_FREQUENCY)


def driver_transfer(settings, chain, voltages, load):
    """out against the driver's gate at DC, into the receiver's load."""
    gate0 = voltages[chain.driver[0]]
    low, high = gate0 - DRIVER_SPAN, gate0 + DRIVER_SPAN
    lines = (f"xdrv g out vdd 0 driver\nrload out term {load.r_load:.9g}\nvterm term 0 {{vdd}}\n"
             f"vg g 0 dc {gate0:.9g}\n")
    control = (f"dc vg {low:.9g} {high:.9g} {DRIVER_STEP:g}\nset wr_singlescale\n"
               f"wrdata driver_dc.txt v(out)\n" + echo("dc_points", "length(v(out))"))
    deck = (f"coqpip model: driver DC transfer\n.include \"{settings['header']}\"\n"
            f".include \"{settings['netlist']}\"\n\nvsup vdd 0 {{vdd}}\n{lines}\n.options method=gear\n"
            f".control\nset num_threads=1\n{control}.endc\n.end\n")
    found = testbench.run(settings, "driver_dc", deck)
    path = settings["folder"] / "driver_dc.txt"
    if "dc_points" not in found or not path.exists():
        raise BenchError("driver_dc: no transfer written")
    rows = np.array([[float(word) for word in line.split()] for line in path.read_text().splitlines() if line.strip()])
    if rows.ndim != 2 or rows.shape[1] != 2 or len(rows) != found["dc_points"] or not np.all(np.isfinite(rows)):
        raise BenchError(f"{path} is garbled")

    def transfer(gate):
        if not low <= gate <= high:
            raise BenchError(f"the driver's gate at {gate:.4f} V leaves its DC sweep")
        return float(np.interp(gate, rows[:, 0], rows[:, 1]))
    return transfer


# figures

def error_pct(model, transistors):
    return abs(model - transistors) / transistors * 100


def main():
    started = sum(os.times()[:4])
    try:
        settings = testbench.environment()
        folder = settings["folder"]
        chain = read_chain(ROOT / "spice")
        c_pd, load = bench_elements()
        folders = spice_copies(folder)
        nodes = operating_nodes(chain)

        gains = stage_nodes(chain)
        transistors = run_transistors(settings, folders, nodes, gains)
        coils, nocoil = transistors["coils"], transistors["nocoil"]
        voltages = {name: coils[f"op_{name}"] for name in nodes}

        runs = [stage_run(settings, stage, voltages, chain.ports[4]) for stage in chain.stages]
        stages = [values for values, _, _ in runs]
        sources = [item for _, found, _ in runs for item in found]
        excess = [item for _, _, found in runs for item in found]
        driver, found, more = driver_run(settings, chain, voltages)
        sources += found
        excess += more
        bias, found = bias_run(settings, voltages)
        sources += found
        source, found = termination_run(settings, chain, voltages, c_pd)
        sources += found

        front = FrontEnd(chain, source, stages, driver, load, bias, excess)
        model = frontend.figures(front)
        lumped = frontend.lumped_figures(front, Y_FREQUENCY)
        temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        irn_ua, contributions = noise.input_noise(front, sources, temperature, NOISE_START, NOISE_STOP)
        transistor_irn = run_noise(settings, folders["coils"])

        transfer = driver_transfer(settings, chain, voltages, load)
        zt_gate = frontend.dc_transimpedance(front, chain.driver[0])
        curve = testmode.out_curve(zt_gate, voltages[chain.driver[0]], transfer)
        out = testmode.out_of_code(zt_gate, voltages[chain.driver[0]], transfer)
        zt_ac = abs(frontend.zt(front, [REFERENCE])[0])
        passes = testmode.sequence(out, zt_ac)

        # budget terms beside the error, without the LSB mirror, comparator offset and hold charge
        zt_dc = abs(frontend.dc_transimpedance(front, chain.driver[1]))
        terms = testmode.budget(curve, passes, zt_dc, zt_ac)
    except (BenchError, ValueError, KeyError, ZeroDivisionError, np.linalg.LinAlgError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1

    t_bw = coils["t_bw_hz"] / 1e9
    t_bwer = coils["t_bw_hz"] / nocoil["t_bw_hz"]
    results = {
        "bw_error_pct": error_pct(model["bw_ghz"], t_bw),
        "bwer_error_pct": error_pct(model["bwer"], t_bwer),
        "zt_db": model["zt_db"], "transistor_zt_db": coils["t_zt_db"],
        "bw_ghz": model["bw_ghz"], "transistor_bw_ghz": t_bw,
        "bw_nocoil_ghz": model["bw_ghz_nocoil"], "transistor_bw_nocoil_ghz": nocoil["t_bw_hz"] / 1e9,
        "bwer": model["bwer"], "transistor_bwer": t_bwer,
        "peaking_db": model["peaking_db"], "transistor_peaking_db": coils["t_peaking_db"],
        **lumped,
        "irn_ua": irn_ua, "transistor_irn_ua": transistor_irn,
        "testmode_error_db": passes["error_db"], "testmode_zt2_ohm": passes["zt2_ohm"],
        "testmode_zt1_ohm": passes["zt1_ohm"], "testmode_dv2_mv": passes["dv2_mv"],
        "testmode_codes2": passes["code_a2"] - passes["code_b2"], "zt_ac_ohm": zt_ac,
        "testmode_quantization1_pct": terms["quantization1"] * 100,
        "testmode_quantization2_pct": terms["quantization2"] * 100,
        "testmode_curvature_pct": terms["curvature"] * 100, "testmode_dc_gain_pct": terms["dc_gain"] * 100,
        "testmode_bound_pct": terms["bound"] * 100, "testmode_bound_db": terms["bound_db"],
        "testmode_codes1": passes["code_a1"] - passes["code_b1"], "zt_dc_ohm": zt_dc,
        "out_code0_v": out[0], "out_code8_v": out[8], "out_code15_v": out[15],
        "r_term_ohm": source.r_term, "c_term_ff": source.c_term * 1e15,
    }
    parts = [(stage.name, values.device) for stage, values in zip(chain.stages, stages)] + [("driver", driver)]
    for name, device in parts:
        results[f"{name}_gm_ms"] = device.gm * 1e3
        results[f"{name}_go_ms"] = device.go * 1e3
        results[f"{name}_cin_ff"] = device.c_in * 1e15
        results[f"{name}_cout_ff"] = device.c_out * 1e15
        results[f"{name}_cgd_ff"] = device.c_gd * 1e15
    for stage, values in zip(chain.stages, stages):
        results[f"{stage.name}_r1_ohm"] = values.r1
        results[f"{stage.name}_r2_ohm"] = values.r2
        results[f"{stage.name}_sink_gm_ms"] = values.sink.gm * 1e3
        results[f"{stage.name}_sink_cgd_ff"] = values.sink.c_d * 1e15
    results["bias_vsink_ms"] = bias.g * 1e3
    results["bias_vsink_ff"] = bias.c * 1e15
    names = ["in"] + [stage.name for stage in chain.stages] + ["driver"]
    response = frontend.node_voltages(front, REFERENCE)
    plain = [(None, chain.stages[0].g)] + [(stage.g, stage.gn) for stage in chain.stages] + [chain.driver]
    for number, (name, (gate, drain)) in enumerate(zip(names, plain), 1):
        ratio = response[drain] / (1 if gate is None else response[gate])
        results[f"gain_{name}_db"] = 20 * math.log10(abs(ratio))
        results[f"transistor_gain_{name}_db"] = coils[f"t_gain{number}_db"]
    for name, value in contributions.items():
        results[f"irn_{name}_ua"] = value
    results["cpu_s"] = sum(os.times()[:4]) - started

    bad = [name for name, value in results.items() if not math.isfinite(value)]
    if bad:
        print(f"model: not finite: {', '.join(bad)}", file=sys.stderr)
        return 1
    # the model's curves beside the transistors' zt_coils.txt and zt_nocoil.txt, for the plot
    frequencies = frontend.sweep()
    curves = [20 * np.log10(np.abs(frontend.zt(front, frequencies, coils))) for coils in (True, False)]
    np.savetxt(folder / "zt_model.txt", np.column_stack([frequencies] + curves), fmt="%.6e",
               header="frequency_hz zt_db zt_nocoil_db", comments="")

    text = "".join(f"{name} = {value:.6g}\n" for name, value in results.items())
    (folder / "model.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
