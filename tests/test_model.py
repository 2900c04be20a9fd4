import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import frontend, testmode  # noqa: E402
from model.netlist import Chain, Coil, read_chain, spice_number  # noqa: E402
from model.network import Network  # noqa: E402

CASES = ROOT / "tests" / "cases"

_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


def bandwidth(network, source, output, start=1e-4, stop=1e2):
    frequencies = np.logspace(np.log10(start), np.log10(stop), 6001)
    db = 20 * np.log10(np.abs(network.transimpedance(frequencies, source, output)))
    return frontend.bandwidth(frequencies, db, reference=frequencies[0])


# known answers

def test_single_pole():
    network = Network()
    network.resistor("a", "0", 200.0)
    network.capacitor("a", "0", 1e-12)
    found = bandwidth(network, "a", "a", 1e6, 1e11)
    assert found == pytest.approx(1 / (2 * math.pi * 200 * 1e-12), rel=0.005)


def pip_stage(l1, l2, l3, r=1.0, c1=1.0):
    """One ideal PIP stage: a current into the drain, output at the next gate, C2 = 3 C1."""
    network = Network()
    network.capacitor("d", "0", c1)
    network.coil("d", "g", l3 * r * r * c1, 0.0)
    network.capacitor("g", "0", 3 * c1)
    network.resistor("d", "l1", r)
    network.coil("l1", "0", l1 * r * r * c1, 0.0)
    network.resistor("g", "l2", r)
    network.coil("l2", "0", l2 * r * r * c1, 0.0)
    return network


def test_pip_stage_bwer():
    plain = bandwidth(pip_stage(0, 0, 0), "d", "g")
    assert plain == pytest.approx(1 / (2 * math.pi * 0.5 * 4), rel=0.005)
    assert bandwidth(pip_stage(0.8, 1.5, 0.86), "d", "g") / plain == pytest.approx(3.31, rel=0.01)
    assert bandwidth(pip_stage(0, 0, 0.86), "d", "g") / plain == pytest.approx(2.15, rel=0.01)


def test_excess_keeps_only_what_grows_with_frequency():
    """A capacitance the lumped block lacks is left out, and a gate loss in f^2 is kept."""
    values = frontend.Device(gm=20e-3, go=1e-3, c_in=40e-15, c_out=30e-15, c_gd=10e-15)
    lumped, block = Network(), Network()
    for network in (lumped, block):
        frontend.device(network, "g", "d", values)
    block.capacitor("g", "d", 5e-15)
    loss = 1e-4 / 1e20
    block.admittance("g", "0", lambda s: loss * (s / (2j * np.pi)) ** 2 + 0j)
    frequencies = 10 ** (6 + np.arange(47) / 10)
    y, index = block.matrix(frequencies)
    measured = {(row, column): frontend.Table(frequencies, y[:, index[row], index[column]])
                for row in ("g", "d") for column in ("g", "d")}
    found = {(row, column): table for row, column, table in frontend.excess(lumped, measured, 1e9)}
    s = 2j * np.pi * frequencies[[35, 40]]
    assert np.allclose(found[("g", "g")](s), loss * frequencies[[35, 40]] ** 2, rtol=1e-6)
    for key in (("g", "d"), ("d", "g"), ("d", "d")):
        assert np.allclose(found[key](s), 0, atol=1e-12)


def test_excess_needs_one_frequency_axis():
    lumped = Network()
    lumped.resistor("a", "0", 1.0)
    measured = {("a", "a"): frontend.Table(np.array([1e6, 1e10]), np.ones(2)),
                ("0", "a"): frontend.Table(np.array([1e6, 2e10]), np.ones(2))}
    with pytest.raises(ValueError):
        frontend.excess(lumped, measured, 1e9)
    with pytest.raises(ValueError):
        frontend.excess(lumped, {("a", "a"): frontend.Table(np.array([1e6, 1e8]), np.ones(2))}, 1e9)


def test_delay_is_read_from_the_phase():
    omega = 2 * math.pi * bench.Y_FREQUENCY
    gm, delay, c_gd = 20e-3, 2e-12, 10e-15
    y = {("g", "g"): 1j * omega * 50e-15, ("g", "d"): -1j * omega * c_gd,
         ("d", "g"): gm * np.exp(-1j * omega * delay) - 1j * omega * c_gd, ("d", "d"): 1e-3 + 1j * omega * 40e-15}
    assert bench.two_port(y, "g", "d").delay == pytest.approx(delay, rel=1e-9)


