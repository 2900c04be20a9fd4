import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import eye  # noqa: E402
from prbs import prbs7, pwl_points  # noqa: E402

BIT = 125e-12
START = 200e-12
BITS = prbs7(381)


def nrz(bits, low, high, delay, edge=25e-12, step=5e-12, disturb=None):
    """Ideal NRZ with linear edges, delayed; disturb maps a bit index to a level offset."""
    points = pwl_points(bits, BIT, edge, START, low, high)
    disturb = disturb or {}
    times, values = [], []
    end = START + len(bits) * BIT + 4 * BIT
    time = 0.0
    while time <= end:
        source = time - delay
        level = eye.sample([p[0] for p in points] + [end], [p[1] for p in points] + [points[-1][1]],
                           min(max(source, 0.0), end))
        index = int((source - START) // BIT)
        if 0 <= index < len(bits):
            level += disturb.get(index, 0.0)
        times.append(time)
        values.append(level)
        time += step
    return times, values


def write(tmp_path, times, values):
    path = tmp_path / "eye.txt"
    lines = ["time v(out)"] + [f"{t:.6e} {v:.6e}" for t, v in zip(times, values)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_opening():
    times, values = nrz(BITS, 0.5, 0.7, delay=60e-12)
    opening, errors, delay = eye.measure(times, values, BITS, BIT, START, 127, inverting=False)
    assert opening == pytest.approx(0.200, abs=0.005)
    assert errors == 0
    assert 50e-12 < delay < 140e-12


def test_inverted_output_needs_inverting():
    times, values = nrz(BITS, 0.7, 0.5, delay=60e-12)
    opening, errors, _ = eye.measure(times, values, BITS, BIT, START, 127, inverting=True)
    assert opening == pytest.approx(0.200, abs=0.005)
    assert errors == 0
    wrong, wrong_errors, _ = eye.measure(times, values, BITS, BIT, START, 127, inverting=False)
    assert wrong < 0
    assert wrong_errors > 100


def test_worst_level_in_either_order():
    ones = [index for index in range(127, 381) if BITS[index]]
    zeros = [index for index in range(127, 381) if not BITS[index]]
    early_one, late_zero = ones[0], zeros[-1]
    early_zero, late_one = zeros[0], ones[-1]
    first = nrz(BITS, 0.5, 0.7, 60e-12, disturb={early_one: -0.05, late_zero: 0.02})
    second = nrz(BITS, 0.5, 0.7, 60e-12, disturb={early_zero: 0.02, late_one: -0.05})
    for times, values in (first, second):
        opening, _, _ = eye.measure(times, values, BITS, BIT, START, 127, inverting=False)
        assert opening == pytest.approx(0.130, abs=0.006)


def test_closed_eye_counts_errors():
    flipped = {index: (-0.3 if BITS[index] else 0.3) for index in (150, 200, 250)}
    times, values = nrz(BITS, 0.5, 0.7, 60e-12, disturb=flipped)
    opening, errors, _ = eye.measure(times, values, BITS, BIT, START, 127, inverting=False)
    assert opening < 0
    assert errors == 3


def run_cli(path):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "eye.py"), str(path)],
                          capture_output=True, text=True)


def test_cli_prints_figures(tmp_path):
    path = write(tmp_path, *nrz(BITS, 0.5, 0.7, 60e-12))
    result = run_cli(path)
    assert result.returncode == 0
    assert "bit_errors = 0" in result.stdout
    figure = float(result.stdout.split("eye_mv = ")[1].split()[0])
    assert figure == pytest.approx(200, abs=5)


def test_missing_file_fails(tmp_path):
    result = run_cli(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "eye_mv" not in result.stdout


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path, *nrz(BITS, 0.5, 0.7, 60e-12))
    text = path.read_text().split("\n")
    text[500] = "1.0e-10 garbage"
    path.write_text("\n".join(text))
    result = run_cli(path)
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_short_waveform_fails(tmp_path):
    times, values = nrz(BITS, 0.5, 0.7, 60e-12)
    path = write(tmp_path, times[: len(times) // 2], values[: len(values) // 2])
    result = run_cli(path)
    assert result.returncode != 0


def test_prbs7_period():
    bits = prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
