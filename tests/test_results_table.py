import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import results_table  # noqa: E402

CORNERS = ["tt", "ss_hot", "ff_cold", "ss_cold", "ss_hot_bcs"]
CORNER_TABLE = "".join(f'[[corner]]\nname = "{name}"\n\n' for name in CORNERS)

LIMITS = CORNER_TABLE + """
[[spec]]
name = "zt"
figure = "ac.zt_db"
min = 60
unit = "dBohm"

[[spec]]
name = "noise"
figure = "noise.irn_ua"
max = 5
corners = ["ss_hot"]

[[spec]]
name = "startup"
figure = "startup.bias_ua"
min = 10

[[spec]]
name = "bw_stretch"
figure = "ac.bw_ghz"
min = 7
stretch = true

[[spec]]
name = "mc_zt"
figure = "ac.zt_db"
min = 58
samples = 3
corners = ["ss_cold"]

[[spec]]
name = "mc_dc"
figure = "ac.dc_error_mv"
max = 60
samples = 3
corners = ["ss_cold"]

[[spec]]
name = "testmode"
figure = "testmode.error_db"
max = 1.5
"""

CORNER_VALUES = """row,where,value,unit,netlist
zt,tt,63.0,dBohm,schematic
zt,ss_hot,59.5,dBohm,schematic
zt,ff_cold,62.0,dBohm,schematic
zt,ss_cold,65.0,dBohm,schematic
zt,ss_hot_bcs,59.88,dBohm,schematic
noise,ss_hot,2.8,uA,schematic
startup,tt vdd=1.08,30,uA,schematic
startup,tt vdd=1.32,20,uA,schematic
startup,ss_hot vdd=1.08,15,uA,schematic
startup,ss_hot vdd=1.32,25,uA,schematic
startup,ff_cold vdd=1.08,40,uA,schematic
startup,ff_cold vdd=1.32,41,uA,schematic
startup,ss_hot_bcs vdd=1.08,12,uA,schematic
startup,ss_hot_bcs vdd=1.32,50,uA,schematic
bw_stretch,tt,9.5,GHz,schematic
bw_stretch,ss_hot,6.5,GHz,schematic
bw_stretch,ff_cold,10,GHz,schematic
bw_stretch,ss_cold,8,GHz,schematic
bw_stretch,ss_hot_bcs,9,GHz,schematic
"""

MC_VALUES = """row,where,value,unit,netlist
mc_zt,ss_cold sample 1,63.0,dBohm,schematic
mc_zt,ss_cold sample 2,59.0,dBohm,schematic
mc_zt,ss_cold sample 3,61.0,dBohm,schematic
mc_dc,ss_cold sample 1,5,mV,schematic
mc_dc,ss_cold sample 2,25,mV,schematic
mc_dc,ss_cold sample 3,12,mV,schematic
"""


def bench_figures(bench):
    names = [name for name, _ in results_table.STAGES] if bench == "ac" else []
    return names + [name for owner, name, _ in results_table.BIAS if owner == bench]


def make_project(tmp_path, values=CORNER_VALUES, limits=LIMITS):
    (tmp_path / "limits.toml").write_text(limits)
    spec = tmp_path / "sim" / "spec"
    spec.mkdir(parents=True)
    (tmp_path / "sim" / "netlists").mkdir()
    (tmp_path / "sim" / "netlists" / "driver.spice").write_text("* extracted\n")
    (tmp_path / "sim" / "netlists" / "bias.schematic.spice").write_text("* schematic\n")
    (spec / "values.csv").write_text(values)
    for bench in ("ac", "replica"):
        for number, corner in enumerate(CORNERS):
            folder = spec / bench / corner
            folder.mkdir(parents=True)
            lines = [f"{name} = {number + 0.25 * index:e}" for index, name in enumerate(bench_figures(bench))]
            folder.joinpath("run.log").write_text("\n".join(lines) + "\n")
            folder.joinpath("run.sp").write_text(f"* {bench} at {corner}\n")
    eye = spec / "eye" / "tt"
    eye.mkdir(parents=True)
    (eye / "run.log").write_text("eye_mv = 250\nload_mw = 13.42\n")
    (tmp_path / "README.md").write_text("intro\n<!-- results: begin -->\nstale\n<!-- results: end -->\ntail\n")
    return tmp_path


def make_mc(tmp_path, errors=("0.4", "1.2", None)):
    spec = tmp_path / "mc" / "spec"
    spec.mkdir(parents=True)
    (tmp_path / "mc" / "netlists").mkdir(exist_ok=True)
    (tmp_path / "mc" / "netlists" / "bias.schematic.spice").write_text("* schematic\n")
    (spec / "values.csv").write_text(MC_VALUES)
    for number, error in enumerate(errors, 1):
        folder = spec / "testmode" / f"ss_cold_sample_{number}"
        folder.mkdir(parents=True)
        text = f"error_db = {error}\n" if error else "testmode: no figure, pass 2 ended with fail high\n"
        (folder / "command.log").write_text(text)
        (folder / "pass1.sp").write_text(f"* sample {number}\n")


