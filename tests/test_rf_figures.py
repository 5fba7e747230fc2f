import math
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "rf")
SCRIPT = os.path.join(ROOT, "benches", "rf_figures.py")
sys.path.insert(0, CASES)

import sparam_cases  # noqa: E402

BOLTZMANN = 1.380649e-23


def figures(mode, folder):
    done = subprocess.run([sys.executable, SCRIPT, mode, str(folder)], capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return done.returncode, values


def check(values, expected):
    assert set(values) == set(expected)
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, rel=1e-4, abs=1e-4), name


@pytest.mark.parametrize("case", ["ordered", "reversed", "pad"])
def test_sparam_known_answers(tmp_path, case):
    sparam_cases.write_case(tmp_path, case)
    code, values = figures("sparam", tmp_path)
    assert code == 0
    check(values, {"ordered": sparam_cases.ORDERED, "reversed": sparam_cases.REVERSED, "pad": sparam_cases.PAD}[case])


@pytest.mark.parametrize("case", ["mu_early", "mu_late"])
def test_mu_lowest_point(tmp_path, case):
    sparam_cases.write_case(tmp_path, case)
    code, values = figures("sparam", tmp_path)
    assert code == 0
    assert values["mu_min"] == pytest.approx(sparam_cases.MU_LOW, rel=1e-3)


def test_mu_garbled(tmp_path):
    sparam_cases.write_case(tmp_path, "mu_early")
    path = tmp_path / "sparam_word03.txt"
    lines = path.read_text().splitlines()
    lines[19] = lines[19].replace("e", "q", 2)
    path.write_text("\n".join(lines) + "\n")
    code, values = figures("sparam", tmp_path)
    assert code != 0 and not values


def test_sparam_reads_signoff_dir(tmp_path):
    sparam_cases.write_case(tmp_path, "ordered")
    done = subprocess.run([sys.executable, SCRIPT, "sparam"], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), cwd=ROOT)
    assert done.returncode == 0
    assert "s21_max_db = 21" in done.stdout


def test_sparam_missing_word(tmp_path):
    sparam_cases.write_case(tmp_path, "ordered")
    os.remove(tmp_path / "sparam_word07.txt")
    code, values = figures("sparam", tmp_path)
    assert code != 0 and not values


@pytest.mark.parametrize("damage", ["letters", "short", "nan", "empty"])
def test_sparam_garbled(tmp_path, damage):
    sparam_cases.write_case(tmp_path, "ordered")
    path = tmp_path / "sparam_word03.txt"
    lines = path.read_text().splitlines()
    if damage == "letters":
        lines[58] = lines[58].replace("e", "x", 1)
    elif damage == "short":
        lines[58] = " ".join(lines[58].split()[:-1])
    elif damage == "nan":
        fields = lines[58].split()
        fields[4] = "nan"
        lines[58] = " ".join(fields)
    else:
        lines = []
    path.write_text("\n".join(lines) + "\n")
    code, values = figures("sparam", tmp_path)
    assert code != 0 and not values


def test_sparam_narrow_sweep(tmp_path):
    sparam_cases.write_case(tmp_path, "ordered")
    for word in range(16):
        path = tmp_path / f"sparam_word{word:02d}.txt"
        path.write_text("\n".join(path.read_text().splitlines()[:90]) + "\n")
    code, values = figures("sparam", tmp_path)
    assert code != 0 and not values


def keep_rows(folder, low_ghz, high_ghz):
    for word in range(16):
        path = folder / f"sparam_word{word:02d}.txt"
        rows = [line for line in path.read_text().splitlines() if low_ghz <= float(line.split()[0]) / 1e9 <= high_ghz]
        path.write_text("\n".join(rows) + "\n")


BAND_FIGURES = ("s21_max_db", "gain_range_db", "phase_rms_deg", "s11_max_db", "s22_max_db")


@pytest.mark.parametrize("case", ["ordered", "reversed"])
def test_band_sweep_known_answers(tmp_path, case):
    sparam_cases.write_case(tmp_path, case)
    keep_rows(tmp_path, 57, 64)
    code, values = figures("sparam-band", tmp_path)
    assert code == 0
    expected = {"ordered": sparam_cases.ORDERED, "reversed": sparam_cases.REVERSED}[case]
    check(values, {name: expected[name] for name in BAND_FIGURES})


def test_band_sweep_gives_the_band_figures_of_a_full_sweep(tmp_path):
    sparam_cases.write_case(tmp_path, "ordered")
    _, full = figures("sparam", tmp_path)
    code, band = figures("sparam-band", tmp_path)
    assert code == 0
    assert band == {name: full[name] for name in BAND_FIGURES}


def test_full_figures_need_the_full_sweep(tmp_path):
    sparam_cases.write_case(tmp_path, "ordered")
    keep_rows(tmp_path, 57, 64)
    code, values = figures("sparam", tmp_path)
    assert code != 0 and not values


@pytest.mark.parametrize("low, high", [(58, 64), (57, 63)])
def test_band_sweep_short_of_the_band(tmp_path, low, high):
    sparam_cases.write_case(tmp_path, "ordered")
    keep_rows(tmp_path, low, high)
    code, values = figures("sparam-band", tmp_path)
    assert code != 0 and not values


