import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import calibration_figures as figures  # noqa: E402

CASES = ROOT / "tests" / "cases" / "calibration"
VDDD = 1.2
LEVEL = VDDD / 2
PERIOD = 100e-9
STEP = 0.1e-9


def clock(time):
    """Rising edges at 50 ns + k 100 ns, as the bench's clock source."""
    phase = np.mod(time - 50e-9, PERIOD)
    return np.where(phase < PERIOD / 2, VDDD, 0.0)


def wave(changes, tau, volts_per_code, end=3e-6):
    """vbn settling exponentially after each trim change; changes are (time, code) pairs."""
    time = np.arange(0, end, STEP)
    codes = np.zeros_like(time, dtype=int)
    vbn = np.full_like(time, 0.7)
    level = 0.7
    for moment, code in changes:
        inside = time >= moment
        codes[inside] = code
        start = np.interp(moment, time, vbn)
        target = 0.7 + volts_per_code * code
        vbn[inside] = target + (start - target) * np.exp(-(time[inside] - moment) / tau)
        level = target
    bits = np.array([(codes >> bit) & 1 for bit in range(4, -1, -1)]).T * VDDD
    return time, clock(time), vbn, bits, level


def write(folder, time, clock_wave, vbn, bits, level=LEVEL, done=VDDD, error=0.0):
    """The deck's wrdata; cal_done and cal_error are held at one level, or given as waves."""
    columns = [time, clock_wave, time, vbn]
    for bit in range(5):
        columns += [time, bits[:, bit]]
    columns += [time, np.broadcast_to(done, time.shape), time, np.broadcast_to(error, time.shape)]
    np.savetxt(folder / "calibration_wave.txt", np.column_stack(columns))
    (folder / "calibration_level.txt").write_text(f"{level}\n")


def run_script(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "calibration_figures.py"), str(folder)],
                          capture_output=True, text=True)


def test_known_settling_in_codes_and_millivolts():
    # a 15-code step that settles with tau = 40 ns, strobed 250 ns later (third edge after 0.1 us)
    tau = 40e-9
    time, clock_wave, vbn, bits, _ = wave([(0.1e-6, 16), (0.5e-6, 31), (1.1e-6, 16)], tau, 1e-3)
    worst_mv, worst_codes = figures.strobe_settling(time, clock_wave, vbn, bits, LEVEL)
    # change to 16 at 1.1 us: edges at 1.15, 1.25 and 1.35 us, strobe at 1.35 us, 250 ns after the change
    remaining = math.exp(-250e-9 / tau)
    assert worst_codes == pytest.approx(15 * remaining, rel=0.05)
    assert worst_mv == pytest.approx(15 * remaining, rel=0.05)


def test_larger_step_is_the_worst_in_either_order():
    # after the hold at 31, a 31-code and a 1-code step, then a 1-code and a 30-code step
    remaining = math.exp(-250e-9 / 40e-9)
    large_first = wave([(0.05e-6, 16), (0.1e-6, 31), (0.6e-6, 0), (1.1e-6, 1)], 40e-9, 1e-3)
    large_last = wave([(0.05e-6, 16), (0.1e-6, 31), (0.6e-6, 30), (1.1e-6, 0)], 40e-9, 1e-3)
    _, codes_first = figures.strobe_settling(*large_first[:4], LEVEL)
    _, codes_last = figures.strobe_settling(*large_last[:4], LEVEL)
    assert codes_first == pytest.approx(31 * remaining, rel=0.05)
    assert codes_last == pytest.approx(30 * remaining, rel=0.05)


def test_changes_before_code_31_are_not_decisions():
    # reset takes trim from 0 to 16 while vbn is far off; only the hold at 31 and later count,
    # and each distance is taken from the value just before the next change
    tau = 400e-9
    time, clock_wave, vbn, bits, _ = wave([(0.05e-6, 16), (1.0e-6, 31), (1.5e-6, 30)], tau, 1e-3)
    _, codes = figures.strobe_settling(time, clock_wave, vbn, bits, LEVEL)
    at_strobe, at_end = math.exp(-250e-9 / tau), math.exp(-500e-9 / tau)
    assert codes == pytest.approx(15 * (at_strobe - at_end) / (1 - at_end), rel=0.05)


