import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ground_offset_figures as figures  # noqa: E402

CASES = ROOT / "tests" / "cases" / "ground_offset"
REFERENCE = 0.5e-3
SENSE_REF = 1.0985


def steps_for(offset, code):
    """Five decisions that end at code: the replica reads above iref exactly where the trial exceeds it."""
    rows, reached = [], 0
    for bit in figures.TRIM_BITS:
        trial = reached + bit
        above = trial > code
        rows.append([offset, trial, SENSE_REF - 0.002 if above else SENSE_REF + 0.002, SENSE_REF])
        if not above:
            reached = trial
    return rows


def point(offset, code, tail_error, input_pair=6.8e-3, output_pair=11.8e-3):
    return [offset, code, 16 * REFERENCE * (1 + tail_error / 100), REFERENCE, input_pair, output_pair]


def write(folder, steps, points):
    (folder / "ground_offset_steps.txt").write_text("".join(" ".join(f"{value:g}" for value in row) + "\n"
                                                            for row in steps))
    (folder / "ground_offset_points.txt").write_text("".join(" ".join(f"{value:.9g}" for value in row) + "\n"
                                                             for row in points))


def run_script(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "ground_offset_figures.py"), str(folder)],
                          capture_output=True, text=True)


def test_search_follows_the_logic_rule():
    for code in (0, 1, 15, 16, 23, 30, 31):
        assert figures.search_codes(steps_for(0.0, code)) == {0.0: code}


def test_equal_sense_voltages_keep_the_bit():
    steps = steps_for(0.0, 16)
    steps[0][2] = steps[0][3]
    assert figures.search_codes(steps) == {0.0: 16}
    steps[0][2] = steps[0][3] - 1e-6
    with pytest.raises(figures.FigureError):
        figures.search_codes(steps)


def test_known_tail_error_and_stage_changes():
    # +10 mV: tail 8% low and pairs 20% low; -10 mV: tail 6% high and pairs 25% high
    steps = steps_for(0.0, 15) + steps_for(0.01, 15) + steps_for(-0.01, 14)
    points = [point(0.0, 15, 0.3),
              point(0.01, 15, -8.0, 0.8 * 6.8e-3, 0.9 * 11.8e-3),
              point(-0.01, 14, 6.0, 1.25 * 6.8e-3, 1.05 * 11.8e-3)]
    results, summary = figures.figures(points, steps)
    assert summary["tail_error_pct"] == pytest.approx(8.0)
    assert summary["tail_error_zero_pct"] == pytest.approx(0.3)
    assert summary["input_pair_change_pct"] == pytest.approx(25.0)
    assert summary["output_pair_change_pct"] == pytest.approx(-10.0)
    assert results[-0.01]["code"] == 14


def test_worst_offset_in_either_order():
    low = steps_for(0.0, 15) + steps_for(0.01, 15) + steps_for(-0.01, 15)
    first = [point(0.0, 15, 0.1), point(0.01, 15, -3.0, 6.0e-3), point(-0.01, 15, 1.0, 7.0e-3)]
    last = [point(0.0, 15, 0.1), point(0.01, 15, -1.0, 7.0e-3), point(-0.01, 15, 3.0, 6.0e-3)]
    for points in (first, last):
        _, summary = figures.figures(points, low)
        assert summary["tail_error_pct"] == pytest.approx(3.0)
        assert summary["input_pair_change_pct"] == pytest.approx((6.0 / 6.8 - 1) * 100)
    _, summary = figures.figures(list(reversed(first)), low)
    assert summary["tail_error_pct"] == pytest.approx(3.0)


def test_error_at_zero_offset_is_not_the_figure():
    steps = steps_for(0.0, 15) + steps_for(0.01, 15)
    _, summary = figures.figures([point(0.0, 15, -5.0), point(0.01, 15, 1.0)], steps)
    assert summary["tail_error_pct"] == pytest.approx(1.0)
    assert summary["tail_error_zero_pct"] == pytest.approx(5.0)


def test_point_read_at_another_code_fails():
    steps = steps_for(0.0, 15) + steps_for(0.01, 15)
    with pytest.raises(figures.FigureError):
        figures.figures([point(0.0, 15, 0.1), point(0.01, 14, 1.0)], steps)


def test_trial_off_the_search_fails():
    steps = steps_for(0.0, 15)
    steps[2][1] = 13
    with pytest.raises(figures.FigureError):
        figures.search_codes(steps)


def test_missing_zero_offset_or_offset_point_fails():
    steps = steps_for(0.01, 15) + steps_for(-0.01, 15)
    with pytest.raises(figures.FigureError):
        figures.figures([point(0.01, 15, 1.0), point(-0.01, 15, 1.0)], steps)
    steps = steps_for(0.0, 15) + steps_for(0.01, 15)
    with pytest.raises(figures.FigureError):
        figures.figures([point(0.0, 15, 1.0)], steps)


def test_short_search_fails():
    with pytest.raises(figures.FigureError):
        figures.search_codes(steps_for(0.0, 15)[:4])


def test_whole_script_prints_the_figures(tmp_path):
    steps = steps_for(0.0, 15) + steps_for(0.01, 15) + steps_for(-0.01, 16)
    write(tmp_path, steps, [point(0.0, 15, 0.34), point(0.01, 15, -10.0, 5.6e-3, 9.7e-3),
                            point(-0.01, 16, 9.8, 8.1e-3, 14.1e-3)])
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(values["tail_error_pct"]) == pytest.approx(10.0, abs=1e-4)
    assert float(values["tail_error_zero_pct"]) == pytest.approx(0.34, abs=1e-4)
    assert float(values["input_pair_change_pct"]) == pytest.approx((8.1 / 6.8 - 1) * 100, abs=1e-3)
    assert float(values["output_pair_change_pct"]) == pytest.approx((14.1 / 11.8 - 1) * 100, abs=1e-3)


def test_missing_file_fails(tmp_path):
    write(tmp_path, steps_for(0.0, 15) + steps_for(0.01, 15), [point(0.0, 15, 0.1), point(0.01, 15, 1.0)])
    (tmp_path / "ground_offset_points.txt").unlink()
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert "missing" in result.stderr
    assert " = " not in result.stdout


def test_garbled_points_fail(tmp_path):
    write(tmp_path, steps_for(0.0, 15) + steps_for(0.01, 15), [])
    (tmp_path / "ground_offset_points.txt").write_text((CASES / "garbled_points.txt").read_text())
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert " = " not in result.stdout


def test_failed_point_fails(tmp_path):
    # the deck's echo of a point whose operating point failed leaves the sense voltages empty
    write(tmp_path, [], [point(0.0, 15, 0.1), point(0.01, 15, 1.0)])
    (tmp_path / "ground_offset_steps.txt").write_text((CASES / "empty_sense_steps.txt").read_text())
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert " = " not in result.stdout


def test_search_at_a_range_end_is_no_finished_calibration():
    for end in (0, 31):
        steps = steps_for(0.0, 15) + steps_for(0.01, end) + steps_for(-0.01, 15)
        points = [point(0.0, 15, 0.3), point(0.01, end, 0.2), point(-0.01, 15, 0.4)]
        with pytest.raises(figures.FigureError, match="range end"):
            figures.figures(points, steps)
