import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import noise_contributions as noise  # noqa: E402

CASE = ROOT / "tests" / "cases" / "noise_small.txt"


def test_known_contributions_in_ua():
    vectors = noise.read_raw(CASE)
    ranked = dict(noise.contributions(vectors, vectors["zt_ref"]))
    # 3 mV of output noise over 1 kohm is 3 uA at the input
    assert ranked["xchain_x1_xm1"] == pytest.approx(3.0)
    assert ranked["xchain_xterm_xrmt"] == pytest.approx(1.5)
    assert ranked["xchain_xlm_r1"] == pytest.approx(0.5)
    assert ranked["xservo_xmp"] == pytest.approx(2.0)
    # partial sources are not counted again
    assert len(ranked) == 5


def test_largest_first_in_either_order():
    forward = {"v(onoise_total_n.xfe.a.nr1)": 1.0, "v(onoise_total_n.xfe.b.nr1)": 2.0}
    backward = dict(reversed(list(forward.items())))
    for vectors in (forward, backward):
        ranked = noise.contributions(vectors, 1e6)
        assert [label for label, _ in ranked] == ["b", "a"]


def test_command_prints_top(capsys):
    assert noise.main([str(CASE), "--top", "2"]) == 0
    lines = capsys.readouterr().out.split("\n")
    assert lines[0] == "noise_xchain_x1_xm1_ua = 3.000"
    assert lines[1] == "noise_xservo_xmp_ua = 2.000"


def test_missing_file_fails(tmp_path):
    assert noise.main([str(tmp_path / "noise.raw")]) == 1


def test_garbled_file_fails(tmp_path):
    text = CASE.read_text().replace("1.5e-03", "1.5e-0x")
    garbled = tmp_path / "noise.raw"
    garbled.write_text(text)
    assert noise.main([str(garbled)]) == 1


def test_cut_file_fails(tmp_path):
    cut = tmp_path / "noise.raw"
    cut.write_text("\n".join(CASE.read_text().splitlines()[:-2]) + "\n")
    assert noise.main([str(cut)]) == 1


def test_no_transimpedance_fails(tmp_path):
    text = CASE.read_text().replace("zt_ref", "zt_other")
    path = tmp_path / "noise.raw"
    path.write_text(text)
    assert noise.main([str(path)]) == 1
    with pytest.raises(noise.NoiseError):
        noise.contributions({"v(onoise_total_n.xfe.a.nr1)": 1.0}, 0.0)