def arguments(project, what, sim, output):
    return [what, "--sim", str(project / sim), "--output", str(project / output),
            "--limits", str(project / "limits.toml"), "--samples", "3",
            "--readme", str(project / "README.md"),
            "--docs", str(project / "corners.md"), str(project / "mismatch.md")]


def both(project):
    make_mc(project)
    first = results_table.main(arguments(project, "corners", "sim", "corners.md"))
    second = results_table.main(arguments(project, "mc", "mc", "mismatch.md"))
    return first, second


def row_of(text, name):
    lines = [line for line in text.splitlines() if line.startswith(f"| {name} |")]
    assert len(lines) == 1, text
    return lines[0]


def test_corner_rows(tmp_path):
    project = make_project(tmp_path)
    assert both(project)[1] == 0
    text = (project / "corners.md").read_text()
    assert "| Row | Limit | tt | ss_hot | ff_cold | ss_cold | ss_hot_bcs | Netlist | Status |" in text
    assert row_of(text, "zt") == ("| zt | >= 60 dBohm | 63 | 59.5 | 62 | 65 | 59.88 | extracted core "
                                  "| missed at ss_hot, ss_hot_bcs |")
    assert row_of(text, "noise") == "| noise | <= 5 | - | 2.8 | - | - | - | extracted core | met |"
    assert "The drawn cells (driver) are simulated from their extracted layout" in text
    assert "stretch, missed at ss_hot" in row_of(text, "bw_stretch")
    # stage 1 is the second figure: tt 0.25, ss_hot 1.25, ff_cold 2.25, ss_cold 3.25, ss_hot_bcs 4.25
    assert "| stage 1 | 0.25 | 1.25 | 2.25 | 3.25 | 4.25 |" in text


def test_corners_come_from_the_limits(tmp_path):
    order = ["ss_hot_bcs", "tt", "ss_hot", "ff_cold", "ss_cold"]
    limits = LIMITS.replace(CORNER_TABLE, "".join(f'[[corner]]\nname = "{name}"\n\n' for name in order))
    project = make_project(tmp_path, limits=limits)
    both(project)
    text = (project / "corners.md").read_text()
    assert "| Row | Limit | ss_hot_bcs | tt | ss_hot | ff_cold | ss_cold | Netlist | Status |" in text
    assert row_of(text, "zt").startswith("| zt | >= 60 dBohm | 59.88 | 63 | 59.5 | 62 | 65 |")
    assert "| stage 1 | 4.25 | 0.25 | 1.25 | 2.25 | 3.25 |" in text


def test_limits_without_corners_fail(tmp_path):
    project = make_project(tmp_path, limits=LIMITS.replace(CORNER_TABLE, ""))
    assert both(project)[0] == 1
    assert not (project / "corners.md").exists()


def write_figure(project, bench, corner, name, value):
    log = project / "sim" / "spec" / bench / corner / "run.log"
    text, count = re.subn(rf"^{name} = .*$", f"{name} = {value}", log.read_text(), flags=re.M)
    assert count == 1
    log.write_text(text)


def test_peaking_gates_and_sink_share(tmp_path):
    project = make_project(tmp_path)
    for corner, value in zip(CORNERS, ("0.13", "1.9", "2.6", "0.8", "5.5152")):
        write_figure(project, "ac", corner, "peaking_db", value)
    for corner, value in zip(CORNERS, ("6.4854", "-0.94884", "2.4184", "19.451", "-48.933")):
        write_figure(project, "ac", corner, "g5_vstar_mv", value)
    for corner, value in zip(CORNERS, ("77.675", "20.548", "130.24", "35.989", "0.51486")):
        write_figure(project, "replica", corner, "sink_share_pct", value)
    both(project)
    text = (project / "corners.md").read_text()
    assert "| peaking_db | 0.13 | 1.90 | 2.60 | 0.80 | 5.52 |" in text
    assert "| g5 against V*_ref (mV) | 6.485 | -0.949 | 2.418 | 19.451 | -48.933 |" in text
    assert "| replica sink against its gain device (%) | 77.675 | 20.548 | 130.240 | 35.989 | 0.515 |" in text
    # g1 is the first of the ac bench's gate figures, after its nine stage figures
    assert "| g1 against V*_ref (mV) | 2.250 | 3.250 | 4.250 | 5.250 | 6.250 |" in text


def test_missing_gate_figure_fails(tmp_path):
    project = make_project(tmp_path)
    log = project / "sim" / "spec" / "ac" / "ss_hot_bcs" / "run.log"
    log.write_text(log.read_text().replace("g3_vstar_mv = ", "g3_vstar = "))
    assert both(project)[0] == 1
    assert not (project / "corners.md").exists()


