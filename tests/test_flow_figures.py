import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import figures  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "figures.py"
ROUTE = CASES / "flow_route_clean.log"
STA = CASES / "flow_sta_good.log"


def run(route, sta):
    return subprocess.run([sys.executable, str(SCRIPT), "--route-log", str(route), "--sta-log", str(sta)],
                          capture_output=True, text=True)


def test_clean_run_figures():
    result = run(ROUTE, STA)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["violations = 0", "setup_slack_ns = 4.0967", "hold_slack_ns = 0.0951"]


def test_final_count_wins_and_antennas_add():
    # Earlier iterations of the excerpt left one violation; only the last count is final.
    text = ROUTE.read_text().replace("Number of violations = 0.", "Number of violations = 3.")
    text = text.rsplit("Found 0 net violations.", 1)
    assert figures.route_violations("Found 2 net violations.".join(text)) == 5


def test_negative_slacks_kept_with_sign():
    assert figures.worst_slacks((CASES / "flow_sta_negative.log").read_text()) == (-0.3125, -0.0420)


@pytest.mark.parametrize("change", [
    ("[INFO DRT-0198] Complete detail routing.", ""),
    ("[INFO DRT-0199]", "[INFO DRT-0000]"),
    ("[INFO ANT-0002]", "[INFO ANT-0000]"),
])
def test_incomplete_route_log_fails(tmp_path, change):
    route = tmp_path / "route.log"
    route.write_text(ROUTE.read_text().replace(*change))
    result = run(route, STA)
    assert result.returncode != 0 and result.stdout == ""


@pytest.mark.parametrize("change", [
    ("figure hold fast 0.0951", ""),
    ("figure setup slow 4.0967", "figure setup slow INF"),
    ("figure setup slow 4.0967", "figure setup slow 1e+30"),
    ("figure hold slow 0.2838", "figure hold slow 0.28.38"),
])
def test_garbled_timing_log_fails(tmp_path, change):
    sta = tmp_path / "sta.log"
    sta.write_text(STA.read_text().replace(*change))
    result = run(ROUTE, sta)
    assert result.returncode != 0 and result.stdout == ""


def test_missing_reports_fail(tmp_path):
    assert run(tmp_path / "absent.log", STA).returncode != 0
    assert run(ROUTE, tmp_path / "absent.log").returncode != 0
