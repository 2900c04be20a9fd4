"""The front end's small-signal network and its figures."""

from dataclasses import dataclass, field, replace

import numpy as np

from .network import GROUND, Network


@dataclass
class Table:
    """A block's admittance over its sweep, read linearly in log f and held at the ends."""
    frequencies: np.ndarray
    values: np.ndarray

    def __call__(self, s):
        where = np.log(np.abs(s) / (2 * np.pi))
        axis = np.log(self.frequencies)
        return np.interp(where, axis, self.values.real) + 1j * np.interp(where, axis, self.values.imag)


@dataclass
class Element:
    """A conductance and a capacitance in parallel, as a block's one-frequency reading gives them."""
    g: float
    c: float

    def __call__(self, s):
        return self.g + s * self.c


@dataclass
class Device:
    gm: float
    go: float
    c_in: float
    c_out: float
    c_gd: float
    delay: float = 0.0


@dataclass
class Sink:
    gm: float
    c_d: float
    c_g: float
    c_gate: float
    delay: float = 0.0


@dataclass
class StageValues:
    device: Device
    r1: float
    r2: float
    c_l1: float
    c_gn: float
    c_l2: float
    sink: Sink


@dataclass
class Bias:
    g: float
    c: float
    admittance: Table


@dataclass
class Input:
    r_term: float
    c_term: float
    c_pd: float
    servo: Table
    servo_input: Table


@dataclass
class Load:
    r_load: float
    c_load: float


@dataclass
class FrontEnd:
    chain: object
    input: Input
    stages: list
    driver: Device
    load: Load
    bias: Bias
    excess: list = field(default_factory=list)


def without_coils(chain):
    """The same chain with every L at zero and each coil's series resistance kept."""
    stages = [replace(stage, coils={key: replace(coil, l=0.0) for key, coil in stage.coils.items()})
              for stage in chain.stages]
    return replace(chain, stages=stages, input_coil=replace(chain.input_coil, l=0.0))


def device(network, gate, drain, values):
    network.capacitor(gate, GROUND, values.c_in)
    network.capacitor(gate, drain, values.c_gd)
    network.capacitor(drain, GROUND, values.c_out)
    network.conductance(drain, GROUND, values.go)
    network.transconductance(drain, gate, values.gm)


def delayed_device(network, gate, drain, values):
    device(network, gate, drain, values)
    if values.delay:
        network.transconductance(drain, gate, lag(values.gm, values.delay))


def lag(gm, delay):
    """What a delay adds to a transconductance, gm (exp(-s delay) - 1)."""
    return lambda s: gm * np.expm1(-s * delay)


def stage_elements(network, stage, values, vsink):
    """One stage's device, resistors and sinks, without its coils."""
    delayed_device(network, stage.g, stage.d, values.device)
    network.resistor(stage.d, stage.l1, values.r1)
    network.resistor(stage.gn, stage.l2, values.r2)

    # the resistors' own capacitance
    network.capacitor(stage.l1, GROUND, values.c_l1)
    network.capacitor(stage.gn, GROUND, values.c_gn)
    network.capacitor(stage.l2, GROUND, values.c_l2)

    # sinks, working against vsink
    sink = values.sink
    network.transconductance(stage.d, vsink, sink.gm)
    if sink.delay:
        network.transconductance(stage.d, vsink, lag(sink.gm, sink.delay))
    network.capacitor(stage.d, vsink, sink.c_d)
    network.capacitor(stage.g, vsink, sink.c_g)
    network.capacitor(vsink, GROUND, sink.c_gate)


def excess(lumped, measured, reading):
    """A block's swept y-parameters less its lumped network's, as (row, column, table).

    measured maps (row, column) nodes to tables on one frequency axis that spans reading,
    the frequency where the lumped values were read. Any capacitance left over there is taken
    out at every frequency, so a wrong lumped capacitor still shows in the figures and the
    tables carry what the lumped elements can't, such as the gate's loss that grows with
    frequency."""
    tables = list(measured.values())
    frequencies = tables[0].frequencies
    if any(not np.array_equal(table.frequencies, frequencies) for table in tables):
        raise ValueError("the swept tables of one block do not share their frequencies")
    if not frequencies[0] <= reading <= frequencies[-1]:
        raise ValueError(f"the swept tables do not reach {reading:g} Hz")
    y, index = lumped.matrix(frequencies)
    found = []
    for (row, column), table in measured.items():
        row_node, column_node = lumped.node(row), lumped.node(column)
        if row_node not in index or column_node not in index:
            raise ValueError(f"the lumped block has no node {row} or {column}")
        left = table.values - y[:, index[row_node], index[column_node]]
        at_reading = Table(frequencies, left)(np.array([2j * np.pi * reading]))[0]
        left = left - 1j * at_reading.imag * frequencies / reading
        found.append((row, column, Table(frequencies, left)))
    return found