def test_garbled_sink_share_fails(tmp_path):
    for garbled in ("x", "nan"):
        (tmp_path / garbled).mkdir()
        project = make_project(tmp_path / garbled)
        write_figure(project, "replica", "ss_hot_bcs", "sink_share_pct", garbled)
        assert both(project)[0] == 1
        assert not (project / "corners.md").exists()


def test_worst_supply_point_either_order(tmp_path):
    project = make_project(tmp_path)
    both(project)
    # tt's lower figure comes second, ss_hot's first
    row = row_of((project / "corners.md").read_text(), "startup")
    assert row.startswith("| startup | >= 10 | 20 | 15 | 40 | no figure |")
    assert row.endswith("missed at ss_cold |")


def test_mismatch_worst_sample(tmp_path):
    project = make_project(tmp_path)
    both(project)
    text = (project / "mismatch.md").read_text()
    assert row_of(text, "mc_zt") == "| mc_zt | >= 58 | 59 | 2 | 3 of 3 | met |"
    assert row_of(text, "mc_dc") == "| mc_dc | <= 60 | 25 | 2 | 3 of 3 | met |"
    assert "| testmode (record) | <= 1.5 | 1.2 | 2 | 2 of 3 | missed in 1 samples |" in text
    assert "| | | no figure | 3 | | pass 2 ended with fail high |" in text
    assert "Every cell is simulated from its schematic." in text


def test_mismatch_zt_spread(tmp_path):
    project = make_project(tmp_path)
    both(project)
    # 63, 59 and 61 dBohm: sigma over n - 1 is 2, over n it would be 1.63
    assert "| ac.zt_db | 61.00 | 2.00 | 3 |" in (project / "mismatch.md").read_text()


def test_mismatch_spread_needs_two_samples(tmp_path):
    project = make_project(tmp_path)
    make_mc(project)
    values = project / "mc" / "spec" / "values.csv"
    values.write_text("\n".join(line for line in values.read_text().splitlines()
                                if "mc_zt,ss_cold sample 2" not in line and "mc_zt,ss_cold sample 3" not in line) + "\n")
    assert results_table.main(arguments(project, "mc", "mc", "mismatch.md")) == 1
    assert not (project / "mismatch.md").exists()


def test_readme_block(tmp_path):
    project = make_project(tmp_path)
    assert both(project) == (1, 0)  # the first README update lacks mismatch.md
    text = (project / "README.md").read_text()
    assert text.startswith("intro\n") and text.endswith("tail\n") and "stale" not in text
    assert "| mc_zt |" in text and "| zt |" in text


def test_run_named_by_its_decks(tmp_path):
    project = make_project(tmp_path)
    first = results_table.run_id(project / "sim")
    (project / "sim" / "spec" / "ac" / "tt" / "run.log").write_text("zt_db = 1\n")
    assert results_table.run_id(project / "sim") == first
    (project / "sim" / "spec" / "ac" / "tt" / "run.sp").write_text("* changed\n")
    assert results_table.run_id(project / "sim") != first


def test_reason_of_a_failed_run(tmp_path):
    project = make_project(tmp_path)
    make_mc(project)
    log = project / "mc" / "spec" / "testmode" / "ss_cold_sample_3" / "command.log"
    log.write_text("testmode: operating: ngspice reported 'source stepping failed', see /tmp/x/operating.log\n")
    assert results_table.main(arguments(project, "mc", "mc", "mismatch.md")) == 1  # no corners.md yet
    assert "| 3 | | operating: ngspice reported 'source stepping failed' |" in (project / "mismatch.md").read_text()


def test_garbled_value_fails(tmp_path):
    project = make_project(tmp_path, CORNER_VALUES.replace("63.0", "x"))
    assert both(project)[0] == 1
    assert not (project / "corners.md").exists()


def test_missing_values_fail(tmp_path):
    project = make_project(tmp_path)
    (project / "sim" / "spec" / "values.csv").unlink()
    assert both(project)[0] == 1


def test_missing_stage_figure_fails(tmp_path):
    project = make_project(tmp_path)
    log = project / "sim" / "spec" / "ac" / "tt" / "run.log"
    log.write_text(log.read_text().replace("gain2_db = ", "gain2 = "))
    assert both(project)[0] == 1


def test_missing_testmode_log_fails(tmp_path):
    project = make_project(tmp_path)
    make_mc(project, errors=("0.4", "1.2"))
    assert results_table.main(arguments(project, "mc", "mc", "mismatch.md")) == 1


def test_receiver_load_is_named_with_its_run(tmp_path):
    project = make_project(tmp_path)
    both(project)
    text = (project / "corners.md").read_text()
    assert "draws 13.4 mW more" in text
    assert "eye bench of run " in text


def test_missing_receiver_load_fails(tmp_path):
    project = make_project(tmp_path)
    (project / "sim" / "spec" / "eye" / "tt" / "run.log").write_text("eye_mv = 250\n")
    assert both(project)[0] == 1
    assert not (project / "corners.md").exists()