def test_band_sweep_missing_word(tmp_path):
    sparam_cases.write_case(tmp_path, "ordered")
    keep_rows(tmp_path, 57, 64)
    os.remove(tmp_path / "sparam_word15.txt")
    code, values = figures("sparam-band", tmp_path)
    assert code != 0 and not values


def write_noise(folder, density):
    lines = [f"{f:.6e} {density:.6e}" for f in (59e9, 60e9, 61e9)]
    (folder / "noise.txt").write_text("\n".join(lines) + "\n")


def test_noise_known_answer(tmp_path):
    # input-referred noise of 3 kT0 R on top of the source: F = 4
    write_noise(tmp_path, math.sqrt(3 * 4 * BOLTZMANN * 290 * 50))
    code, values = figures("noise", tmp_path)
    assert code == 0
    assert values["nf_db"] == pytest.approx(10 * math.log10(4), abs=1e-3)


def test_noise_missing(tmp_path):
    code, values = figures("noise", tmp_path)
    assert code != 0 and not values


def test_noise_garbled(tmp_path):
    (tmp_path / "noise.txt").write_text("5.9e10 1e-9\n6.0e10 1e-9 7\n6.1e10 1e-9\n")
    code, values = figures("noise", tmp_path)
    assert code != 0 and not values


def test_noise_without_60ghz(tmp_path):
    (tmp_path / "noise.txt").write_text("5.9e10 1e-9\n6.1e10 1e-9\n")
    code, values = figures("noise", tmp_path)
    assert code != 0 and not values


@pytest.mark.parametrize("celsius", [-40, 27, 105])
def test_pad_noise_figure_in_ngspice(tmp_path, celsius):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for this test"
    deck = open(os.path.join(CASES, "pad_noise.sp")).read().replace(".temp 27", f".temp {celsius}")
    (tmp_path / "pad.sp").write_text(deck)
    done = subprocess.run([ngspice, "-b", "pad.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    code, values = figures("noise", tmp_path)
    assert code == 0
    loss = 4.0
    expected = 10 * math.log10(1 + (loss - 1) * (celsius + 273.15) / 290)
    assert values["nf_db"] == pytest.approx(expected, abs=0.1)


def write_match(folder, peaks, low_ghz=56.5, high_ghz=64.5, phase=0.7):
    """S11 sweeps of words 0 and 15 on a 0.5 GHz grid, each peaking at its given magnitude at 61 GHz.

    Every sweep also holds 0.9 outside the band, at 56.5 and 64.5 GHz, which the figure must ignore.
    """
    for word, peak in zip((0, 15), peaks):
        rows = []
        for step in range(int(round((high_ghz - low_ghz) * 2)) + 1):
            ghz = low_ghz + step / 2
            magnitude = 0.9 if ghz < 57 or ghz > 64 else peak * (1 - 0.05 * abs(ghz - 61))
            value = magnitude * complex(math.cos(phase), math.sin(phase))
            rows.append(f"{ghz * 1e9:.6e} {value.real:.9e} {value.imag:.9e}")
        (folder / f"input_match_word{word:02d}.txt").write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("peaks, expected", [((0.35, 0.25), 0.35), ((0.25, 0.35), 0.35)])
def test_input_match_known_answer(tmp_path, peaks, expected):
    write_match(tmp_path, peaks)
    code, values = figures("input-match", tmp_path)
    assert code == 0
    assert values == pytest.approx({"s11_max_db": 20 * math.log10(expected)}, abs=1e-4)


def test_input_match_missing_word(tmp_path):
    write_match(tmp_path, (0.35, 0.25))
    os.remove(tmp_path / "input_match_word15.txt")
    code, values = figures("input-match", tmp_path)
    assert code != 0 and not values


@pytest.mark.parametrize("damage", ["letters", "short", "nan", "empty"])
def test_input_match_garbled(tmp_path, damage):
    write_match(tmp_path, (0.35, 0.25))
    path = tmp_path / "input_match_word00.txt"
    lines = path.read_text().splitlines()
    fields = lines[5].split()
    if damage == "letters":
        fields[1] = fields[1].replace("e", "x", 1)
    elif damage == "short":
        fields = fields[:-1]
    elif damage == "nan":
        fields[2] = "nan"
    lines[5] = " ".join(fields)
    path.write_text("" if damage == "empty" else "\n".join(lines) + "\n")
    code, values = figures("input-match", tmp_path)
    assert code != 0 and not values


@pytest.mark.parametrize("low, high", [(57.5, 64.5), (56.5, 63.5)])
def test_input_match_short_of_the_band(tmp_path, low, high):
    write_match(tmp_path, (0.35, 0.25), low, high)
    code, values = figures("input-match", tmp_path)
    assert code != 0 and not values


def test_input_match_grids_differ(tmp_path):
    write_match(tmp_path, (0.35, 0.25))
    path = tmp_path / "input_match_word15.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    code, values = figures("input-match", tmp_path)
    assert code != 0 and not values
