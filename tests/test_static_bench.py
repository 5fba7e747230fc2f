import os
import pathlib
import subprocess
import sys
import time

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "static"
DRIVER = ROOT / "benches" / "static_bench.py"

sys.path.insert(0, str(ROOT / "benches"))
import static_bench  # noqa: E402


def run_driver(tmp_path, converge, bench="cm_stability", header=CASES / "header.spice", progress="", fatal="",
               seed="", seed_run="", gmin="", transient=""):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
               SIGNOFF_NETLIST=str(CASES / "cells.spice"), SIGNOFF_CORNER="tt", SIGNOFF_SEED=seed,
               FAKE_CONVERGE=converge, FAKE_PROGRESS=progress, FAKE_FATAL=fatal, FAKE_SEED=seed_run, FAKE_GMIN=gmin,
               FAKE_TRANSIENT=transient,
               PATH=f"{CASES}{os.pathsep}{os.environ['PATH']}")
    return subprocess.run([sys.executable, str(DRIVER), bench], cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=60)


def test_first_setting_converges(tmp_path):
    run = run_driver(tmp_path, "1")
    assert run.returncode == 0, run.stderr
    assert "cm_ring_max = 0.001" in run.stdout
    assert not (tmp_path / "attempt2.sp").exists()


def test_third_attempt_converges_after_two_failures(tmp_path):
    run = run_driver(tmp_path, "3")
    assert run.returncode == 0, run.stderr
    assert "cm_ring_max = 0.003" in run.stdout
    assert "cm_ring_max = 0.001" not in run.stdout
    assert run.stdout.count("stopped") == 2
    decks = [(tmp_path / f"attempt{number}.sp").read_text() for number in (1, 2, 3)]
    assert "initial_guess.spice" in decks[0] and ".option itl1=100\n" in decks[0] and "noopiter" not in decks[0]
    assert ".option noopiter gminfactor=10\n" in decks[1] and "initial_guess.spice" not in decks[1]
    assert ".option noopiter\n" in decks[2]


def test_last_setting_keeps_the_plain_newton_start(tmp_path):
    run = run_driver(tmp_path, "6")
    assert run.returncode == 0, run.stderr
    assert "cm_ring_max = 0.006" in run.stdout
    assert ".option noopiter gmin=1e-11 gminfactor=10\n" in (tmp_path / "attempt5.sp").read_text()
    last = (tmp_path / "attempt6.sp").read_text()
    assert "noopiter" not in last and "initial_guess" not in last


def test_every_setting_fails(tmp_path):
    run = run_driver(tmp_path, "")
    assert run.returncode != 0
    assert "cm_ring_max" not in run.stdout
    assert "failed with all 5 solver settings" in run.stderr
    assert (tmp_path / "attempt6.sp").exists() and not (tmp_path / "attempt7.sp").exists()


def test_resume_after_progress(tmp_path):
    run = run_driver(tmp_path, "2", progress="1:7:3:0.412")
    assert run.returncode == 0, run.stderr
    first = (tmp_path / "attempt1.sp").read_text()
    second = (tmp_path / "attempt2.sp").read_text()
    assert "_resume = " not in first
    assert ".param trim_resume = 7\n" in second
    assert ".param word_resume = 4\n" in second
    assert ".param drain_resume = 0.412\n" in second
    assert second.rstrip().endswith(".end")


def test_progress_restarts_the_count_of_settings(tmp_path):
    # attempt 2 gets further than attempt 1, so the new point gets every setting again
    run = run_driver(tmp_path, "6", progress="1:7:3:0.5,2:7:5:0.5")
    assert run.returncode == 0, run.stderr
    assert ".param word_resume = 6\n" in (tmp_path / "attempt6.sp").read_text()
    assert "gmin=1e-11" not in (tmp_path / "attempt6.sp").read_text()
    assert ".option noopiter gmin=1e-11" in (tmp_path / "attempt5.sp").read_text()


def test_stuck_point_ends_the_run(tmp_path):
    run = run_driver(tmp_path, "7", progress="1:7:3:0.5,2:7:5:0.5")
    assert run.returncode != 0
    assert (tmp_path / "attempt6.sp").exists() and not (tmp_path / "attempt7.sp").exists()


def test_only_the_first_attempt_takes_the_initial_guess(tmp_path):
    run = run_driver(tmp_path, "3")
    assert run.returncode == 0, run.stderr
    seed = (tmp_path / "seed.sp").read_text()
    assert ".option noopiter gminfactor=10\n" in seed and ".param trim_seed = 1\n" in seed
    include = f".include {tmp_path / 'initial_guess.spice'}\n"
    first = (tmp_path / "attempt1.sp").read_text()
    assert include in first and "trim_seed" not in first and "noopiter" not in first
    for number in (2, 3):
        assert include not in (tmp_path / f"attempt{number}.sp").read_text()


