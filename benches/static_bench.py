#!/usr/bin/env python3
"""Run a static RF testbench deck in new ngspice processes, resuming after a failed analysis with the next solver setting.

usage: static_bench.py BENCH    (sparam, noise, compression or cm_stability; run by signoff as a command)

The deck is benches/BENCH.sp. Its cell includes are replaced by the header and the extracted rf_core
that signoff writes ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), the schematics of the other cells of the
configuration's library and the PDK's standard cells. An operating point of the extracted core
diverges in a few runs with any one solver setting, and a diverged run leaves state behind that
makes every later operating point of the same ngspice process fail. So an attempt is stopped at its
first failed analysis, and the next attempt, with the next setting, resumes from what the earlier
ones finished: the trim code, and for sparam the words written and the lowest drain so far. Every
attempt's deck and log stay in the run folder.
"""
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "arrow_taper.toml"
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BENCHES = {
    "sparam": ["python3", "benches/rf_figures.py", "sparam"],
    "noise": ["python3", "benches/rf_figures.py", "noise"],
    "compression": ["python3", "benches/compression_figures.py"],
    "cm_stability": None,
}

# the project's options come first from the header; each later attempt adds its own
SETTINGS = [
    "",
    ".option gminfactor=10",
    ".option pivrel=1e-3",
    ".option gmin=1e-11 gminfactor=10",
]
FAILED = re.compile(r"^(Error|DC solution failed)|simulation\(s\) aborted|Transient op failed", re.M)
TRIM = re.compile(r"^trim_code = (\d+)\s*$", re.M)
WORD = re.compile(r"^sparam: word (\d+) written\s*$", re.M)
DRAIN = re.compile(r"^sparam: drain_min (\S+) at word \d+\s*$", re.M)
TIMEOUT = 3600
POLL = 1.0


class BenchError(Exception):
    pass


def library_cells(config):
    with open(config, "rb") as handle:
        cells = tomllib.load(handle)["library"]["cells"]
    if "rf_core" not in cells:
        raise BenchError(f"{config}: rf_core is not in the library")
    return cells


def header_parameters(header):
    names = set()
    for line in header.splitlines():
        match = re.match(r"\.param\s+(\w+)\s*=", line, re.I)
        if match:
            names.add(match.group(1).lower())
    return names


def deck_body(deck, cells, overridden):
    """The bench deck without its title line, the library's cells and the parameters that signoff sets."""
    lines = deck.read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"\.include\s+\$ROOT/circuits/(\w+)\.spice\s*$", line, re.I)
        if match and match.group(1) in cells:
            continue
        match = re.match(r"\.param\s+(\w+)\s*=", line, re.I)
        if match and match.group(1).lower() in overridden:
            continue
        body.append(line.replace("$ROOT", str(ROOT)))
    return body


def progress(text, resume):
    """The resume parameters after an attempt's log: trim code, next word and lowest drain so far.

    Only the log before the first failed analysis counts, because the deck goes on after a failure
    until the attempt is stopped.
    """
    resume = dict(resume)
    failure = FAILED.search(text)
    if failure:
        text = text[:failure.start()]
    trim = TRIM.findall(text)
    if trim:
        resume["trim_resume"] = int(trim[-1])
    words = WORD.findall(text)
    if words:
        resume["word_resume"] = int(words[-1]) + 1
    drains = DRAIN.findall(text)
    if drains:
        resume["drain_resume"] = float(drains[-1])
    return resume


def compose(bench, folder, setting, resume):
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    pdk = Path(os.environ["PDK_ROOT"])
    for path in (header, netlist, pdk / STANDARD_CELLS):
        if not path.is_file():
            raise BenchError(f"{path}: missing")
    lines = [f"arrow_taper {bench} at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}",
             f".include {header}"]
    if setting:
        lines.append(setting)
    lines.append(f".include {pdk / STANDARD_CELLS}")
    lines.append(f".include {netlist}")
    cells = library_cells(CONFIG)
    for cell in cells:
        if cell != "rf_core":
            lines.append(f".include {ROOT / 'circuits' / (cell + '.spice')}")
    header_text = header.read_text()
    body = deck_body(ROOT / "benches" / f"{bench}.sp", cells, header_parameters(header_text))
    if body and body[-1].strip().lower() == ".end":
        body.pop()
    lines += body

    # a later .param wins in ngspice, so the header's parameters are repeated after the includes,
    # whose own defaults would otherwise override them, and then the resume point
    lines += [line for line in header_text.splitlines() if re.match(r"\.param\s", line, re.I)]
    lines += [f".param {name} = {value}" for name, value in resume.items()]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def attempt(bench, folder, number, setting, resume):
    """Run one attempt; it is stopped at its first failed analysis, since the rest would fail too."""
    deck = folder / f"attempt{number}.sp"
    log = folder / f"attempt{number}.log"
    deck.write_text(compose(bench, folder, setting, resume))
    started = time.monotonic()
    with open(log, "w") as handle:
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder,
                                   stdout=handle, stderr=subprocess.STDOUT)
        while process.poll() is None:
            failure = FAILED.search(log.read_text(errors="replace"))
            if failure or time.monotonic() - started > TIMEOUT:
                process.kill()
                process.wait()
                reason = f"'{failure.group(0).strip()}'" if failure else f"timed out after {TIMEOUT} s"
                return False, log.read_text(errors="replace"), reason
            time.sleep(POLL)
    text = log.read_text(errors="replace")
    if process.returncode != 0:
        return False, text, f"ngspice exit status {process.returncode}"
    failure = FAILED.search(text)
    if failure:
        return False, text, f"'{failure.group(0).strip()}'"
    return True, text, ""


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        raise BenchError(f"usage: static_bench.py {'|'.join(BENCHES)}")
    bench = sys.argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
        raise BenchError("SIGNOFF_DIR is not set to a folder")

    # every setting in turn, from the point that the earlier attempts reached; a point that
    # fails with every setting ends the run
    resume = {}
    failures_here = 0
    number = 0
    while True:
        setting = SETTINGS[number % len(SETTINGS)]
        number += 1
        converged, text, reason = attempt(bench, folder, number, setting, resume)
        label = setting or "project options"
        if converged:
            print(f"static_bench: attempt {number} ({label}) converged", flush=True)
            break
        print(f"static_bench: attempt {number} ({label}) failed: {reason}, see attempt{number}.log", flush=True)
        reached = progress(text, resume)
        failures_here = 1 if reached != resume else failures_here + 1
        resume = reached
        if failures_here >= len(SETTINGS):
            raise BenchError(f"{bench}: the same point failed with all {len(SETTINGS)} solver settings")

    print(text, flush=True)
    figures = BENCHES[bench]
    if figures:
        run = subprocess.run(figures, cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                             capture_output=True, text=True)
        print(run.stdout, end="", flush=True)
        if run.returncode != 0:
            raise BenchError(f"{' '.join(figures)} failed: {run.stderr.strip()}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"static_bench: {error}", file=sys.stderr)
        sys.exit(1)