def test_delayed_transconductance():
    network = Network()
    network.resistor("g", "0", 1.0)
    frontend.delayed_device(network, "g", "d", frontend.Device(gm=0.01, go=0.0, c_in=0.0, c_out=0.0, c_gd=0.0,
                                                       delay=5e-12))
    network.resistor("d", "0", 300.0)
    voltage = network.voltages(10e9, "g")["d"]
    assert voltage == pytest.approx(-3.0 * np.exp(-2j * np.pi * 10e9 * 5e-12), rel=1e-9)


def test_transconductance_sign():
    network = Network()
    network.resistor("g", "0", 1.0)
    network.transconductance("d", "g", 0.01)
    network.resistor("d", "0", 300.0)
    voltage = network.voltages(1e6, "g")
    assert voltage["d"].real == pytest.approx(-3.0, rel=1e-9)


def test_chain_is_read():
    chain = read_chain(ROOT / "spice")
    assert len(chain.stages) >= 2
    assert chain.stages[0].cell == "first_stage"
    for stage, following in zip(chain.stages, chain.stages[1:]):
        assert stage.gn == following.g
    coil = chain.stages[0].coils["l1"]
    assert coil.r == pytest.approx(2 * math.pi * 5e9 * coil.l / 10, rel=1e-6)


def test_coils_come_from_their_parameters(tmp_path):
    for name in ("chain.spice", "inductor.spice"):
        (tmp_path / name).write_text((ROOT / "spice" / name).read_text())
    coils = (ROOT / "spice" / "coils.spice").read_text()
    coils = re.sub(r"^\.param l2_s2 = \S+", ".param l2_s2 = 5.43n", coils, flags=re.M)
    coils = re.sub(r"^\.param l1_s4 = \S+", ".param l1_s4 = 2.61n", coils, flags=re.M)
    (tmp_path / "coils.spice").write_text(coils)
    chain = read_chain(tmp_path)
    assert chain.stages[1].cell == "stage2" and chain.stages[1].slices == 1
    assert chain.stages[1].coils["l2"].l == pytest.approx(5.43e-9)
    assert chain.stages[3].coils["l1"].l == pytest.approx(2.61e-9)

    (tmp_path / "coils.spice").write_text(coils.replace(".param l2_s2 = 5.43n", ".param l2_s2 = 2*5.43n"))
    with pytest.raises(Exception):
        read_chain(tmp_path)
    (tmp_path / "coils.spice").unlink()
    with pytest.raises(Exception):
        read_chain(tmp_path)


def test_spice_numbers():
    assert spice_number("0.775n") == pytest.approx(0.775e-9)
    assert spice_number("30f") == pytest.approx(30e-15)
    assert spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(Exception):
        spice_number("n30")


def test_no_coils_keeps_resistance():
    chain = frontend.without_coils(read_chain(ROOT / "spice"))
    coils = [chain.input_coil] + [coil for stage in chain.stages for coil in stage.coils.values()]
    assert all(coil.l == 0 and coil.r > 0 for coil in coils)


# block runs read back

VOLTAGES = {"g1": 0.67, "d1": 0.65, "g2": 0.66, "l1s1": 1.18, "l2s1": 1.17, "vsink": 0.6}


WHITE = "".join(f" {frequency:.6e}  1.0e-11\n" for frequency in (1e6, 1e8, 1e10))
PORTS = ("g", "d", "gn", "l1", "l2", "vsink")


def flat_sweep(log, driven):
    """A sweep that holds the 1 GHz y-parameters of the log at every frequency."""
    found = dict(line.split()[1::2] for line in log.splitlines() if line.startswith("bench y_"))
    header = "frequency " + " ".join(f"y_{port}_re y_{port}_im" for port in PORTS)
    rows = [f"{frequency:.6e} " + " ".join(f"{found.get(f'y_{port}_{driven}_re', '0')} "
                                          f"{found.get(f'y_{port}_{driven}_im', '0')}" for port in PORTS)
            for frequency in (1e6, 1e9, 1e10)]
    return "\n".join([header] + rows) + "\n"