def network(front, coils=True, servo=True):
    chain = front.chain if coils else without_coils(front.chain)
    net = Network()

    # input pi: photodiode and termination at pd, L_M, the first gate
    pd = chain.ports[0]
    net.resistor(pd, GROUND, front.input.r_term)
    net.capacitor(pd, GROUND, front.input.c_term + front.input.c_pd)
    coil = chain.input_coil
    net.coil(coil.a, coil.b, coil.l, coil.r)

    # offset servo, from out to pd; in hold its output stays put
    out = chain.ports[1]
    if servo and front.input.servo is not None:
        net.transconductance(pd, out, front.input.servo)
    net.admittance(out, GROUND, front.input.servo_input)

    # sinks' gate line, held by the bias cell's replica loop
    vsink = chain.ports[4]
    net.admittance(vsink, GROUND, front.bias.admittance)

    # PIP stages, as in Section II of the 75-dB·Ω 10-Gb/s TIA paper: R1 + L1 from the drain
    # to vdd, L3 from the drain to the next gate, R2 + L2 from that gate to vdd
    for stage, values in zip(chain.stages, front.stages):
        stage_elements(net, stage, values, vsink)
        coils = stage.coils
        net.coil(coils["l1"].a, coils["l1"].b, coils["l1"].l, coils["l1"].r)
        net.coil(coils["l3"].a, coils["l3"].b, coils["l3"].l, coils["l3"].r)
        net.coil(coils["l2"].a, coils["l2"].b, coils["l2"].l, coils["l2"].r)

    # driver and receiver
    gate, out = chain.driver
    delayed_device(net, gate, out, front.driver)
    net.resistor(out, GROUND, front.load.r_load)
    net.capacitor(out, GROUND, front.load.c_load)

    # what the block runs hold beyond the lumped elements
    for row, column, table in front.excess:
        net.transconductance(row, column, table)

    # vdd is AC ground
    net.join(GROUND, chain.ports[2])
    return net


def zt(front, frequencies, coils=True):
    """Transimpedance from pd to out in ohm."""
    chain = front.chain
    return network(front, coils).transimpedance(frequencies, chain.ports[0], chain.ports[1])


def node_voltages(front, frequency, coils=True):
    return network(front, coils).voltages(frequency, front.chain.ports[0])


def dc_transimpedance(front, node, frequency=1.0):
    """pd to node with the servo in hold, at a frequency where every L and C is out of play."""
    net = network(front, servo=False)
    return float(net.transimpedance([frequency], front.chain.ports[0], node)[0].real)


def sweep(points_per_decade=50, start=10e6, stop=40e9):
    """The ac bench's sweep (ac dec 50 10e6 40e9), closed at stop."""
    decades = np.log10(stop / start)
    count = int(np.floor(decades * points_per_decade + 1e-9)) + 1
    frequencies = start * 10 ** (np.arange(count) / points_per_decade)
    return frequencies if frequencies[-1] >= stop * (1 - 1e-9) else np.append(frequencies, stop)


def value_at(frequencies, values, frequency):
    return float(np.interp(frequency, frequencies, values))


def bandwidth(frequencies, zt_db, reference=100e6):
    """First fall 3 dB under zt at reference, linear between points as ngspice's meas."""
    edge = value_at(frequencies, zt_db, reference) - 3
    for number in range(1, len(frequencies)):
        if zt_db[number - 1] >= edge > zt_db[number] and frequencies[number] > reference:
            share = (zt_db[number - 1] - edge) / (zt_db[number - 1] - zt_db[number])
            return float(frequencies[number - 1] + share * (frequencies[number] - frequencies[number - 1]))
    raise ValueError("the response never falls 3 dB within the sweep")


def figures(front, frequencies=None, reference=100e6):
    """zt_db, bw_ghz, peaking_db and bwer, with and without coils."""
    frequencies = sweep() if frequencies is None else frequencies
    result = {}
    for coils, tag in ((True, ""), (False, "_nocoil")):
        db = 20 * np.log10(np.abs(zt(front, frequencies, coils)))
        low = value_at(frequencies, db, reference)
        result[f"zt_db{tag}"] = low
        result[f"bw_ghz{tag}"] = bandwidth(frequencies, db, reference) / 1e9
        result[f"peaking_db{tag}"] = float(np.max(db[frequencies >= reference]) - low)
    result["bwer"] = result["bw_ghz"] / result["bw_ghz_nocoil"]
    return result


def reading(table, frequency):
    """A swept admittance at one frequency, as G and C."""
    frequencies = np.asarray(table.frequencies, dtype=float)
    values = np.asarray(table.values)
    if frequencies.size < 2 or not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(values))):
        raise ValueError("a swept table is empty or not finite")
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise ValueError(f"a swept table does not reach {frequency:g} Hz")
    value = table(np.array([2j * np.pi * frequency]))[0]
    return Element(float(value.real), float(value.imag / (2 * np.pi * frequency)))


def lumped(front, frequency):
    """The front end from its lumped elements alone, with no swept table.

    Each block keeps what was read from it at frequency (g_m, g_o, C_in, C_gd, C_out, the
    resistors, the sinks and the delays), the bias cell and the servo's sense input become a
    G and a C from that same reading, and the servo's loop is left open, since it crosses
    over near 1 MHz, two decades under the 100 MHz reference."""
    for name in ("g", "c"):
        if not np.isfinite(getattr(front.bias, name)):
            raise ValueError(f"the bias cell's {name} is not finite")
    bias = replace(front.bias, admittance=Element(front.bias.g, front.bias.c))
    source = replace(front.input, servo=None, servo_input=reading(front.input.servo_input, frequency))
    return replace(front, input=source, bias=bias, excess=[])


LUMPED_NAMES = {"zt_db": "zt_lumped_db", "bw_ghz": "bw_lumped_ghz", "peaking_db": "peaking_lumped_db",
                "bw_ghz_nocoil": "bw_nocoil_lumped_ghz", "bwer": "bwer_lumped"}


def lumped_figures(front, frequency, frequencies=None, reference=100e6):
    """figures() of the lumped network, under names of their own."""
    found = figures(lumped(front, frequency), frequencies, reference)
    return {name: found[key] for key, name in LUMPED_NAMES.items()}