def test_guess_that_needs_gmin_stepping_is_given_up(tmp_path):
    run = run_driver(tmp_path, "1,2", gmin="1", progress="1:9:4:0.5")
    assert run.returncode == 0, run.stderr
    assert "the initial guess needed gmin stepping" in run.stdout
    assert "cm_ring_max = 0.002" in run.stdout and "cm_ring_max = 0.001" not in run.stdout
    second = (tmp_path / "attempt2.sp").read_text()
    assert ".option noopiter gminfactor=10\n" in second and ".param trim_resume = 9\n" in second


def test_transient_op_fallback_takes_the_next_setting_at_once(tmp_path):
    started = time.monotonic()
    run = run_driver(tmp_path, "3", transient="2")
    assert run.returncode == 0, run.stderr
    assert time.monotonic() - started < 30
    assert "attempt 2 (.option noopiter gminfactor=10) stopped: the operating point fell back to a transient op" \
        in run.stdout
    assert "cm_ring_max = 0.003" in run.stdout


def test_cold_attempt_may_use_gmin_stepping(tmp_path):
    run = run_driver(tmp_path, "1", gmin="1", seed_run="fail")
    assert run.returncode == 0, run.stderr
    assert "cm_ring_max = 0.001" in run.stdout


def test_initial_guess_holds_the_circuit_nodes(tmp_path):
    run = run_driver(tmp_path, "1")
    assert run.returncode == 0, run.stderr
    assert (tmp_path / "initial_guess.spice").read_text() == (
        ".nodeset v(rfin)=0.0\n.nodeset v(xdut.vb1)=0.88312345678\n.nodeset v(xdut.xcore.x83.t)=17.990826654\n")


def test_failed_seed_leaves_the_attempts_cold(tmp_path):
    run = run_driver(tmp_path, "", seed_run="fail")
    assert run.returncode != 0
    assert "seed run failed" in run.stdout
    assert "failed with all 5 solver settings" in run.stderr
    first = (tmp_path / "attempt1.sp").read_text()
    assert "initial_guess" not in first and ".option noopiter\n" in first
    assert "gminfactor=10" not in first
    assert (tmp_path / "attempt4.sp").exists() and not (tmp_path / "attempt5.sp").exists()


def test_failed_seed_then_converged_attempt(tmp_path):
    run = run_driver(tmp_path, "2", seed_run="fail")
    assert run.returncode == 0, run.stderr
    assert "cm_ring_max = 0.002" in run.stdout


def test_deck_error_in_the_seed_run_fails_at_once(tmp_path):
    run = run_driver(tmp_path, "1", seed_run="include")
    assert run.returncode != 0
    assert "seed.log: Error: Could not find include file" in run.stderr
    assert not (tmp_path / "attempt1.sp").exists()


def test_seed_run_without_voltages_fails(tmp_path):
    (tmp_path / "initial_guess.txt").write_text("rfin = 1.0\n")
    run = run_driver(tmp_path, "1", seed_run="silent")
    assert run.returncode != 0
    assert "wrote no initial_guess.txt" in run.stderr


@pytest.mark.parametrize("text", ["", "vcc_src#branch = 1e-3\n", "xdut.vb1 = 0.8q\n", "xdut.vb1 = nan\n",
                                  "rfin = 0\nxdut.vb1 = inf\n"])
def test_initial_guess_refuses_garbled_voltages(text):
    with pytest.raises(static_bench.BenchError):
        static_bench.nodesets(text)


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


def test_progress_reads_the_input_match_words():
    text = "trim_code = 9\ninput_match: word 0 written\n"
    assert static_bench.progress(text, {}) == {"trim_resume": 9, "word_resume": 1}
    text += "input_match: word 15 written\n"
    assert static_bench.progress(text, {}) == {"trim_resume": 9, "word_resume": 16}


def test_progress_stops_at_the_first_failure():
    text = ("trim_code = 16\nsparam: word 0 written\nError: Transient op failed, timestep too small\n"
            "sp simulation(s) aborted\nsparam: word 1 written\n")
    assert static_bench.progress(text, {}) == {"trim_resume": 16, "word_resume": 1}


@pytest.mark.parametrize("kind, words", [
    ("include", "Could not find include file /absent/rf_core.spice While reading attempt1.sp"),
    ("subckt", "unknown subckt: xdut rfin rfout nosuchcell"),
    ("model", "can't find model 'npn13g3' from line"),
    ("syntax", "is not a valid resistor instance line"),
    ("parameter", "Undefined parameter [trim_wrod]"),
])
def test_deck_error_fails_at_once(tmp_path, kind, words):
    run = run_driver(tmp_path, "1,2,3,4", fatal=f"1:{kind}")
    assert run.returncode != 0
    assert words in run.stderr
    assert "attempt1.log" in run.stderr
    assert "cm_ring_max" not in run.stdout
    assert not (tmp_path / "attempt2.sp").exists()


def test_deck_error_after_a_converged_point_fails_at_once(tmp_path):
    # attempt 1 stops at a point that does not converge, and attempt 2 then meets the missing file
    run = run_driver(tmp_path, "3", progress="1:7:3:0.5", fatal="2:include")
    assert run.returncode != 0
    assert "Could not find include file" in run.stderr
    assert not (tmp_path / "attempt3.sp").exists()