def stage_from(tmp_path, monkeypatch, log, noise=WHITE):
    def fake(arguments, cwd, stdout, stderr):
        stdout.write(log)
        for port in ("d", "l1", "gn"):
            (tmp_path / f"noise_stage1_{port}.txt").write_text(noise)
        for port in PORTS:
            (tmp_path / f"sweep_stage1_{port}.txt").write_text(flat_sweep(log, port))
        return subprocess.CompletedProcess(arguments, 0)

    monkeypatch.setattr(bench.testbench.subprocess, "run", fake)
    settings = {"folder": tmp_path, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    chain = read_chain(ROOT / "spice")
    values, sources, excess = bench.stage_run(settings, chain.stages[0], VOLTAGES, chain.ports[4])
    return values


def test_stage_values(tmp_path, monkeypatch):
    values = stage_from(tmp_path, monkeypatch, (CASES / "model_stage_good.log").read_text())
    assert values.device.gm == pytest.approx(20e-3, rel=1e-4)
    assert values.device.go == pytest.approx(1e-3, rel=1e-3)
    assert values.r1 == pytest.approx(200, rel=1e-4)
    assert values.r2 == pytest.approx(250, rel=1e-4)
    assert values.device.c_gd == pytest.approx(10e-15, rel=1e-3)
    assert values.device.c_in == pytest.approx(40e-15, rel=1e-3)
    assert values.device.c_out == pytest.approx(30e-15, rel=1e-3)
    assert values.sink.gm == pytest.approx(5e-3, rel=1e-4)
    assert values.sink.c_d == pytest.approx(8e-15, rel=1e-3)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("bench y_d_l1_re", "bench y_d_l1_real"),
    lambda text: "\n".join(line for line in text.splitlines() if "y_g_d_im" not in line),
    lambda text: text.replace("bench y_d_g_re = 0.02", "bench y_d_g_re = nan"),
    lambda text: text + "Error: no such vector y_l2_l2_im\n",
    lambda text: text + "Warning: transient op started\n",
])
def test_bad_block_run_fails(tmp_path, monkeypatch, change):
    text = change((CASES / "model_stage_good.log").read_text())
    with pytest.raises(bench.BenchError):
        stage_from(tmp_path, monkeypatch, text)


def test_bandwidth_needs_a_fall():
    frequencies = np.logspace(7, 10, 31)
    with pytest.raises(ValueError):
        frontend.bandwidth(frequencies, np.zeros(31))


@pytest.mark.parametrize("noise", ["", " 1.0e6  1.0e-11\n 1.0e8\n", " 1.0e6  nan\n 1.0e8  1.0e-11\n"])
def test_bad_noise_fails(tmp_path, monkeypatch, noise):
    with pytest.raises(bench.BenchError):
        stage_from(tmp_path, monkeypatch, (CASES / "model_stage_good.log").read_text(), noise)


def test_resistor_noise_through_network():
    """A 1 kohm resistor's noise across 1 pF integrates to kT/C."""
    from model.noise import BOLTZMANN
    network = Network()
    network.resistor("a", "0", 1e3)
    network.capacitor("a", "0", 1e-12)
    network.noise("a", "0", lambda frequencies: np.full_like(frequencies, 4 * BOLTZMANN * 300 / 1e3))
    frequencies = np.logspace(3, 13, 20001)
    total = np.trapezoid(network.output_noise(frequencies, "a")[0], frequencies)
    assert total == pytest.approx(BOLTZMANN * 300 / 1e-12, rel=0.01)


# test-mode budget terms

LSB = 16e-6


def passes_on(curve, zt_ac_ohm):
    return testmode.sequence({code: curve(code) for code in testmode.CODES}, zt_ac_ohm)


