import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"
BENCH = ROOT / "tools" / "logic_bench.py"
IMAGE = ROOT / "build" / "logic" / "arrow_taper_logic.vvp"


def figures(text: str) -> dict[str, float]:
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def run_bench(*arguments: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, str(BENCH), *arguments], capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def icarus():
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"


def test_bench_passes(icarus, tmp_path):
    run = run_bench("--work", str(tmp_path), "--verbose")
    assert run.returncode == 0, run.stderr
    assert "logic bench:" in run.stdout
    result = figures(run.stdout)
    assert result["failures"] == 0, run.stdout
    assert result["reset_unknowns"] == 0, run.stdout


# each edit is a slip that the bench must catch
MUTATIONS = {
    "comp read on the rising edge": ("cal_sar.sv", "always_ff @(negedge clk or negedge rst_n)",
                                     "always_ff @(posedge clk or negedge rst_n)"),
    "4-clock wait": ("cal_sar.sv", "count == 6'd7", "count == 6'd3"),
    "end result not repeated": ("cal_sar.sv", "at_end && !retried", "1'b0"),
    "search without the top-code gate": ("cal_sar.sv", "else if (comp_sample) begin", "else if (1'b1) begin"),
    "decision without a settling clock": ("cal_sar.sv", "if (!settled) settle <= settle + 2'd1;\n          else begin",
                                          "begin"),
    "two settling clocks": ("cal_sar.sv", "assign settled = settle == 2'd3;", "assign settled = settle == 2'd2;"),
    "bias_ready ignored in the wait": ("cal_sar.sv", "else if (state != DONE && !bias_ok) begin",
                                       "else if ((state == ARM || state == SEARCH) && !bias_ok) begin"),
    "no restart on a falling bias_ready": ("cal_sar.sv", "else if (state != DONE && !bias_ok) begin",
                                           "else if (state == WAIT && !bias_ok) begin"),
    "result dropped on a falling bias_ready": ("cal_sar.sv", "else if (state != DONE && !bias_ok) begin",
                                               "else if (!bias_ok) begin"),
    "repeat flag kept over a restart": ("cal_sar.sv", "      retried   <= 1'b0;\n      cal_done  <= 1'b0;\n"
                                        "      cal_error <= 1'b0;\n    end else begin",
                                        "      cal_done  <= 1'b0;\n      cal_error <= 1'b0;\n    end else begin"),
    "flags kept over a restart": ("cal_sar.sv", "      retried   <= 1'b0;\n      cal_done  <= 1'b0;\n"
                                  "      cal_error <= 1'b0;\n    end else begin",
                                  "      retried   <= 1'b0;\n    end else begin"),
    "top-code hold without a limit": ("cal_sar.sv", "end else if (count == ARM_LIMIT) begin", "end else if (1'b0) begin"),
    "top-code limit of 32 clocks": ("cal_sar.sv", "ARM_LIMIT = 6'd63;", "ARM_LIMIT = 6'd31;"),
    "expired hold ends the calibration": ("cal_sar.sv", "end else if (count == ARM_LIMIT) begin\n",
                                          "end else if (count == ARM_LIMIT) begin\n            state     <= DONE;\n"),
    "flags kept when a late search starts": ("cal_sar.sv", "            settle    <= 2'd0;\n            cal_done  <= 1'b0;\n"
                                             "            cal_error <= 1'b0;\n", "            settle    <= 2'd0;\n"),
    "code follows the word during the search": ("arrow_taper_logic.sv", "code      <= cal_finished ? rom_code : 6'd0;",
                                                "code      <= rom_code;"),
    "code follows the word in the expired hold": ("arrow_taper_logic.sv",
                                                  "code      <= cal_finished ? rom_code : 6'd0;",
                                                  "code      <= cal_done ? rom_code : 6'd0;"),
    "cal_error never raised": ("cal_sar.sv", "cal_error <= at_end;", "cal_error <= 1'b0;"),
    "decision inverted": ("cal_sar.sv", "comp_sample <= comp;", "comp_sample <= ~comp;"),
}


@pytest.mark.parametrize("name", sorted(MUTATIONS))
def test_bench_catches(icarus, tmp_path, name):
    filename, old, new = MUTATIONS[name]
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "logic", rtl)
    text = (rtl / filename).read_text()
    assert text.count(old) == 1, f"edit point not found: {old!r}"
    (rtl / filename).write_text(text.replace(old, new))
    run = run_bench("--rtl", str(rtl), "--work", str(tmp_path))
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["failures"] > 0, run.stdout


def test_reset_test_catches_unreset_register(icarus, tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "logic", rtl)
    text = (rtl / "arrow_taper_logic.sv").read_text()
    old = "      code      <= 6'd0;\n"
    assert text.count(old) == 1
    (rtl / "arrow_taper_logic.sv").write_text(text.replace(old, ""))
    run = run_bench("--rtl", str(rtl), "--work", str(tmp_path))
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["reset_unknowns"] > 0, run.stdout


def test_log_with_failures_reads_exactly():
    run = run_bench("--log", str(CASES / "bench_failures.log"))
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout) == {"failures": 3, "reset_unknowns": 2}
    run = run_bench("--log", str(CASES / "bench_good.log"))
    assert figures(run.stdout) == {"failures": 0, "reset_unknowns": 0}


@pytest.mark.parametrize("case", ["bench_truncated", "bench_garbled", "bench_missing_figure", "absent"])
def test_bad_log_fails(case):
    run = run_bench("--log", str(CASES / f"{case}.log"))
    assert run.returncode != 0
    assert "failures = " not in run.stdout


def test_missing_sources_fail(tmp_path):
    run = run_bench("--rtl", str(tmp_path / "empty"), "--work", str(tmp_path))
    assert run.returncode != 0


def test_cosim_smoke():
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert IMAGE.exists(), "build/logic/arrow_taper_logic.vvp is missing (make logic)"
    run = subprocess.run(["ngspice", "-b", "cosim_smoke.sp"], cwd=CASES, capture_output=True, text=True,
                         timeout=120)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    # a vvp that fails to load leaves only warnings, so look for them too
    assert "Unable to open" not in log and "mismatched" not in log, log
    result = figures(run.stdout)
    assert result.get("trim_code") == 13, log
    assert result.get("gain_code") == 13, log
    assert result.get("cal_done") == 1, log
    assert result.get("cal_error") == 0, log
    assert result.get("cal_done_early") == 0, log
    assert result.get("gain_code_search") == 0, log
