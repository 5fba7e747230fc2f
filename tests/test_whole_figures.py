import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import whole_figures as figures  # noqa: E402

CASES = ROOT / "tests" / "cases" / "whole"
VDDD = 1.2
LEVEL = VDDD / 2
STEP = 0.5e-9
T_WORDS = 3e-6
T_WORD = 200e-9
T_CODE = 150e-9
ROM = [5, 7, 9, 11, 13, 15, 18, 20, 24, 28, 32, 37, 42, 48, 55, 63]
TAIL = 8e-3
VBN = 0.7
VOLTS_PER_CODE = 2e-3


def code_moments():
    """The calibration's end at 2.5 us, then the 16 word changes."""
    return [2.5e-6] + [T_WORDS + word * T_WORD + T_CODE for word in range(1, 17)]


def wave(dips=None, kicks=None, tau=10e-9, search=(16, 31, 16, 8, 12, 14, 15), end=None):
    """Code, trim, vbn and tail as the deck writes them.

    dips and kicks map a code change's number (0 for the calibration's end) to a triangular tail dip
    in % lasting 4 ns, and to a vbn step in trim codes that decays with tau.
    """
    dips, kicks = dips or {}, kicks or {}
    moments = code_moments()
    end = end or moments[-1] + 150e-9
    time = np.arange(0, end, STEP)
    codes = np.zeros_like(time, dtype=int)
    for number, moment in enumerate(moments):
        codes[time >= moment] = ROM[number % 16] if number else ROM[0]
    trims = np.zeros_like(time, dtype=int)
    for number, code in enumerate(search):
        trims[time >= 0.2e-6 + number * 0.3e-6] = code
    final = search[-1]
    vbn = VBN + VOLTS_PER_CODE * trims.astype(float)
    current = np.full_like(time, TAIL)
    for number, moment in enumerate(moments):
        after = time - moment
        if number in dips:
            shape = np.clip(1 - np.abs(after - 2e-9) / 2e-9, 0, None)
            current -= TAIL * dips[number] / 100 * shape
        if number in kicks:
            inside = after >= 0
            vbn[inside] += kicks[number] * VOLTS_PER_CODE * np.exp(-after[inside] / tau)
    code_bits = np.array([(codes >> bit) & 1 for bit in range(5, -1, -1)]).T * VDDD
    trim_bits = np.array([(trims >> bit) & 1 for bit in range(4, -1, -1)]).T * VDDD
    assert final == trims[-1]
    return time, code_bits, trim_bits, vbn, current


def write(folder, time, code_bits, trim_bits, vbn, current, schedule=None):
    columns = []
    for values in list(code_bits.T) + list(trim_bits.T) + [vbn, current]:
        columns += [time, values]
    np.savetxt(folder / "whole_wave.txt", np.column_stack(columns))
    text = schedule or f"{LEVEL} {T_WORDS} {T_WORD} {T_CODE} 1 0"
    (folder / "whole_schedule.txt").write_text(text + "\n")


def run_script(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "whole_figures.py"), str(folder)],
                          capture_output=True, text=True)


def figures_of(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines() if " = " in line)}


def test_known_dip_recovery_and_slope(tmp_path):
    # a 4% dip at word change 3, and a 3-code vbn kick at word change 5 that decays with 10 ns:
    # it is back within 0.1 code after 10 ns times ln(30)
    write(tmp_path, *wave(dips={3: 4.0}, kicks={5: 3.0}))
    values = figures_of(run_script(tmp_path))
    assert values["tail_dip_pct"] == pytest.approx(4.0, abs=0.05)
    assert values["vbn_mv_per_code"] == pytest.approx(2.0, rel=0.01)
    assert values["vbn_recovery_ns"] == pytest.approx(10 * math.log(30), rel=0.03)


def test_worst_dip_and_recovery_in_either_order():
    for dips, kicks in (({2: 6.0, 9: 1.5}, {4: 5.0, 12: 1.0}), ({2: 1.5, 9: 6.0}, {4: 1.0, 12: 5.0})):
        time, code_bits, trim_bits, vbn, current = wave(dips=dips, kicks=kicks)
        changes = figures.trim_changes(time, figures.bit_values(code_bits, LEVEL))
        assert len(changes) == 17
        assert max(figures.tail_dips(time, current, changes)) == pytest.approx(6.0, abs=0.05)
        recoveries = figures.recovery_times(time, vbn, changes, 0.1 * VOLTS_PER_CODE)
        assert max(recoveries) == pytest.approx(10e-9 * math.log(50), rel=0.03)


