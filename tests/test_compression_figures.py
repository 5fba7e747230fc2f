import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import compression_figures as figures  # noqa: E402

CASES = ROOT / "tests" / "cases" / "compression"
WINDOW = 48 / 60e9


def emf(dbm):
    return math.sqrt(8 * 50 * 10 ** ((dbm - 30) / 10))


def write_run(folder, levels, transfer, phase=0.0):
    """A stepped tone through a memoryless transfer, sampled as the deck writes it."""
    time = np.arange(0, (len(levels) + 1) * WINDOW, 0.5e-12)
    drive = np.zeros_like(time)
    for index, level in enumerate(levels, 1):
        inside = (time >= index * WINDOW) & (time < (index + 1) * WINDOW)
        drive[inside] = emf(level) / 2
    tone = drive * np.sin(2 * math.pi * 60e9 * time + phase)
    np.savetxt(folder / "compression_wave.txt", np.column_stack([time, transfer(tone)]))
    (folder / "compression_levels.txt").write_text("\n".join(str(v) for v in [WINDOW, *levels]) + "\n")


def run_script(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "compression_figures.py"), str(folder)],
                          capture_output=True, text=True)


def test_linear_gain_is_read_exactly(tmp_path):
    levels = [-40, -30, -20]
    write_run(tmp_path, levels, lambda x: 3.0 * x)
    time, voltage = figures.read_wave(tmp_path / "compression_wave.txt")
    gains = figures.gains_db(time, voltage, WINDOW, levels)
    # 50 ohm source into a matched 50 ohm load: available power gain of a 3x voltage gain is 20log10(3)
    assert gains == pytest.approx([20 * math.log10(3)] * 3, abs=0.01)


def test_cubic_compression_point(tmp_path):
    # y = a x - b x^3: fundamental a A - 0.75 b A^3, 1 dB down where 0.75 (b/a) A^2 = 1 - 10^(-1/20)
    a, b = 4.0, 40.0
    amplitude = math.sqrt((1 - 10 ** (-1 / 20)) * a / (0.75 * b))
    expected_dbm = 10 * math.log10((2 * amplitude) ** 2 / (8 * 50) / 1e-3)
    levels = list(np.arange(-40.0, -5.0, 0.5))
    write_run(tmp_path, levels, lambda x: a * x - b * x ** 3)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(values["p1db_in_dbm"]) == pytest.approx(expected_dbm, abs=0.15)
    assert float(values["compression_gain_db"]) == pytest.approx(20 * math.log10(a), abs=0.05)


def test_phase_of_the_tone_does_not_matter(tmp_path):
    levels = [-40, -30]
    write_run(tmp_path, levels, lambda x: -2.0 * x, phase=1.0)
    time, voltage = figures.read_wave(tmp_path / "compression_wave.txt")
    assert figures.gains_db(time, voltage, WINDOW, levels)[1] == pytest.approx(20 * math.log10(2), abs=0.01)


def test_first_crossing_is_taken():
    levels = [-30, -20, -10, 0]
    assert figures.input_p1db(levels, [10.0, 9.5, 8.0, 5.0]) == pytest.approx(-20 + 10 * (0.5 / 1.5))
    assert figures.input_p1db(levels, [10.0, 8.0, 9.5, 5.0]) == pytest.approx(-30 + 10 * (1 / 2))


def test_no_compression_in_the_sweep_fails(tmp_path):
    write_run(tmp_path, [-40, -30, -20], lambda x: 2.0 * x)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "never fell" in result.stderr


def test_missing_files_fail(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0


def test_garbled_inputs_fail(tmp_path):
    with pytest.raises(figures.FigureError):
        figures.read_levels(CASES / "garbled_levels.txt")
    with pytest.raises(figures.FigureError):
        figures.read_wave(CASES / "garbled_wave.txt")


def test_no_folder_fails():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "compression_figures.py")],
                            capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
