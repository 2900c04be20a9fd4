import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import testmode  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "testmode.py"


def passes(zt1=1500, zt2=1600, zt_ac=1600, **changes):
    """A good pair of passes, the second one's dv_mv following from the first estimate."""
    values = {"out0_v": 0.65, "zt_ac_ohm": zt_ac,
              "dv1_mv": testmode.FIRST_DV_MV, "zt1_ohm": zt1, "done1": 1, "fail1": 0,
              "dv2_mv": testmode.second_dv_mv(zt1), "zt2_ohm": zt2, "done2": 1, "fail2": 0}
    values.update(changes)
    return values


def text(values):
    return "".join(f"{name} = {value}\n" for name, value in values.items())


def run(tmp_path, content):
    path = tmp_path / "testmode.txt"
    path.write_text(content)
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def figure(output, name):
    lines = [line for line in output.splitlines() if line.startswith(f"{name} = ")]
    assert len(lines) == 1, output
    return float(lines[0].split("=")[1])


# known answers

def test_equal_estimate_gives_zero():
    assert testmode.error_db(1600, 1600) == 0


def test_known_ratio():
    assert testmode.error_db(1000, 1500) == pytest.approx(3.5218, abs=1e-4)


def test_factor_of_two_is_six_db():
    assert testmode.error_db(3200, 1600) == pytest.approx(6.0206, abs=1e-4)


def test_low_estimate_is_a_positive_magnitude():
    assert testmode.error_db(1000, 1500) == pytest.approx(testmode.error_db(1500, 1000))
    assert testmode.error_db(1000, 1500) > 1.5


def test_second_pass_dv():
    # 1200 ohm is 10 codes of the first pass, so the window is 11 codes at 200 / 11 mV a code
    assert testmode.second_dv_mv(1200) == 200
    assert testmode.second_dv_mv(2500) == 367
    assert testmode.code_difference(230, 1200) == pytest.approx(11.979, abs=1e-3)


def test_thresholds_straddle_out():
    vth_a, vth_b = testmode.thresholds(0.65, 150, 1)
    assert vth_a == pytest.approx(0.72)
    assert vth_b == pytest.approx(0.57)


def test_second_pass_sits_lower():
    vth_a, vth_b = testmode.thresholds(0.65, 250, 2)
    assert vth_a == pytest.approx(0.75)
    assert vth_b == pytest.approx(0.50)


def test_no_third_pass():
    with pytest.raises(KeyError):
        testmode.thresholds(0.65, 150, 3)


# whole measurement on a results file

def test_good_passes(tmp_path):
    done = run(tmp_path, text(passes(zt2=1550, zt_ac=1600)))
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "error_db") == pytest.approx(20 * math.log10(1600 / 1550), abs=1e-4)


def test_swapped_ratio_gives_the_same_magnitude(tmp_path):
    high = run(tmp_path, text(passes(zt2=1900, zt_ac=1600)))
    low = run(tmp_path, text(passes(zt2=1600, zt_ac=1900)))
    assert figure(high.stdout, "error_db") == pytest.approx(figure(low.stdout, "error_db"), abs=1e-4)


def test_low_estimate_beyond_limit_prints_positive(tmp_path):
    done = run(tmp_path, text(passes(zt1=1000, zt2=1000, zt_ac=1500)))
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "error_db") == pytest.approx(3.5218, abs=1e-4)


def test_case_file(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "testmode_good.txt")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "error_db") == pytest.approx(20 * math.log10(1375 / 1300), abs=1e-4)
    assert figure(done.stdout, "code_a2") == 12


# rejected passes

@pytest.mark.parametrize("changes", [
    {"fail1": 1}, {"fail2": 1}, {"done1": 0}, {"done2": 0},
    {"fail2": 1, "zt2_ohm": 4095, "zt_ac_ohm": 4000},
])
def test_fail_or_done_low_gives_no_figure(tmp_path, changes):
    done = run(tmp_path, text(passes(**changes)))
    assert done.returncode != 0
    assert "error_db" not in done.stdout


def test_code_difference_under_eight_fails(tmp_path):
    # zt1 2500 ohm (5 codes) sets dv2 = 367 mV, which spans 7.6 codes at 3000 ohm
    done = run(tmp_path, text(passes(zt1=2500, zt2=3000, zt_ac=3000)))
    assert done.returncode != 0
    assert "under 8" in done.stderr


def test_code_difference_of_exactly_eight_passes():
    # zt1 568 ohm (22 codes) sets dv2 = 96 mV, exactly 8 codes at 750 ohm
    values = passes(zt1=568, zt2=750, zt_ac=750)
    assert values["dv2_mv"] == 96
    codes, error = testmode.judge(values)
    assert codes == pytest.approx(8.0)
    assert error == 0


def test_second_dv_that_does_not_follow_fails():
    with pytest.raises(testmode.Invalid):
        testmode.judge(passes(dv2_mv=300))


# missing or garbled input

@pytest.mark.parametrize("name", testmode.REQUIRED)
def test_each_missing_input_fails(tmp_path, name):
    values = passes()
    del values[name]
    done = run(tmp_path, text(values))
    assert done.returncode != 0
    assert "error_db" not in done.stdout


