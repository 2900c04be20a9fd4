import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402
import results_table  # noqa: E402

CORNERS = ["tt", "ss_hot", "ff_cold", "ss_cold", "ss_hot_bcs"]

LIMITS = "".join(f'[[corner]]\nname = "{name}"\n\n' for name in CORNERS) + """
[[spec]]
name = "zt"
figure = "ac.zt_db"
min = 60
unit = "dBohm"

[[spec]]
name = "mc_zt"
figure = "ac.zt_db"
min = 58
samples = 2
corners = ["ss_cold"]

[[spec]]
name = "mc_dc"
figure = "ac.dc_error_mv"
max = 60
samples = 2
corners = ["ss_cold"]

[[spec]]
name = "testmode"
figure = "testmode.error_db"
max = 1.5

[[spec]]
name = "model_bw"
figure = "model.bw_error_pct"
max = 10

[[spec]]
name = "flow_setup"
figure = "flow.setup_slack_ns"
min = 0
corners = ["tt"]
"""

STAGE_LOG = "".join(f"{name} = {value}\n" for name, value in (
    ("gain_in_db", 33.8), ("gain1_db", 6.7), ("gain2_db", 5.5), ("gain3_db", 6.2), ("gain4_db", 5.6),
    ("gain_drv_db", 5.7), ("psr_100mhz_db", -4.75), ("psr_1ghz_db", -1.32)))

MODEL_LOG = "".join(f"{name} = {value}\n" for name, value in (
    ("zt_db", 63.5), ("transistor_zt_db", 63.6), ("bw_ghz", 8.3), ("transistor_bw_ghz", 8.4),
    ("peaking_db", 0.4), ("transistor_peaking_db", 0.1), ("bw_nocoil_ghz", 1.49),
    ("transistor_bw_nocoil_ghz", 1.48), ("bwer", 5.57), ("transistor_bwer", 5.66), ("irn_ua", 3.1),
    ("transistor_irn_ua", 3.0), ("testmode_error_db", 0.8)))


def values_csv(rows):
    return "row,where,value,unit,netlist\n" + "".join(f"{r},{w},{v},,schematic\n" for r, w, v in rows)


def write_run(folder, benches, rows, log_name="run.log"):
    spec = folder / "spec"
    for bench, text in benches.items():
        for corner in CORNERS:
            place = spec / bench / corner
            place.mkdir(parents=True, exist_ok=True)
            (place / log_name).write_text(text)
            (place / "run.sp").write_text(f"{bench} {corner}\n")
    (spec / "values.csv").write_text(values_csv(rows))
    (folder / "netlists").mkdir(parents=True, exist_ok=True)
    (folder / "netlists" / "driver.spice").write_text("")
    (folder / "netlists" / "bias.schematic.spice").write_text("")
    return folder


def project(tmp_path, zt_ss_hot=62.8, model_log=MODEL_LOG):
    build = tmp_path / "build"
    corners = write_run(build / "corners", {"ac": STAGE_LOG},
                        [("zt", c, zt_ss_hot if c == "ss_hot" else 63.5) for c in CORNERS]
                        + [("testmode", c, 0.5) for c in CORNERS])
    mc = write_run(build / "mc", {"ac": "zt_db = 62\n"},
                   [("mc_zt", "ss_cold sample 1", 62.5), ("mc_zt", "ss_cold sample 2", 61.0),
                    ("mc_dc", "ss_cold sample 1", 20.0), ("mc_dc", "ss_cold sample 2", 25.0)])
    for number in (1, 2):
        folder = mc / "spec" / "testmode" / f"ss_cold_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"error_db = {0.3 * number}\n")
    model = write_run(build / "model", {"model": model_log},
                      [("model_bw", c, 1.0) for c in CORNERS], log_name="command.log")
    eye10g = write_run(build / "eye10g", {"eye10g": "bit_errors = 0\n"}, [])
    for corner in CORNERS:
        (eye10g / "spec" / "eye10g" / corner / "post.log").write_text("eye_mv = 238.6\nbit_errors = 0\n")
    logic = build / "logic_flow" / "spec"
    logic.mkdir(parents=True)
    (logic / "values.csv").write_text(values_csv([("flow_setup", "tt", 4.1)]))

    doc = tmp_path / "doc"
    doc.mkdir()
    (doc / "corners.md").write_text(f"# Figures\n\nrun {results_table.run_id(corners)}\n")
    (doc / "mismatch.md").write_text(f"# Mismatch\n\nrun {results_table.run_id(mc)}\n")
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "pending").write_text("crossings  unmet at ss_hot_bcs, zt 59.9 dBohm\n")
    return tmp_path


