import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "current_density")
SCRIPT = os.path.join(ROOT, "benches", "current_density_figures.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import current_density  # noqa: E402

FILES = ["rf_core_straps.csv", "devices.csv", "op_word15.txt", "op_word0.txt", "op_word8.txt"]

# the known case: the switch strip is worst at word 0, 1.08 mA a finger over four rows against 0.3 mA
WORST = 0.27 / 0.3


def case(folder):
    for name in FILES:
        shutil.copy(os.path.join(CASES, name), folder / name)
    return folder


def run(folder):
    done = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    values = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name] = float(value)
    return done, values


def currents(folder):
    rows = (folder / "strap_currents.csv").read_text().splitlines()[1:]
    return {row.split(",")[0]: [float(value) for value in row.split(",")[1:]] for row in rows}


def test_known_answer(tmp_path):
    done, values = run(case(tmp_path))
    assert done.returncode == 0, done.stderr
    assert values["current_density_ratio"] == pytest.approx(WORST, rel=1e-4)
    assert "'main switch strip'" in done.stdout and "at word0" in done.stdout
    table = currents(tmp_path)
    assert table["output c3_p stub"] == pytest.approx([5.0, 4.0, 4.5, 8.0, 0.625])
    assert table["main switch strip"][:3] == pytest.approx([0.25, 0.27, 0.125])
    assert table["output emitter strap"][:2] == pytest.approx([11.05, 11.05])
    # one source at s and one drawn the other way round, whose vss side is d; the 80 um unit is left out
    assert table["dac source track"][:2] == pytest.approx([1.1, 1.1])
    assert table["vss bus"][:2] == pytest.approx([13.45, 13.45])


def test_worst_in_both_orders(tmp_path):
    folder = case(tmp_path)
    lines = (folder / "rf_core_straps.csv").read_text().splitlines()
    (folder / "rf_core_straps.csv").write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    done, values = run(folder)
    assert done.returncode == 0, done.stderr
    assert values["current_density_ratio"] == pytest.approx(WORST, rel=1e-4)

    # the same points under each other's names
    word15 = (folder / "op_word15.txt").read_text()
    (folder / "op_word15.txt").write_text((folder / "op_word0.txt").read_text())
    (folder / "op_word0.txt").write_text(word15)
    done, values = run(folder)
    assert values["current_density_ratio"] == pytest.approx(WORST, rel=1e-4)
    assert "at word15" in done.stdout


def test_output_stub_worst(tmp_path):
    folder = case(tmp_path)
    text = (folder / "op_word0.txt").read_text().replace("vmeter0c#branch = 4.000000e-03",
                                                          "vmeter0c#branch = 8.800000e-03")
    (folder / "op_word0.txt").write_text(text)
    done, values = run(folder)
    assert values["current_density_ratio"] == pytest.approx(1.1, rel=1e-4)
    assert "'output c3_p stub'" in done.stdout


@pytest.mark.parametrize("name", FILES)
def test_missing_file(tmp_path, name):
    folder = case(tmp_path)
    (folder / name).unlink()
    done, values = run(folder)
    assert done.returncode != 0
    assert "current_density_ratio" not in values


@pytest.mark.parametrize("name, old, new", [
    ("rf_core_straps.csv", "4.000,um,8.0000", "4.000,um,eight"),
    ("rf_core_straps.csv", "4.000,um,8.0000", "4.000,um,0"),
    ("rf_core_straps.csv", ",c3_p,,1", ",c3_q,,1"),
    ("rf_core_straps.csv", "each,s,xdac_main_d", "most,s,xdac_main_d"),
    ("rf_core_straps.csv", "g=vbn w=320u,2", "g=vbn w=320u"),
    ("devices.csv", "0,npn13g2,c3_p b3_p vss,", "0,npn13g2,c3_p b3_p,"),
    ("devices.csv", "5,sg13_lv_nmos", "5,sg13_lv_pmos"),
    ("op_word15.txt", "vmeter3d#branch = -1.200000e-03", "vmeter3d#branch = nan"),
    ("op_word0.txt", "v.xdut.xcore.vmeter5s#branch = -1.080000e-03\n", ""),
])
def test_garbled(tmp_path, name, old, new):
    folder = case(tmp_path)
    text = (folder / name).read_text()
    assert old in text
    (folder / name).write_text(text.replace(old, new))
    done, values = run(folder)
    assert done.returncode != 0
    assert "current_density_ratio" not in values


def test_meter_netlist():
    netlist = """* rf_core, extracted by Magic
.subckt rf_core c3_p b3_p vss vbn
X0 c3_p b3_p vss vss npn13g2 le=0.9u we=70n
X1 vss vbn xdac_main_d vss sg13_hv_nmos ad=60.8p
+ w=0.32m l=2u
X2 b3_p c3_p cap_cmim l=2.27u w=2.27u
C0 c3_p vss 1.2f
.ends
"""
    text, devices = current_density.meter(netlist)
    assert [device["terminals"] for device in devices] == ["c3_p b3_p vss", "vss vbn xdac_main_d"]
    assert devices[1]["w"] == "0.32m"
    lines = text.splitlines()
    assert "vmeter0c c3_p meter0c 0" in lines and "vmeter0e vss meter0e 0" in lines
    assert "X0 meter0c meter0b meter0e vss npn13g2 le=0.9u we=70n" in lines
    assert "X1 meter1d vbn meter1s vss sg13_hv_nmos ad=60.8p w=0.32m l=2u" in lines
    assert "X2 b3_p c3_p cap_cmim l=2.27u w=2.27u" in lines
    assert not any(line.startswith("vmeter1g") for line in lines)


def test_meter_netlist_without_devices():
    with pytest.raises(current_density.BenchError):
        current_density.meter(".subckt rf_core a b\nC0 a b 1f\n.ends\n")
