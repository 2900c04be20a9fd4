import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import crossings  # noqa: E402

CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "coqpip.limits.toml"


def make_runs(tmp_path, edit=None):
    """Lay out the hand-written case as signoff sim leaves it; edit(bench, folder, text) may change a log."""
    out = tmp_path / "out"
    bench = folder = None
    blocks = {}
    for line in (CASES / "crossings_good.txt").read_text().splitlines():
        if line.startswith("== "):
            bench, folder, *log = line[3:].split()
            log = log[0] if log else "run.log"
            blocks[(bench, folder, log)] = []
        elif bench:
            blocks[(bench, folder, log)].append(line)
    for (bench, folder, log), lines in blocks.items():
        text = "\n".join(lines) + "\n"
        if edit:
            text = edit(bench, folder, text)
        if text is None:
            continue
        if folder == "transcript":
            path = out / bench / "hot_lv.txt"
        else:
            path = out / bench / "hot_lv" / "spec" / bench / folder / log
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return out


def run(tmp_path, out, config=CASES / "crossings.toml"):
    doc = tmp_path / "crossings.md"
    code = crossings.main(["--no-run", "--config", str(config), "--limits", str(LIMITS), "--out", str(out),
                           "--doc", str(doc), "--run-id", "case"])
    return code, (doc.read_text() if doc.is_file() else "")


def row(doc, label):
    lines = [line for line in doc.splitlines() if f"| {label} |" in line]
    assert lines, f"no row {label}"
    return lines


def test_good_case_met(tmp_path):
    code, doc = run(tmp_path, make_runs(tmp_path))
    assert code == 0
    assert "run case" in doc and "Every figure outside the stretch rows was met." in doc
    assert row(doc, "transimpedance at 100 MHz (dBohm)")[0].endswith("| 60.36 met |")
    # pd against V*_ref is derived: 1000 x (0.61458 - 0.61985)
    assert row(doc, "pd against V*_ref, trimmed (mV)")[0].endswith("| -5.27 |")
    # the measure's abscissa does not hide the figure
    assert row(doc, "input reflection (dB)")[0].endswith("| -11.81 met |")
    assert "138 at 1.32 V met" in row(doc, "bias current after the ramp (uA)")[0]
    # the bandwidth feeds two rows, one of them a stretch row
    bandwidth = row(doc, "bandwidth (GHz)")
    assert "(bw)" in bandwidth[0] and "(bw_stretch, stretch)" in bandwidth[1]


def test_limit_edge(tmp_path):
    def low(bench, folder, text):
        return text.replace("6.0362e+01", "5.9962e+01") if bench == "ac" else text

    code, doc = run(tmp_path, make_runs(tmp_path, low))
    assert code == 1
    assert row(doc, "transimpedance at 100 MHz (dBohm)")[0].endswith("| 59.96 missed |")
    assert "- hot_lv: ac.zt_db" in doc


@pytest.mark.parametrize("first, second", [("9.5", "1.380254e+02"), ("1.380254e+02", "9.5")])
def test_worst_supply_end_in_both_orders(tmp_path, first, second):
    def swap(bench, folder, text):
        if folder == "hot_lv_vdd_1.08":
            return text.replace("1.374691e+02", first)
        if folder == "hot_lv_vdd_1.32":
            return text.replace("1.380254e+02", second)
        return text

    code, doc = run(tmp_path, make_runs(tmp_path, swap))
    assert code == 1
    assert row(doc, "bias current after the ramp (uA)")[0].endswith("missed |")


@pytest.mark.parametrize("values", [[-14.2, 3.5], [3.5, -14.2]])
def test_magnitude_worst(values):
    check = crossings.Check("startup", "ramp_rep_mv", "x", high=10, magnitude=True)
    assert check.worst(values) == -14.2
    assert check.judge(-14.2) is False and check.judge(-9.9) is True and check.judge(9.9) is True


@pytest.mark.parametrize("values", [[55.5, 80.0], [80.0, 55.5]])
def test_minimum_worst(values):
    check = crossings.Check("servo", "pm_deg", "x", low=55)
    assert check.worst(values) == 55.5
    assert check.judge(54.9) is False and check.judge(55.0) is True


def test_missing_figure_fails(tmp_path):
    def drop(bench, folder, text):
        return text.replace("pm_deg = 8.5790e+01\n", "") if bench == "servo" else text

    code, doc = run(tmp_path, make_runs(tmp_path, drop))
    assert code == 1
    assert "missed, not printed" in row(doc, "servo loop phase margin (deg)")[0]


def test_missing_run_fails(tmp_path):
    code, doc = run(tmp_path, make_runs(tmp_path, lambda bench, folder, text: None if bench == "dac" else text))
    assert code == 1
    assert "missed, no run" in row(doc, "LSB (uA)")[0]
    assert "dac.lsb_ua" in doc.split("Missed outside")[1]