def arguments(root, **changes):
    names = {
        "--template": ROOT / "doc" / "datasheet.in.md", "--output": root / "doc" / "datasheet.md",
        "--limits": root / "limits.toml", "--pending": root / "pending",
        "--corners": root / "build" / "corners", "--mc": root / "build" / "mc",
        "--model": root / "build" / "model", "--eye10g": root / "build" / "eye10g",
        "--logic": root / "build" / "logic_flow", "--corners-doc": root / "doc" / "corners.md",
        "--mismatch-doc": root / "doc" / "mismatch.md", "--samples": 2,
    }
    names.update(changes)
    return [str(item) for pair in names.items() for item in pair]


def test_datasheet_from_the_runs(tmp_path):
    root = project(tmp_path)
    assert datasheet.main(arguments(root)) == 0
    text = (root / "doc" / "datasheet.md").read_text()
    assert "{{" not in text
    assert "| Row | Limit | tt | ss_hot | ff_cold | ss_cold | ss_hot_bcs | From | Status |" in text
    assert "| zt | >= 60 dBohm | 63.5 | 62.8 | 63.5 | 63.5 | 63.5 | extracted core | met |" in text
    assert "| mc_zt | >= 58 | - | - | - | 61 | - | extracted core, 2 samples | met |" in text
    assert "| flow_setup | >= 0 | 4.1 | - | - | - | - | routed sequencer | met |" in text
    assert "| -3 dB bandwidth (GHz) | model | 8.30 | 8.30 | 8.30 | 8.30 | 8.30 |" in text
    assert "| test-mode error (dB) | extracted core and RTL | 0.50 | 0.50 | 0.50 | 0.50 | 0.50 |" in text
    assert "| eye opening (mV) | 238.6 | 238.6 | 238.6 | 238.6 | 238.6 |" in text
    assert "| bit errors at the eye centre | 0 | 0 | 0 | 0 | 0 |" in text
    assert "| stage 1 | 6.70 | 6.70 | 6.70 | 6.70 | 6.70 |" in text
    assert "at the corners (tt, ss_hot, ff_cold, ss_cold, ss_hot_bcs)" in text
    assert "| crossings | unmet at ss_hot_bcs, zt 59.9 dBohm |" in text
    assert results_table.run_id(root / "build" / "corners") in text


def test_missed_row_is_shown_as_missed(tmp_path):
    root = project(tmp_path, zt_ss_hot=59.5)
    assert datasheet.main(arguments(root)) == 0
    assert "| zt | >= 60 dBohm | 63.5 | 59.5 | 63.5 | 63.5 | 63.5 | extracted core | missed at ss_hot |" in (
        root / "doc" / "datasheet.md").read_text()


def test_readme_table_of_another_run_fails(tmp_path):
    root = project(tmp_path)
    (root / "doc" / "corners.md").write_text("# Figures\n\nrun 000000000000\n")
    assert datasheet.main(arguments(root)) == 1
    assert not (root / "doc" / "datasheet.md").exists()


def test_missing_model_figure_fails(tmp_path, capsys):
    root = project(tmp_path, model_log=MODEL_LOG.replace("bwer = 5.57\n", ""))
    assert datasheet.main(arguments(root)) == 1
    assert "no bwer" in capsys.readouterr().err


def test_garbled_pending_row_fails(tmp_path):
    root = project(tmp_path)
    (root / "pending").write_text("crossings\n")
    assert datasheet.main(arguments(root)) == 1


def test_template_field_the_generator_lacks_fails(tmp_path):
    root = project(tmp_path)
    template = tmp_path / "template.md"
    template.write_text((ROOT / "doc" / "datasheet.in.md").read_text() + "\n{{unknown}}\n")
    assert datasheet.main(arguments(root, **{"--template": template})) == 1


def test_fifth_corner_missing_from_a_run_fails(tmp_path, capsys):
    root = project(tmp_path)
    (root / "build" / "eye10g" / "spec" / "eye10g" / "ss_hot_bcs" / "post.log").unlink()
    assert datasheet.main(arguments(root)) == 1
    assert "ss_hot_bcs" in capsys.readouterr().err