def test_linear_out_has_no_curvature():
    """19 mV a code puts 10.53 codes in 200 mV: 10 between the first pass's thresholds at
    codes 12.91 and 2.39, and 11 between the second's at 12.21 and 1.68."""
    curve = lambda code: 0.5 + 0.019 * (code - 8)  # noqa: E731
    zt_dc = 0.019 / LSB
    passes = passes_on(curve, zt_dc / 1.05)
    terms = testmode.budget(curve, passes, -zt_dc, zt_dc / 1.05)
    assert terms["quantization1"] == pytest.approx(1 / 10, rel=1e-12)
    assert terms["quantization2"] == pytest.approx(1 / 11, rel=1e-12)
    assert terms["curvature"] == pytest.approx(0, abs=1e-9)
    assert terms["dc_gain"] == pytest.approx(0.05, rel=1e-9)
    assert terms["bound"] == pytest.approx(1 / 11 + 0.05, rel=1e-9)
    assert terms["bound_db"] == pytest.approx(-20 * math.log10(1 - 1 / 11 - 0.05), rel=1e-9)


def test_square_law_curvature():
    """The secant of a + b x^2 between x_a and x_b is a + b (x_a + x_b), where the slope at
    code 8 is a, with each crossing from the quadratic formula."""
    slope, square = 0.019, -4e-4
    curve = lambda code: 0.5 + slope * (code - 8) + square * (code - 8) ** 2  # noqa: E731
    passes = passes_on(curve, slope / LSB)
    vth_a, vth_b = testmode.measure.thresholds(0.5, passes["dv2_mv"], 2)

    def root(threshold):
        return (-slope + math.sqrt(slope ** 2 + 4 * square * (threshold - 0.5))) / (2 * square)
    expected = abs(square * (root(vth_a) + root(vth_b)) / slope)
    assert expected > 0.02
    terms = testmode.budget(curve, passes, slope / LSB, slope / LSB)
    assert terms["curvature"] == pytest.approx(expected, rel=1e-6)
    assert terms["dc_gain"] == pytest.approx(0, abs=1e-12)
    assert terms["bound"] == pytest.approx(terms["quantization2"] + expected, rel=1e-6)


def test_out_curve_meets_the_codes():
    driver = lambda gate: 2.0 - 1.9 * gate  # noqa: E731
    out = testmode.out_of_code(1000.0, 0.7, driver)
    curve = testmode.out_curve(1000.0, 0.7, driver)
    assert out[8] == pytest.approx(driver(0.7))
    assert out[9] - out[8] == pytest.approx(1.9 * 1000 * LSB, rel=1e-9)
    assert curve(8.5) == pytest.approx((out[8] + out[9]) / 2, rel=1e-12)


def test_falling_out_has_no_bound():
    curve = lambda code: 0.5 + 0.019 * (code - 8)  # noqa: E731
    passes = passes_on(curve, 0.019 / LSB)
    with pytest.raises(ValueError):
        testmode.budget(lambda code: 0.5 - 0.019 * (code - 8), passes, 1000.0, 1000.0)


# table of runs

_table_spec = importlib.util.spec_from_file_location("model_table", ROOT / "scripts" / "model_table.py")
model_table = importlib.util.module_from_spec(_table_spec)
_table_spec.loader.exec_module(model_table)


CORNERS = model_table.config_corners(model_table.CONFIG)


def runs(tmp_path, text, corners=CORNERS):
    for corner in corners:
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "model.txt").write_text(text)
        (folder / "driver.sp").write_text(f"coqpip model: driver at {corner}\n.end\n")
    return tmp_path


def test_table_shows_both_sides(tmp_path, capsys):
    text = (CASES / "model_tt.txt").read_text()
    assert model_table.main(["--sim", str(runs(tmp_path, text)), "--output", str(tmp_path / "model.md")]) == 0
    row = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("| BWER"))
    model = float(next(line for line in text.splitlines() if line.startswith("bwer = ")).split("=")[1])
    assert row.split("|")[2].strip() == f"{model:.2f}"
    document = (tmp_path / "model.md").read_text()
    assert f"run {model_table.results.run_id(tmp_path)} of make model" in document
    assert "No make corners run is quoted" in document


