import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import frontend  # noqa: E402
from model.netlist import read_chain, spice_number  # noqa: E402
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


def stage_from(tmp_path, monkeypatch, log, noise=WHITE):
    def fake(arguments, cwd, stdout, stderr):
        stdout.write(log)
        for port in ("d", "l1", "gn"):
            (tmp_path / f"noise_stage1_{port}.txt").write_text(noise)
        return subprocess.CompletedProcess(arguments, 0)

    monkeypatch.setattr(bench.testbench.subprocess, "run", fake)
    settings = {"folder": tmp_path, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    stage = read_chain(ROOT / "spice").stages[0]
    values, sources = bench.stage_run(settings, stage, VOLTAGES)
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


# table of runs

_table_spec = importlib.util.spec_from_file_location("model_table", ROOT / "scripts" / "model_table.py")
model_table = importlib.util.module_from_spec(_table_spec)
_table_spec.loader.exec_module(model_table)


def runs(tmp_path, text, corners=model_table.CORNERS):
    for corner in corners:
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "model.txt").write_text(text)
    return tmp_path


def test_table_shows_both_sides(tmp_path, capsys):
    text = (CASES / "model_tt.txt").read_text()
    assert model_table.main(["--sim", str(runs(tmp_path, text)), "--output", str(tmp_path / "model.md")]) == 0
    row = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("| BWER"))
    model = float(next(line for line in text.splitlines() if line.startswith("bwer = ")).split("=")[1])
    assert row.split("|")[2].strip() == f"{model:.2f}"
    assert "not run" in (tmp_path / "model.md").read_text()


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