def test_whole_script_prints_both_figures(tmp_path):
    # from 16 to 31 (15 codes) and back, 2 mV a code, strobed 250 ns after each change
    time, clock_wave, vbn, bits, _ = wave([(0.01e-6, 16), (0.3e-6, 31), (0.7e-6, 16)], 50e-9, 2e-3)
    write(tmp_path, time, clock_wave, vbn, bits)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    remaining = math.exp(-250e-9 / 50e-9)
    assert float(values["vbn_strobe_codes"]) == pytest.approx(15 * remaining, rel=0.05)
    assert float(values["vbn_strobe_mv"]) == pytest.approx(30 * remaining, rel=0.05)


def test_repeated_time_reads_and_falling_time_fails(tmp_path):
    time, clock_wave, vbn, bits, _ = wave([(0.01e-6, 16), (0.3e-6, 31), (0.7e-6, 16)], 50e-9, 2e-3)
    repeated = np.insert(time, 1000, time[1000])
    insert = lambda values: np.insert(values, 1000, values[1000], axis=0)
    write(tmp_path, repeated, insert(clock_wave), insert(vbn), insert(bits))
    read_time, *_ = figures.read_wave(tmp_path / "calibration_wave.txt")
    assert len(read_time) == len(time)
    assert np.all(np.diff(read_time) > 0)
    falling = time.copy()
    falling[1000] = falling[998]
    write(tmp_path, falling, clock_wave, vbn, bits)
    with pytest.raises(figures.FigureError):
        figures.read_wave(tmp_path / "calibration_wave.txt")


def test_unfinished_calibration_prints_no_strobe_figures(tmp_path):
    # hold at 31 still running, then the expired hold (cal_done and cal_error high), then done in range
    time, clock_wave, vbn, bits, _ = wave([(0.01e-6, 16), (0.3e-6, 31), (0.7e-6, 16)], 50e-9, 2e-3)
    expired = np.where(time > 2e-6, VDDD, 0.0)
    for done, error in [(0.0, 0.0), (VDDD, VDDD), (expired, expired), (0.0, VDDD)]:
        write(tmp_path, time, clock_wave, vbn, bits, done=done, error=error)
        result = run_script(tmp_path)
        assert result.returncode == 0, result.stderr
        assert "vbn_strobe" not in result.stdout.replace("no strobe figures", "")
        assert "not finished in range" in result.stdout
    # a flag that falls before the end counts as its end value
    late_done = np.where(time > 2e-6, VDDD, 0.0)
    write(tmp_path, time, clock_wave, vbn, bits, done=late_done, error=VDDD - late_done)
    result = run_script(tmp_path)
    assert "vbn_strobe_codes = " in result.stdout


def test_wave_without_the_flags_fails(tmp_path):
    # the fourteen columns of the earlier deck, without cal_done and cal_error
    time, clock_wave, vbn, bits, _ = wave([(0.01e-6, 16), (0.3e-6, 31), (0.7e-6, 16)], 50e-9, 2e-3)
    columns = [time, clock_wave, time, vbn]
    for bit in range(5):
        columns += [time, bits[:, bit]]
    np.savetxt(tmp_path / "calibration_wave.txt", np.column_stack(columns))
    (tmp_path / "calibration_level.txt").write_text(f"{LEVEL}\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "fields, expected 18" in result.stderr


def test_no_search_fails(tmp_path):
    time, clock_wave, vbn, bits, _ = wave([(0.1e-6, 16)], 20e-9, 1e-3)
    write(tmp_path, time, clock_wave, vbn, bits)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "never reached 31" in result.stderr


def test_change_without_strobe_fails():
    time, clock_wave, vbn, bits, _ = wave([(0.1e-6, 31), (0.14e-6, 16)], 20e-9, 1e-3)
    with pytest.raises(figures.FigureError):
        figures.strobe_settling(time, clock_wave, vbn, bits, LEVEL)


def test_missing_and_garbled_inputs_fail(tmp_path):
    assert run_script(tmp_path).returncode != 0
    time, clock_wave, vbn, bits, _ = wave([(0.01e-6, 16), (0.3e-6, 31), (0.7e-6, 16)], 50e-9, 2e-3)
    write(tmp_path, time, clock_wave, vbn, bits)
    (tmp_path / "calibration_level.txt").unlink()
    assert run_script(tmp_path).returncode != 0
    write(tmp_path, time, clock_wave, vbn, bits)
    (tmp_path / "calibration_wave.txt").unlink()
    assert run_script(tmp_path).returncode != 0
    with pytest.raises(figures.FigureError):
        figures.read_wave(CASES / "garbled_wave.txt")
    with pytest.raises(figures.FigureError):
        figures.read_level(CASES / "two_levels.txt")


def test_no_folder_fails():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "calibration_figures.py")],
                            capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
