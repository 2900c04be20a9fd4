import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import results_table  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transimpedance | at least 60 | 61.5 | dBohm | ff_cold | 61.5 | 64.5 | met on the schematic |
"""


def make_build(tmp_path, corners=results_table.CORNERS):
    build = tmp_path / "build"
    (build / "spec").mkdir(parents=True)
    (build / "report.json").write_text(json.dumps({"verdict": "OPEN", "inputs": {"a.sp": "01", "b.sp": "02"}}))
    (build / "spec" / "table.md").write_text(TABLE)
    for bench, rows in (("ac", results_table.STAGES), ("replica", results_table.BIAS)):
        for number, corner in enumerate(corners):
            folder = build / "spec" / bench / corner
            folder.mkdir(parents=True)
            lines = [f"{name} = {number + 0.25 * index:e}" for index, (name, _) in enumerate(rows)]
            folder.joinpath("run.log").write_text("\n".join(lines) + "\n")
    return build


def make_readme(tmp_path, text="intro\n<!-- results: begin -->\nstale text\n<!-- results: end -->\ntail\n"):
    readme = tmp_path / "README.md"
    readme.write_text(text)
    return readme


def test_block_replaced(tmp_path):
    build, readme = make_build(tmp_path), make_readme(tmp_path)
    assert results_table.main(["--build", str(build), "--readme", str(readme)]) == 0
    text = readme.read_text()
    assert text.startswith("intro\n") and text.endswith("tail\n")
    assert "stale text" not in text
    assert "| transimpedance | at least 60 | 61.5 |" in text
    # stage 1 is the second figure: tt 0.25, ss_hot 1.25, ff_cold 2.25, ss_cold 3.25
    assert "| stage 1 | 0.25 | 1.25 | 2.25 | 3.25 |" in text
    assert "| J (uA/um) | 0.250 | 1.250 | 2.250 | 3.250 |" in text
    assert "verdict OPEN" in text


def test_run_named_by_its_inputs(tmp_path):
    first = results_table.run_id({"inputs": {"a.sp": "01", "b.sp": "02"}})
    reordered = results_table.run_id({"inputs": {"b.sp": "02", "a.sp": "01"}})
    changed = results_table.run_id({"inputs": {"a.sp": "01", "b.sp": "03"}})
    assert first == reordered and first != changed


def test_missing_corner_fails(tmp_path):
    build, readme = make_build(tmp_path, corners=["tt", "ss_hot", "ff_cold"]), make_readme(tmp_path)
    assert results_table.main(["--build", str(build), "--readme", str(readme)]) == 1
    assert "stale text" in readme.read_text()


def test_missing_report_fails(tmp_path):
    build, readme = make_build(tmp_path), make_readme(tmp_path)
    (build / "report.json").unlink()
    assert results_table.main(["--build", str(build), "--readme", str(readme)]) == 1


def test_garbled_figure_fails(tmp_path):
    build, readme = make_build(tmp_path), make_readme(tmp_path)
    log = build / "spec" / "ac" / "tt" / "run.log"
    log.write_text(log.read_text().replace("gain2_db = ", "gain2_db = x"))
    assert results_table.main(["--build", str(build), "--readme", str(readme)]) == 1


def test_readme_without_block_fails(tmp_path):
    build, readme = make_build(tmp_path), make_readme(tmp_path, "no block here\n")
    assert results_table.main(["--build", str(build), "--readme", str(readme)]) == 1