def test_table_names_the_corners_run(tmp_path):
    text = (CASES / "model_tt.txt").read_text()
    corners = tmp_path / "corners"
    (corners / "spec" / "testmode" / "tt").mkdir(parents=True)
    (corners / "spec" / "testmode" / "tt" / "ac.sp").write_text("coqpip testmode: ac\n.end\n")
    (corners / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ntestmode,tt,0.5,dB,schematic\n")
    sim = runs(tmp_path / "model", text)
    assert model_table.main(["--sim", str(sim), "--corners", str(corners), "--output", str(tmp_path / "model.md")]) == 0
    document = (tmp_path / "model.md").read_text()
    assert f"run {model_table.results.run_id(corners)} of make corners" in document
    assert model_table.results.run_id(corners) != model_table.results.run_id(sim)
    row = next(line for line in document.splitlines() if line.startswith("| test-mode error"))
    assert row.split("|")[3].strip() == "0.50"


def test_table_shows_the_bound(tmp_path, capsys):
    text = (CASES / "model_tt.txt").read_text()
    model_table.main(["--sim", str(runs(tmp_path, text))])
    bound = float(next(line for line in text.splitlines() if line.startswith("testmode_bound_db = ")).split("=")[1])
    row = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("| bound (dB)"))
    assert row.split("|")[2].strip() == f"{bound:.2f}"


def test_table_needs_a_run_folder(tmp_path):
    assert model_table.main(["--sim", str(tmp_path / "absent"), "--output", str(tmp_path / "model.md")]) == 1
    assert not (tmp_path / "model.md").exists()


def test_table_needs_decks_to_name_the_run(tmp_path):
    runs(tmp_path, (CASES / "model_tt.txt").read_text())
    for deck in tmp_path.rglob("*.sp"):
        deck.unlink()
    assert model_table.main(["--sim", str(tmp_path), "--output", str(tmp_path / "model.md")]) == 1
    assert not (tmp_path / "model.md").exists()


@pytest.mark.parametrize("change", [
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("transistor_bwer")),
    lambda text: text.replace("bw_ghz = ", "bw_ghz = fast"),
])
def test_table_refuses_a_bad_run(tmp_path, change):
    text = change((CASES / "model_tt.txt").read_text())
    assert model_table.main(["--sim", str(runs(tmp_path, text))]) == 1


def test_table_fails_on_a_missing_corner(tmp_path):
    text = (CASES / "model_tt.txt").read_text()
    assert model_table.main(["--sim", str(runs(tmp_path, text, ["tt", "ss_hot"]))]) == 1


def test_table_has_the_lock_corners():
    assert {"tt", "ss_hot", "ff_cold", "ss_cold", "ss_hot_bcs"} <= set(CORNERS)


def test_table_shows_the_lumped_network(tmp_path, capsys):
    text = (CASES / "model_tt.txt").read_text()
    assert model_table.main(["--sim", str(runs(tmp_path, text))]) == 0
    lines = capsys.readouterr().out.splitlines()
    start = next(number for number, line in enumerate(lines) if line.startswith("| Figure | tt full | tt lumped"))
    row = next(line for line in lines[start:] if line.startswith("| peaking (dB)"))
    full = float(next(line for line in text.splitlines() if line.startswith("peaking_db = ")).split("=")[1])
    alone = float(next(line for line in text.splitlines() if line.startswith("peaking_lumped_db = ")).split("=")[1])
    assert row.split("|")[2:4] == [f" {full:.2f} ", f" {alone:.2f} "]


def test_table_refuses_a_run_without_lumped_figures(tmp_path):
    text = "\n".join(line for line in (CASES / "model_tt.txt").read_text().splitlines()
                     if not line.startswith("bw_lumped_ghz"))
    assert model_table.main(["--sim", str(runs(tmp_path, text))]) == 1


# lumped network

def one_device_front(servo_input, servo=0.0, excess=()):
    """pd in 50 ohm, straight to a driver of 20 mS into 50 ohm, and the servo's sense at out."""
    chain = Chain(ports=["pd", "out", "vdd", "vss", "vsink"], stages=[], driver=("g", "out"),
                  input_coil=Coil("lm", "pd", "g", 0.0, 1e-3), termination=[], coils=[])
    frequencies = np.logspace(6, 11, 51)
    flat = lambda value: frontend.Table(frequencies, np.full(51, value, dtype=complex))  # noqa: E731
    source = frontend.Input(r_term=50.0, c_term=0.0, c_pd=0.0, servo=flat(servo),
                            servo_input=servo_input(frequencies))
    bias = frontend.Bias(g=1e-3, c=0.0, admittance=flat(0.5))
    driver = frontend.Device(gm=20e-3, go=0.0, c_in=0.0, c_out=0.0, c_gd=0.0)
    return frontend.FrontEnd(chain, source, [], driver, frontend.Load(50.0, 0.0), bias,
                             [("out", "out", flat(excess))] if excess else [])


