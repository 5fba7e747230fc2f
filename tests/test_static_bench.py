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


def run_driver(tmp_path, converge, bench="cm_stability", header=CASES / "header.spice"):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
               SIGNOFF_NETLIST=str(CASES / "cells.spice"), SIGNOFF_CORNER="tt",
               FAKE_CONVERGE=converge, PATH=f"{CASES}{os.pathsep}{os.environ['PATH']}")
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
    assert "no solver setting converged" in run.stderr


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