def test_garbled_figure_fails(tmp_path):
    def garble(bench, folder, text):
        return text.replace("lsb_ua = 16.09", "lsb_ua = 16.0x9") if bench == "dac" else text

    code, doc = run(tmp_path, make_runs(tmp_path, garble))
    assert code == 1
    assert "missed, unreadable" in row(doc, "LSB (uA)")[0]
    assert "not a number: 16.0x9" in doc


def test_void_run_fails(tmp_path):
    def void(bench, folder, text):
        if bench == "servo" and folder == "transcript":
            return "servo hot_lv: ngspice: Error: servo loop gain has no unity crossing\n"
        return text

    code, doc = run(tmp_path, make_runs(tmp_path, void))
    assert code == 1
    assert "run void" in row(doc, "servo loop phase margin (deg)")[0]
    assert "no unity crossing" in doc


def test_config_without_corners_fails(tmp_path):
    config = tmp_path / "empty.toml"
    config.write_text('include = "signoff/coqpip.toml"\n')
    code, doc = run(tmp_path, make_runs(tmp_path), config)
    assert code == 1 and doc == ""


def test_row_with_other_figure_fails():
    limits = {"spec": [{"name": "zt", "figure": "ac.bw_ghz", "min": 60}]}
    with pytest.raises(crossings.CrossingsError):
        crossings.checks(limits)


def test_garbled_level_fails_the_derived_figure(tmp_path):
    def garble(bench, folder, text):
        return text.replace("vstar_v = 6.1985e-01", "vstar_v = nan") if bench == "ac" else text

    code, doc = run(tmp_path, make_runs(tmp_path, garble))
    assert code == 1
    assert "missed, unreadable" in row(doc, "pd against V*_ref, trimmed (mV)")[0]


def test_garbled_line_of_no_figure_is_ignored(tmp_path):
    def extra(bench, folder, text):
        return text + "note = unrelated\n" if bench == "dac" and folder != "transcript" else text

    code, doc = run(tmp_path, make_runs(tmp_path, extra))
    assert code == 0


def test_eye_is_held_to_its_row_and_to_the_aim(tmp_path):
    code, doc = run(tmp_path, make_runs(tmp_path))
    eight = row(doc, "eye opening at 8 Gb/s (mV)")
    assert "at least 120 (eye)" in eight[0] and eight[0].endswith("| 160.6 met |")
    assert f"at least {crossings.EYE_AIM_MV} (aim)" in eight[1] and eight[1].endswith("| 160.6 met |")
    ten = row(doc, "eye opening at 10 Gb/s (mV)")
    assert "at least 120 (eye, stated at 8 Gb/s)" in ten[0] and ten[1].endswith("| 152.4 met |")
    assert row(doc, "bit errors at 10 Gb/s")[0].endswith("| 0 met |")
    assert f"Every eye met the {crossings.EYE_AIM_MV} mV aim." in doc


def test_eye_under_the_aim_is_listed_but_fails_nothing(tmp_path):
    def low(bench, folder, text):
        return text.replace("eye_mv = 152.431", "eye_mv = 131.2") if bench == "eye10g" else text

    code, doc = run(tmp_path, make_runs(tmp_path, low))
    assert code == 0
    ten = row(doc, "eye opening at 10 Gb/s (mV)")
    assert ten[0].endswith("| 131.2 met |") and ten[1].endswith("| 131.2 missed |")
    assert "- hot_lv: eye10g.eye_mv" in doc.split("Short of the")[1]
    assert "Every figure outside the stretch rows was met." in doc


def test_eye_under_the_row_fails(tmp_path):
    def low(bench, folder, text):
        return text.replace("eye_mv = 160.557", "eye_mv = 119.5") if bench == "eye" else text

    code, doc = run(tmp_path, make_runs(tmp_path, low))
    assert code == 1
    assert "- hot_lv: eye.eye_mv" in doc.split("Missed outside")[1].split("Short of")[0]


def test_figures_of_the_post_script_and_the_command_are_read(tmp_path):
    code, doc = run(tmp_path, make_runs(tmp_path))
    assert row(doc, "input noise to 7.5 GHz (uA)")[0].endswith("| 4.406 met |")
    assert row(doc, "bandwidth of the lumped network (GHz)")[0].endswith("| 8.994 |")
    assert row(doc, "model's bandwidth against the transistors (%)")[0].endswith("| 0.08584 met |")


def test_missing_post_log_fails(tmp_path):
    def drop(bench, folder, text):
        return None if bench == "eye10g" and "eye_mv" in text else text

    code, doc = run(tmp_path, make_runs(tmp_path, drop))
    assert code == 1
    assert "missed, not printed" in row(doc, "eye opening at 10 Gb/s (mV)")[0]


def test_model_error_over_its_row_fails(tmp_path):
    def high(bench, folder, text):
        return text.replace("bw_error_pct = 0.085838", "bw_error_pct = 10.5") if bench == "model" else text

    code, doc = run(tmp_path, make_runs(tmp_path, high))
    assert code == 1
    assert "- hot_lv: model.bw_error_pct" in doc