def sense(frequencies):
    """20 mS and 1 pF at 1 GHz, but ten times the conductance at 10 MHz."""
    g = np.where(frequencies < 1e8, 0.2, 0.02)
    return frontend.Table(frequencies, g + 2j * np.pi * frequencies * 1e-12)


def test_lumped_figures_known_answer():
    """out sees 1/50 ohm and the sense's 20 mS, so zt = 50 x 20 mS / 40 mS = 25 ohm with a
    pole at 40 mS / (2 pi 1 pF) = 6.37 GHz; the servo's gain and the excess are left out."""
    front = one_device_front(sense, servo=1.0, excess=0.02)
    found = frontend.lumped_figures(front, 1e9, np.logspace(7, 10.6, 3601))
    pole = 0.04 / (2 * math.pi * 1e-12)
    assert found["zt_lumped_db"] == pytest.approx(20 * math.log10(25 / abs(1 + 1j * 100e6 / pole)), abs=1e-6)
    # 3 dB under the 100 MHz figure, which the pole already lowers a little
    edge = pole * math.sqrt(10 ** 0.3 * (1 + (100e6 / pole) ** 2) - 1)
    assert found["bw_lumped_ghz"] == pytest.approx(edge / 1e9, rel=1e-4)
    assert found["peaking_lumped_db"] == pytest.approx(0, abs=1e-6)
    assert set(found) == set(frontend.LUMPED_NAMES.values())
    full = 20 * np.log10(np.abs(frontend.zt(front, [100e6])[0]))
    assert abs(full - found["zt_lumped_db"]) > 1


def test_lumped_reads_the_table_at_its_frequency():
    element = frontend.reading(sense(np.logspace(6, 11, 51)), 1e9)
    assert element.g == pytest.approx(0.02, rel=1e-9)
    assert element.c == pytest.approx(1e-12, rel=1e-6)


@pytest.mark.parametrize("table", [
    lambda frequencies: frontend.Table(frequencies, np.full(len(frequencies), np.nan, dtype=complex)),
    lambda frequencies: frontend.Table(frequencies[:20], np.ones(20, dtype=complex)),
    lambda frequencies: frontend.Table(frequencies[:1], np.ones(1, dtype=complex)),
])
def test_lumped_refuses_a_bad_table(table):
    with pytest.raises(ValueError):
        frontend.lumped_figures(one_device_front(table), 1e9)


def test_lumped_refuses_a_bias_that_is_not_finite():
    front = one_device_front(sense)
    front.bias.g = float("nan")
    with pytest.raises(ValueError):
        frontend.lumped(front, 1e9)


# starting guesses

def test_starting_guesses_keep_the_held_nodes_out():
    lines = "xbias vdd 0 vsink vstar iservo bias\nxterm pd vdd 0 input_term\n"
    text = bench.starting_guesses(lines, {"pd": 0.7, "out": 0.7}, {"iservo": 0.857388})
    assert text.startswith(".nodeset ")
    words = set(text.split()[1:])
    assert {"v(vstar)=0.68", "v(vsink)=0.55", "v(iservo)=0.857388"} <= words
    assert not any(word.startswith(("v(pd)", "v(out)")) for word in words)


def test_starting_guesses_need_the_ac_bench_nodeset(tmp_path, monkeypatch):
    deck = tmp_path / "ac.sp"
    deck.write_text("title\nvsup vdd 0 1.2\n.end\n")
    monkeypatch.setattr(bench, "AC_BENCH", deck)
    with pytest.raises(bench.BenchError):
        bench.starting_guesses("xbias vdd 0 vsink vstar iservo bias\n", {"pd": 0.7})


def test_starting_guesses_refuse_a_garbled_value(tmp_path, monkeypatch):
    deck = tmp_path / "ac.sp"
    deck.write_text("title\n.nodeset v(xfe.vstar)=0.6x8\n.end\n")
    monkeypatch.setattr(bench, "AC_BENCH", deck)
    with pytest.raises(Exception):
        bench.starting_guesses("xbias vdd 0 vsink vstar iservo bias\n", {"pd": 0.7})
