import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
SCRIPT = ROOT / "flow" / "run_flow.py"

spec = importlib.util.spec_from_file_location("run_flow", SCRIPT)
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)

CHECK_NAMES = ["drc_markers", "antenna_nets", "unrouted_nets", "design_routed"]
SLACK_NAMES = ["setup_slack", "hold_slack"]


def case(name):
    return (CASES / name).read_text()


# drc report

def test_drc_markers_counted():
    assert run_flow.count_drc_markers(CASES / "drc_three.rpt") == 3


def test_clean_drc_report_is_zero():
    assert run_flow.count_drc_markers(CASES / "drc_clean.rpt") == 0


@pytest.mark.parametrize("name", ["drc_truncated.rpt", "drc_garbled.rpt", "drc_missing.rpt"])
def test_bad_drc_report_fails(name):
    with pytest.raises(run_flow.FlowError):
        run_flow.count_drc_markers(CASES / name)


# routing checks

def test_violations_summed():
    checks = run_flow.read_figures(case("checks_violations.log"), CHECK_NAMES)
    assert checks == {"drc_markers": 3, "antenna_nets": 2, "unrouted_nets": 1, "design_routed": 0}
    assert run_flow.count_violations(checks, 3) == 6


def test_clean_checks_are_zero():
    checks = run_flow.read_figures(case("checks_clean.log"), CHECK_NAMES)
    assert run_flow.count_violations(checks, 0) == 0


def test_cut_short_checks_fail():
    with pytest.raises(run_flow.FlowError):
        run_flow.read_figures(case("checks_cut_short.log"), CHECK_NAMES)


def test_drc_report_must_match_database():
    checks = run_flow.read_figures(case("checks_violations.log"), CHECK_NAMES)
    with pytest.raises(run_flow.FlowError):
        run_flow.count_violations(checks, 0)


def test_routed_flag_must_match_unrouted_count():
    checks = run_flow.read_figures(case("checks_clean.log"), CHECK_NAMES)
    checks["design_routed"] = 0
    with pytest.raises(run_flow.FlowError):
        run_flow.count_violations(checks, 0)


# slack

def test_corner_slacks_read():
    slow = run_flow.read_figures(case("sta_slow.log"), SLACK_NAMES)
    assert slow["setup_slack"] == pytest.approx(19.635715893)
    assert slow["hold_slack"] == pytest.approx(0.576208711)


@pytest.mark.parametrize("order", ["as_read", "swapped"])
def test_worst_slack_in_both_orders(order):
    slow = run_flow.read_figures(case("sta_slow.log"), SLACK_NAMES)
    fast = run_flow.read_figures(case("sta_fast.log"), SLACK_NAMES)
    if order == "swapped":
        slow, fast = fast, slow
    setup, hold = run_flow.worst_slacks({"slow": slow, "fast": fast})
    assert setup == pytest.approx(19.635715893)
    assert hold == pytest.approx(0.200021005)


@pytest.mark.parametrize("order", ["slow_first", "fast_first"])
def test_negative_slack_wins(order):
    good = {"setup_slack": 3.0, "hold_slack": 0.4}
    bad = {"setup_slack": -1.25, "hold_slack": -0.03}
    corners = {"slow": bad, "fast": good} if order == "slow_first" else {"slow": good, "fast": bad}
    assert run_flow.worst_slacks(corners) == (-1.25, -0.03)


def test_missing_corner_fails():
    slow = run_flow.read_figures(case("sta_slow.log"), SLACK_NAMES)
    with pytest.raises(run_flow.FlowError):
        run_flow.worst_slacks({"slow": slow})


@pytest.mark.parametrize("name", ["sta_unconstrained.log", "sta_garbled.log", "sta_twice.log"])
def test_bad_slack_fails(name):
    with pytest.raises(run_flow.FlowError):
        run_flow.read_figures(case(name), SLACK_NAMES)


def test_script_fails_without_flow():
    env = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env, cwd=ROOT)
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_timer_warning_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.refuse_warnings(case("sta_port_missing.log"), "sta_port_missing.log")


def test_clean_timer_log_passes():
    run_flow.refuse_warnings(case("sta_slow.log"), "sta_slow.log")