def test_rise_is_not_a_dip():
    time, code_bits, trim_bits, vbn, current = wave(dips={6: -8.0, 8: 3.0})
    changes = figures.trim_changes(time, figures.bit_values(code_bits, LEVEL))
    dips = figures.tail_dips(time, current, changes)
    assert dips[6] == pytest.approx(0.0, abs=0.01)
    assert max(dips) == pytest.approx(3.0, abs=0.05)


def test_calibration_end_is_printed_but_not_judged(tmp_path):
    # the first code comes while the trim still settles, so its dip and kick stay out of the figures
    write(tmp_path, *wave(dips={0: 9.0, 4: 2.0}, kicks={0: 20.0, 4: 1.0}))
    result = run_script(tmp_path)
    values = figures_of(result)
    assert values["tail_dip_pct"] == pytest.approx(2.0, abs=0.05)
    assert values["vbn_recovery_ns"] == pytest.approx(10 * math.log(10), rel=0.03)
    assert "code 0 to 5 at 2.5000 us, tail dip 9.0" in result.stdout
    assert "not a word change, not judged" in result.stdout


def test_slope_from_the_search_near_the_final_code():
    # settled vbn bends above code 20; the fit takes codes within 8 of the final 10 only
    time, code_bits, trim_bits, vbn, current = wave(search=(16, 31, 16, 8, 12, 10))
    trims = figures.bit_values(trim_bits, LEVEL)
    vbn = vbn + np.where(trims > 20, 0.05, 0.0)
    slope = figures.volts_per_code(time, vbn, trim_bits, LEVEL, code_moments()[0])
    assert slope == pytest.approx(VOLTS_PER_CODE, rel=0.01)


def test_missing_word_change_fails(tmp_path):
    time, code_bits, trim_bits, vbn, current = wave()
    # word 7 to 8 never reaches the code pins: code 18 stays until word change 8
    moments = code_moments()
    held = (time >= moments[7]) & (time < moments[8])
    code_bits[held] = np.array([(18 >> bit) & 1 for bit in range(5, -1, -1)]) * VDDD
    write(tmp_path, time, code_bits, trim_bits, vbn, current)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "word change 7" in result.stderr


def test_no_code_change_fails(tmp_path):
    time, code_bits, trim_bits, vbn, current = wave()
    write(tmp_path, time, np.zeros_like(code_bits), trim_bits, vbn, current)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "never changed" in result.stderr


def test_no_search_fails():
    time, code_bits, trim_bits, vbn, current = wave(search=(16,))
    with pytest.raises(figures.FigureError):
        figures.volts_per_code(time, vbn, trim_bits, LEVEL, code_moments()[0])


def test_run_ending_inside_the_dip_window_fails(tmp_path):
    write(tmp_path, *wave(end=code_moments()[-1] + 60e-9))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "run ends" in result.stderr


def test_missing_and_garbled_inputs_fail(tmp_path):
    assert run_script(tmp_path).returncode != 0
    with pytest.raises(figures.FigureError):
        figures.read_wave(CASES / "garbled_wave.txt")
    with pytest.raises(figures.FigureError):
        figures.read_schedule(CASES / "short_schedule.txt")
    write(tmp_path, *wave(), schedule=f"{LEVEL} {T_WORDS} nan {T_CODE} 1 0")
    assert run_script(tmp_path).returncode != 0


def test_nan_in_the_wave_fails(tmp_path):
    time, code_bits, trim_bits, vbn, current = wave()
    current[5000] = np.nan
    write(tmp_path, time, code_bits, trim_bits, vbn, current)
    assert run_script(tmp_path).returncode != 0


def test_unfinished_or_failed_calibration_fails(tmp_path):
    for flags in ("0 0", "1 1", "0 1"):
        write(tmp_path, *wave(), schedule=f"{LEVEL} {T_WORDS} {T_WORD} {T_CODE} {flags}")
        result = run_script(tmp_path)
        assert result.returncode != 0
        assert "tail_dip_pct" not in result.stdout
    write(tmp_path, *wave(), schedule=f"{LEVEL} {T_WORDS} {T_WORD} {T_CODE} 1 0.5")
    assert run_script(tmp_path).returncode != 0
