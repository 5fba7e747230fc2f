import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "static"
DRIVER = ROOT / "benches" / "static_bench.py"

sys.path.insert(0, str(ROOT / "benches"))
import static_bench  # noqa: E402


def run_driver(tmp_path, converge, bench="cm_stability", header=CASES / "header.spice", progress=""):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
               SIGNOFF_NETLIST=str(CASES / "cells.spice"), SIGNOFF_CORNER="tt",
               FAKE_CONVERGE=converge, FAKE_PROGRESS=progress,
               PATH=f"{CASES}{os.pathsep}{os.environ['PATH']}")
    return subprocess.run([sys.executable, str(DRIVER), bench], cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=60)


def test_first_setting_converges(tmp_path):
    run = run_driver(tmp_path, "1")
    assert run.returncode == 0, run.stderr
    assert "cm_ring_max = 0.001" in run.stdout
    assert not (tmp_path / "attempt2.sp").exists()


def test_third_setting_converges_after_two_failures(tmp_path):
    run = run_driver(tmp_path, "3")
    assert run.returncode == 0, run.stderr
    assert "cm_ring_max = 0.003" in run.stdout
    assert "cm_ring_max = 0.001" not in run.stdout
    assert run.stdout.count("failed") == 2
    decks = [(tmp_path / f"attempt{number}.sp").read_text() for number in (1, 2, 3)]
    assert ".option gminfactor=10" not in decks[0] and ".option pivrel=1e-3" not in decks[0]
    assert ".option gminfactor=10" in decks[1]
    assert ".option pivrel=1e-3" in decks[2]


def test_last_setting_converges(tmp_path):
    run = run_driver(tmp_path, "4")
    assert run.returncode == 0, run.stderr
    assert "cm_ring_max = 0.004" in run.stdout
    assert ".option gmin=1e-11 gminfactor=10" in (tmp_path / "attempt4.sp").read_text()


def test_every_setting_fails(tmp_path):
    run = run_driver(tmp_path, "")
    assert run.returncode != 0
    assert "cm_ring_max" not in run.stdout
    assert "failed with all 4 solver settings" in run.stderr
    assert (tmp_path / "attempt4.sp").exists() and not (tmp_path / "attempt5.sp").exists()


def test_resume_after_progress(tmp_path):
    run = run_driver(tmp_path, "2", progress="1:7:3:0.412")
    assert run.returncode == 0, run.stderr
    first = (tmp_path / "attempt1.sp").read_text()
    second = (tmp_path / "attempt2.sp").read_text()
    assert "_resume" not in first
    assert ".param trim_resume = 7\n" in second
    assert ".param word_resume = 4\n" in second
    assert ".param drain_resume = 0.412\n" in second
    assert second.rstrip().endswith(".end")


def test_progress_restarts_the_count_of_settings(tmp_path):
    # attempt 2 gets further than attempt 1, so the new point gets every setting again
    run = run_driver(tmp_path, "5", progress="1:7:3:0.5,2:7:5:0.5")
    assert run.returncode == 0, run.stderr
    assert ".param word_resume = 6\n" in (tmp_path / "attempt5.sp").read_text()
    assert ".option gminfactor=10" not in (tmp_path / "attempt5.sp").read_text()
    assert ".option gmin=1e-11" in (tmp_path / "attempt4.sp").read_text()


def test_stuck_point_ends_the_run(tmp_path):
    run = run_driver(tmp_path, "6", progress="1:7:3:0.5,2:7:5:0.5")
    assert run.returncode != 0
    assert not (tmp_path / "attempt6.sp").exists()


def test_header_parameters_are_repeated_last(tmp_path):
    run = run_driver(tmp_path, "1")
    assert run.returncode == 0, run.stderr
    lines = (tmp_path / "attempt1.sp").read_text().splitlines()
    assert lines[-2] == ".param vcc_rail=1"
    assert lines.index(".param vcc_rail=1") > max(i for i, line in enumerate(lines) if line.startswith(".include"))


def test_progress_reads_the_last_of_each():
    text = "trim_code = 12\nsparam: drain_min 0.6 at word 0\nsparam: word 0 written\nsparam: word 1 written\n"
    assert static_bench.progress(text, {}) == {"trim_resume": 12, "word_resume": 2, "drain_resume": 0.6}
    assert static_bench.progress("no progress here\n", {"trim_resume": 3}) == {"trim_resume": 3}


def test_progress_stops_at_the_first_failure():
    text = ("trim_code = 16\nsparam: word 0 written\nError: Transient op failed, timestep too small\n"
            "sp simulation(s) aborted\nsparam: word 1 written\n")
    assert static_bench.progress(text, {}) == {"trim_resume": 16, "word_resume": 1}


def test_missing_header_fails(tmp_path):
    run = run_driver(tmp_path, "1", header=tmp_path / "absent.spice")
    assert run.returncode != 0
    assert "cm_ring_max" not in run.stdout


def test_unknown_bench_fails(tmp_path):
    run = run_driver(tmp_path, "1", bench="nobench")
    assert run.returncode != 0


def test_deck_takes_cells_from_signoff(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title\n.include $ROOT/circuits/rf_core.spice\n.include $ROOT/circuits/arrow_taper.spice\n"
                    ".include $ROOT/circuits/bias_core.spice\n.param vcc_rail = 0\n.param word = 15\n")
    body = static_bench.deck_body(deck, ["rf_core", "bias_core"], {"vcc_rail", "vdd"})
    assert body == [f".include {ROOT}/circuits/arrow_taper.spice", ".param word = 15"]


@pytest.mark.parametrize("line", ["Error: The operating point could not be simulated successfully.",
                                  "DC solution failed -", "sp simulation(s) aborted",
                                  "Error: Transient op failed, timestep too small"])
def test_failure_lines_are_seen(line):
    assert static_bench.FAILED.search(f"Circuit: x\n{line}\nnf_db = 3\n")


def test_clean_log_is_not_a_failure():
    text = "Warning: redefinition of .subckt sg13g2_buf_1, ignored\nNote: Dynamic gmin stepping completed\n"
    assert not static_bench.FAILED.search(text)