@pytest.mark.parametrize("content", [
    "zt_ac_ohm = 1600\nzt2_ohm = 16OO\n",
    "zt_ac_ohm 1600\n",
    "zt_ac_ohm = nan\n",
    "zt_ac_ohm = 1600\nzt_ac_ohm = 1500\n",
    "",
])
def test_garbled_file_fails(tmp_path, content):
    done = run(tmp_path, content)
    assert done.returncode != 0
    assert "error_db" not in done.stdout


@pytest.mark.parametrize("changes", [
    {"zt2_ohm": 1600.5}, {"zt2_ohm": 5000}, {"zt2_ohm": -3}, {"done2": 0.5},
    {"zt_ac_ohm": 0}, {"zt_ac_ohm": -1600}, {"out0_v": 0}, {"zt2_ohm": 0},
])
def test_out_of_range_values_fail(changes):
    with pytest.raises(testmode.Invalid):
        testmode.judge(passes(**changes))


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.txt")],
                          capture_output=True, text=True)
    assert done.returncode != 0


def test_failed_first_pass_is_named_when_the_second_never_ran(tmp_path):
    values = passes(fail1=1, zt1_ohm=4095)
    for name in ("dv2_mv", "zt2_ohm", "done2", "fail2"):
        del values[name]
    done = run(tmp_path, text(values))
    assert done.returncode != 0
    assert "pass 1 ended with fail high" in done.stderr


# the bench's decks

def test_every_deck_starts_from_the_ac_benchs_guesses():
    spec = importlib.util.spec_from_file_location("testmode_bench", ROOT / "benches" / "testmode.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    guesses = [line for line in (ROOT / "benches" / "ac.sp").read_text().splitlines()
               if line.startswith(".nodeset")]
    assert len(guesses) == 1
    settings = {"vdd": 1.08, "header": Path("header.spice"), "netlist": Path("cells.spice")}
    decks = [bench.deck(settings, "operating point and AC", 0.0, 0.0, bench.reset_state(), bench.OPERATING),
             bench.deck(settings, "pass 1", 0.7, 0.6, bench.logic(1.08, "sequencer.vvp", 100), bench.PASS)]
    for text in decks:
        assert text.splitlines().count(guesses[0]) == 1


def bench_module():
    spec = importlib.util.spec_from_file_location("testmode_bench", ROOT / "benches" / "testmode.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def start_table(bench, code):
    names = ["time"] + [f"v({name}_drive)" for name in bench.DRIVEN]
    levels = {f"code{bit}": code >> bit & 1 for bit in range(4)}
    row = [0.0] + [1.08 * levels.get(name, 0) for name in bench.DRIVEN]
    return names, [row]


def test_pass_deck_holds_the_reset_code_at_its_operating_point():
    bench = bench_module()
    text = bench.logic(1.08, "sequencer.vvp", 100)
    drives = [line for line in text.splitlines() if line.startswith("adrives ")]
    assert len(drives) == 1 and "code3_held" in drives[0] and "code3_d " not in drives[0]
    assert "apreset_code3 [code3_d preset_d] code3_held preset_or" in text
    assert "d_dff(ic=1" in text


def test_reset_code_at_the_start_passes():
    bench = bench_module()
    bench.check_reset_start(*start_table(bench, 8), 1.08)


@pytest.mark.parametrize("code", [0, 9, 12])
def test_other_code_at_the_start_fails(code):
    bench = bench_module()
    with pytest.raises(bench.BenchError, match="reset code"):
        bench.check_reset_start(*start_table(bench, code), 1.08)


def test_start_without_a_drive_column_fails():
    bench = bench_module()
    names, rows = start_table(bench, 8)
    with pytest.raises(bench.BenchError):
        bench.check_reset_start(names[:-1], [rows[0][:-1]], 1.08)


def load_bench():
    spec = importlib.util.spec_from_file_location("testmode_bench", ROOT / "benches" / "testmode.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def fake_bench(tmp_path, failing):
    """The bench with ngspice replaced: operating decks whose start is in failing find no
    operating point, and each pass records the start it was given."""
    bench = load_bench()
    used = []
    settings = {"vdd": 1.08, "folder": tmp_path, "header": Path("h"), "netlist": Path("n"), "corner": "ss_cold"}
    bench.environment = lambda: settings
    bench.compile_sequencer = lambda folder: "sequencer.vvp"

    def run(settings, name, text):
        if any(line in text for line in failing):
            raise bench.BenchError(f"{name}: ngspice reported 'source stepping failed'")
        return {"out0_v": 0.6, "zt_ac_ohm": 1500.0}

    def one_pass(settings, image, number, out0, dv_mv, start):
        used.append(start)
        raise bench.BenchError("stop after the first pass")

    bench.run = run
    bench.one_pass = one_pass
    return bench, used


def test_passes_keep_the_start_that_converged(tmp_path):
    bench, used = fake_bench(tmp_path, failing=[bench_guesses()])
    assert bench.main() == 1
    assert used == ["* no starting guesses"]


def test_guessed_start_is_tried_first(tmp_path):
    bench, used = fake_bench(tmp_path, failing=[])
    assert bench.main() == 1
    assert used == [bench_guesses()]


def test_no_start_converging_fails(tmp_path, capsys):
    bench, used = fake_bench(tmp_path, failing=[bench_guesses(), "* no starting guesses"])
    assert bench.main() == 1
    assert used == []
    assert "no operating point from any start" in capsys.readouterr().err


def bench_guesses():
    return load_bench().NODESET
