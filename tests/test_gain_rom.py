import importlib.util
import math
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"
BUILT = ROOT / "build" / "logic" / "gain_rom.spice"
GOOD = [3, 4, 6, 8, 10, 12, 15, 17, 20, 24, 28, 33, 38, 44, 51, 60]


def load_print_rom():
    spec = importlib.util.spec_from_file_location("print_rom", ROOT / "tools" / "print_rom.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


print_rom = load_print_rom()


def read_table(path: pathlib.Path) -> list[int]:
    params = dict(re.findall(r"^\.param gain_rom_(\d+) = (\d+)$", path.read_text(), re.M))
    assert sorted(int(word) for word in params) == list(range(16)), f"words in {path}: {sorted(params)}"
    return [int(params[str(word)]) for word in range(16)]


def difference(code: int) -> int:
    return 10 + 2 * code


@pytest.fixture(scope="module")
def printed(tmp_path_factory) -> pathlib.Path:
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    build = tmp_path_factory.mktemp("rom")
    subprocess.run([sys.executable, str(ROOT / "tools" / "print_rom.py"), "--build", str(build)], check=True)
    return build / "gain_rom.spice"


def test_build_matches_rtl(printed):
    assert BUILT.exists(), "build/logic/gain_rom.spice is missing (make logic)"
    assert BUILT.read_text() == printed.read_text()


def test_codes_rise_to_63(printed):
    table = read_table(printed)
    assert all(later > earlier for earlier, later in zip(table, table[1:])), table
    assert table[15] == 63


def test_range_at_least_15_7_db(printed):
    table = read_table(printed)
    span = 20 * math.log10(difference(table[15]) / difference(table[0]))
    assert span >= 15.7, f"range {span:.2f} dB"


def test_codes_on_the_grid(printed):
    # nearest code to the 16/15 dB grid, except that the lowest words may round down
    table = read_table(printed)
    for word, code in enumerate(table):
        ideal = (136 * 10 ** (-(15 - word) * (16 / 15) / 20) - 10) / 2
        allowed = {round(ideal)} if word >= 2 else {round(ideal), math.floor(ideal)}
        assert code in allowed, f"word {word}: code {code}, ideal {ideal:.2f}"


def test_function_in_ngspice():
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert BUILT.exists(), "build/logic/gain_rom.spice is missing (make logic)"
    table = read_table(BUILT)
    run = subprocess.run(["ngspice", "-b", "gain_rom_func.sp"], cwd=CASES, capture_output=True, text=True,
                         timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    found = {int(word): float(value) for word, value in re.findall(r"^word_(\d+) = (\S+)$", run.stdout, re.M)}
    assert found == {word: table[word] for word in (0, 3, 15, 8)}, run.stdout


def test_parse_known_table():
    assert print_rom.parse((CASES / "rom_good.log").read_text()) == GOOD
    assert print_rom.parse((CASES / "rom_reversed.log").read_text()) == GOOD


def test_spice_text_of_known_table():
    text = print_rom.spice(GOOD)
    assert ".param gain_rom_0 = 3\n" in text and ".param gain_rom_15 = 60\n" in text
    assert text.count(".param gain_rom_") == 16
    assert text.count("?") == 15
    assert "(w < 0.5) ? 3 :" in text and "(w < 14.5) ? 51 : (60)" in text


@pytest.mark.parametrize("case", ["rom_missing_word", "rom_no_end", "rom_garbled", "rom_duplicate",
                                  "rom_out_of_range"])
def test_bad_print_fails(case, tmp_path):
    with pytest.raises(ValueError):
        print_rom.parse((CASES / f"{case}.log").read_text())
    run = subprocess.run([sys.executable, str(ROOT / "tools" / "print_rom.py"), "--build", str(tmp_path),
                          "--parse", str(CASES / f"{case}.log")], capture_output=True, text=True)
    assert run.returncode != 0
    assert not (tmp_path / "gain_rom.spice").exists()


def test_missing_print_fails(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "tools" / "print_rom.py"), "--build", str(tmp_path),
                          "--parse", str(tmp_path / "absent.log")], capture_output=True, text=True)
    assert run.returncode != 0
