#!/usr/bin/env python3
"""Operating points of arrow_taper with a current meter on every device terminal of the extracted
rf_core, after the trim search, for the strap check of current_density_figures.py.

usage: current_density.py    (run by signoff as a command with cell rf_core)
"""
import csv
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import static_bench
from current_density_figures import METERED, TERMINALS

ROOT = Path(__file__).resolve().parent.parent
BENCH = "current_density"
STRAPS = ROOT / "build/layout/rf_core_straps.csv"
GDS = ROOT / "build/layout/rf_core.gds"


class BenchError(Exception):
    pass


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def meter(netlist):
    """The extracted rf_core with a 0 V source in series with each metered device terminal, and the
    devices as rows of devices.csv."""
    lines = logical_lines(netlist)
    inside = False
    metered = []
    devices = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == "rf_core":
            inside = True
        elif words and words[0].lower() == ".ends":
            inside = False
        if not inside or not words or words[0][0].lower() != "x":
            metered.append(line)
            continue
        model_at = next((at for at, word in enumerate(words) if word.lower() in TERMINALS), None)
        if model_at is None:
            metered.append(line)
            continue
        model = words[model_at].lower()
        names = TERMINALS[model]
        if model_at != 5:
            raise BenchError(f"device line with {model_at - 1} nets for {model}: {line.strip()}")
        nets = words[1:1 + len(names)]
        index = len(devices)
        width = next((word.split("=", 1)[1] for word in words[model_at + 1:] if word.lower().startswith("w=")), "")
        devices.append({"index": index, "model": model, "terminals": " ".join(nets), "w": width})
        for position, terminal in enumerate(names):
            if terminal in METERED[model]:
                node = f"meter{index}{terminal}"
                metered.append(f"vmeter{index}{terminal} {nets[position]} {node} 0")
                words[1 + position] = node
        metered.append(" ".join(words))
    if not devices:
        raise BenchError("no npn13g2 or MOS device in the rf_core subcircuit")
    return "\n".join(metered) + "\n", devices


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
        raise BenchError("SIGNOFF_DIR is not set to a folder")
    netlist = Path(os.environ.get("SIGNOFF_NETLIST", ""))
    if not netlist.is_file():
        raise BenchError(f"{netlist}: missing")

    # the strap table comes with the gds that signoff extracted, from the same layout run
    if not STRAPS.is_file() or not GDS.is_file():
        raise BenchError(f"{STRAPS.relative_to(ROOT)} or {GDS.relative_to(ROOT)} is missing: run make layout")
    if STRAPS.stat().st_mtime < GDS.stat().st_mtime:
        raise BenchError(f"{STRAPS.relative_to(ROOT)} is older than the gds: run make layout")
    shutil.copy(STRAPS, folder / STRAPS.name)

    text, devices = meter(netlist.read_text())
    metered = folder / "rf_core_metered.spice"
    metered.write_text(text)
    with open(folder / "devices.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["index", "model", "terminals", "w"])
        writer.writeheader()
        writer.writerows(devices)
    os.environ["SIGNOFF_NETLIST"] = str(metered)

    log, number = static_bench.run_attempts(BENCH, folder)
    for line in log.splitlines():
        if re.match(r"^(trim_code|trim_at_end|current_density:)", line):
            print(line, flush=True)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"current_density: ngspice CPU {used.ru_utime + used.ru_stime:.1f} s over {number} attempts and the "
          f"seed run", flush=True)

    run = subprocess.run([sys.executable, str(ROOT / "benches/current_density_figures.py")], cwd=folder,
                         env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True, text=True)
    print(run.stdout, end="", flush=True)
    if run.returncode != 0:
        raise BenchError(f"current_density_figures.py failed: {run.stderr.strip()}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, static_bench.BenchError) as error:
        print(f"current_density: {error}", file=sys.stderr)
        sys.exit(1)
