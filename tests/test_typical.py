import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import typical  # noqa: E402

AC = """zt_db = 6.355e+01
bw_ghz = 8.36
peaking_db = 0.15
s11_db = -10.7
psr_100mhz_db = -4.75
"""


def run_folder(tmp_path, ac=AC, eye_post="eye_mv = 275.7\nbit_errors = 3\n"):
    spec = tmp_path / "spec"
    for bench, text in (("ac", ac), ("noise", "irn_ua = 3.055\n"), ("eye", "power_mw = 44.8\n")):
        folder = spec / bench / "tt"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
        (folder / "run.sp").write_text(f"{bench} deck\n")
    (spec / "eye" / "tt" / "post.log").write_text(eye_post)
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "first_stage.spice").write_text("")
    (tmp_path / "netlists" / "bias.schematic.spice").write_text("")
    return tmp_path


def test_figures_from_deck_and_post_script(tmp_path):
    text = typical.summary(run_folder(tmp_path), "tt")
    assert "| transimpedance at 100 MHz (ac.zt_db) | 63.55 | dBohm |" in text
    assert "| bit errors at the eye centre (eye.bit_errors) | 3 |  |" in text
    assert "| out over vdd at 100 MHz (ac.psr_100mhz_db) | -4.75 | dB |" in text
    assert "(first_stage)" in text and "run " in text


def test_missing_figure_fails(tmp_path):
    with pytest.raises(typical.ResultsError, match="peaking_db"):
        typical.summary(run_folder(tmp_path, ac=AC.replace("peaking_db = 0.15\n", "")), "tt")


def test_garbled_figure_fails(tmp_path):
    with pytest.raises(typical.ResultsError, match="eye_mv"):
        typical.summary(run_folder(tmp_path, eye_post="eye_mv = open\nbit_errors = 0\n"), "tt")


def test_missing_run_fails(tmp_path):
    assert typical.main(["--sim", str(tmp_path / "nothing")]) == 1