def test_exit_status_without_a_failed_analysis_fails_at_once(tmp_path):
    run = run_driver(tmp_path, "1,2,3,4", fatal="1:status")
    assert run.returncode != 0
    assert "exit status 3" in run.stderr
    assert not (tmp_path / "attempt2.sp").exists()


def test_sense_voltage_not_finite_takes_the_next_setting(tmp_path):
    run = run_driver(tmp_path, "2", fatal="1:sense")
    assert run.returncode == 0, run.stderr
    assert "cm_ring_max = 0.002" in run.stdout
    assert "'Error: trim search: no finite sense voltages at trim 16'" in run.stdout


@pytest.mark.parametrize("text, message", [
    ("Circuit: x\nError: Could not find include file /a.spice\n    While reading b.sp\nERROR: fatal error\n",
     "Error: Could not find include file /a.spice While reading b.sp"),
    ("Circuit: x\nWarning: source stepping failed\nop simulation(s) aborted\nError: RHS \"v(a)\" invalid\n", ""),
    ("Circuit: x\nError: Transient op failed, timestep too small\nERROR: fatal error\n", ""),
    ("Circuit: x\nError: RHS \"v(a)\" invalid\nop simulation(s) aborted\n", 'Error: RHS "v(a)" invalid'),
    ("Circuit: x\nNote: Simulation executed from .control section\n", ""),
])
def test_fatal_message_reads_the_first_failure(text, message):
    assert static_bench.fatal_message(text) == message


def run_trim_search(tmp_path, lines, parameters=()):
    deck = tmp_path / "trim.sp"
    deck.write_text("\n".join(["trim search", ".param trim_word = 0", ".param trim_search = 0",
                               f".include {CASES / 'trim_dut.spice'}", *lines,
                               f".include {ROOT / 'benches' / 'lib' / 'trim_search.spice'}",
                               ".control", "echo trim search over", ".endc", *parameters, ".end", ""]))
    return subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)


def test_trim_search_finds_the_crossing(tmp_path):
    # the replica reads at or above the reference up to code 9
    run = run_trim_search(tmp_path, ["xdut trim4 trim3 trim2 trim1 trim0 arrow_taper"])
    assert run.returncode == 0, run.stdout + run.stderr
    assert "trim_code = 9\n" in run.stdout
    assert "trim search over" in run.stdout


def test_trim_search_reads_the_logic_supply(tmp_path):
    # the stand-in scales the code by vddd, so trial levels from any other supply would miss the crossing
    run = run_trim_search(tmp_path, ["xdut trim4 trim3 trim2 trim1 trim0 arrow_taper"], [".param vddd = 1.08"])
    assert run.returncode == 0, run.stdout + run.stderr
    assert "trim_code = 9\n" in run.stdout


def test_trim_search_seed_stops_after_the_first_point(tmp_path):
    run = run_trim_search(tmp_path, ["xdut trim4 trim3 trim2 trim1 trim0 arrow_taper"], [".param trim_seed = 1"])
    assert run.returncode == 0, run.stdout + run.stderr
    assert "trim search: seed written" in run.stdout
    assert "trim_code" not in run.stdout and "trim search over" not in run.stdout
    guess = static_bench.nodesets((tmp_path / "initial_guess.txt").read_text())
    # code 16 on the pins: the replica reads 0.395 - 0.16 V
    assert ".nodeset v(xdut.sense_rep)=0.235" in guess and ".nodeset v(trim4)=1.2" in guess
    assert "sense_finite" not in guess and "trim_" not in guess


@pytest.mark.parametrize("lines", [["xdut trim4 trim3 trim2 trim1 trim0 arrow_taper", ".param sense_ref_volts = 1e6"],
                                   ["xdut trim4 trim3 trim2 trim1 trim0 arrow_taper_open"]])
def test_trim_search_stops_without_finite_sense_voltages(tmp_path, lines):
    run = run_trim_search(tmp_path, lines)
    assert run.returncode != 0
    assert "Error: trim search: no finite sense voltages at trim 16" in run.stdout
    assert static_bench.CONVERGENCE.search(run.stdout)
    assert "trim_code" not in run.stdout and "trim search over" not in run.stdout


@pytest.mark.parametrize("bench, seed, band", [("sparam", "3", True), ("sparam", "", False),
                                                ("cm_stability", "3", False)])
def test_mismatch_sample_sweeps_the_band_alone(tmp_path, bench, seed, band):
    run_driver(tmp_path, "1", bench=bench, seed=seed)
    assert (".param band_only = 1\n" in (tmp_path / "attempt1.sp").read_text()) == band


def test_mismatch_sample_takes_the_band_figures(tmp_path):
    # the stand-in writes no sweep, so the figure script fails and names its mode
    run = run_driver(tmp_path, "1", bench="sparam", seed="3")
    assert run.returncode != 0
    assert "rf_figures.py sparam-band failed" in run.stderr
    run = run_driver(tmp_path, "1", bench="sparam")
    assert "rf_figures.py sparam failed" in run.stderr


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
