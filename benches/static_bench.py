#!/usr/bin/env python3
"""Run a static RF testbench deck in new ngspice processes, resuming after a failed analysis with the next solver setting.

usage: static_bench.py BENCH    (sparam, input_match, noise, compression or cm_stability; run by signoff as a command)

The deck is benches/BENCH.sp. Its cell includes are replaced by the header and the extracted rf_core
that signoff writes ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), the schematics of the other cells of the
configuration's library and the PDK's standard cells.

A seed run first finds the first point of the trim search and keeps its node voltages. The first
attempt takes them as nodesets, which bring every later point to convergence in a few newton
iterations where they hold (tt and its mismatch samples); it is given up at the first point that
still needs gmin stepping. An operating point of the extracted core diverges in a few runs with any
one solver setting, and a diverged run leaves state behind that makes every later operating point
of the same ngspice process fail. So an attempt is stopped at its first failed analysis, and the
next attempt, with the next setting, resumes from what the earlier ones finished: the trim code,
and for sparam the words written and the lowest drain so far. An error in the deck, its includes
or the models ends the run at once with ngspice's own message, since no setting mends it. Every
attempt's deck and log stay in the run folder.
"""
import math
import os
import re
import resource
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
    "input_match": ["python3", "benches/rf_figures.py", "input-match"],
    "noise": ["python3", "benches/rf_figures.py", "noise"],
    "compression": ["python3", "benches/compression_figures.py"],
    "cm_stability": None,
}

# the project's options come first from the header; each attempt adds its own
# noopiter skips the plain newton start, which fails at every cold operating point of the core
# and leaves a state from which gmin stepping takes up to three times longer; the last setting
# keeps that start, as the project's options alone
# gminfactor=10 comes first because noopiter with the project's finer gmin steps failed a point
# in five of the seven static runs of the crossings, and gminfactor=10 converged each of them;
# sparam at slow_cold goes the other way, so neither order avoids every failed attempt
SETTINGS = [
    ".option noopiter gminfactor=10",
    ".option noopiter",
    ".option noopiter pivrel=1e-3",
    ".option noopiter gmin=1e-11 gminfactor=10",
    "",
]
SEED_SETTING = SETTINGS[0]
# from the guess a point of the core converges in under 20 newton iterations, so a plain start
# that needs more than 100 has missed and ends early
GUESS_SETTING = ".option itl1=100"
GUESS_VOLTAGES = "initial_guess.txt"
GUESS_DECK = "initial_guess.spice"
# an attempt with the initial guess is given up at the first point that needs gmin stepping,
# because the nodesets then slow every iteration and pull each gmin step back to the guess
GUESS_MISSED = re.compile(r"^Note: Starting (dynamic gmin|true gmin|source) stepping|^Note: Transient op started",
                          re.M)
# a cold operating point that falls back to a transient op is given up at once, because in these
# benches that fallback has never converged, it ran for up to half an hour, and its solution leaves
# latches metastable
TRANSIENT_OP = re.compile(r"^Note: Transient op started", re.M)
# an analysis that did not converge, which the next setting may mend
CONVERGENCE = re.compile(r"^DC solution failed|simulation\(s\) aborted|Transient op failed"
                         r"|operating point could not be simulated|[Tt]imestep too small"
                         r"|^Error: [a-z_ ]+: no finite", re.M)
# errors in the deck, its includes or the models, which no solver setting mends
FATAL = re.compile(r"^ERROR|Could not find include file|^Error on line|unknown subckt|can't find model"
                   r"|could not find a valid modelname|Unable to find definition of model"
                   r"|unknown parameter|Undefined parameter|Expression err|Cannot compute substitute"
                   r"|Simulation interrupted due to error|incomplete or empty netlist"
                   r"|is not a valid .* line, ignored|no such command available", re.M)
FAILED = re.compile(f"{CONVERGENCE.pattern}|{FATAL.pattern}|^Error", re.M)
TRIM = re.compile(r"^trim_code = (\d+)\s*$", re.M)
WORD = re.compile(r"^(?:sparam|input_match): word (\d+) written\s*$", re.M)
DRAIN = re.compile(r"^sparam: drain_min (\S+) at word \d+\s*$", re.M)
TIMEOUT = 3600
POLL = 1.0


class BenchError(Exception):
    pass


def failure_lines(text):
    """The log from the line of its first failure on, or nothing."""
    failure = FAILED.search(text)
    if not failure:
        return []
    start = text.rfind("\n", 0, failure.start()) + 1
    return text[start:].splitlines()


def fatal_message(text):
    """ngspice's own words for the first failure of a log, unless it is one that another setting may mend."""
    lines = failure_lines(text)
    if not lines or CONVERGENCE.search(lines[0]):
        return ""
    message = [lines[0].strip()]
    for line in lines[1:4]:
        if not line.startswith((" ", "\t")) or not line.strip():
            break
        message.append(line.strip())
    return " ".join(message)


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


def mismatch_sample():
    """signoff sets the seed for a mismatch sample and leaves it empty at a corner."""
    return bool(os.environ.get("SIGNOFF_SEED", "").strip())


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


def nodesets(text):
    """.nodeset lines from ngspice's print all of an operating point.

    Only circuit nodes take a nodeset, so branch currents and device-internal nodes (names with #)
    are left out.
    """
    lines = []
    for line in text.splitlines():
        match = re.match(r"\s*([^\s=#@]+)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"initial guess: {line.strip()!r} is not a voltage") from None
        if not math.isfinite(value):
            raise BenchError(f"initial guess: {line.strip()!r} is not finite")
        lines.append(f".nodeset v({match.group(1)})={value!r}")
    if not lines:
        raise BenchError("initial guess: no node voltages")
    return "\n".join(lines) + "\n"


def compose(bench, folder, setting, resume, guess=None):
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
    if guess:
        lines.append(f".include {guess}")
    header_text = header.read_text()
    body = deck_body(ROOT / "benches" / f"{bench}.sp", cells, header_parameters(header_text))
    if body and body[-1].strip().lower() == ".end":
        body.pop()
    lines += body

    # a later .param wins in ngspice, so the header's parameters are repeated after the includes,
    # whose own defaults would otherwise override them, and then the resume point
    lines += [line for line in header_text.splitlines() if re.match(r"\.param\s", line, re.I)]
    if bench == "sparam" and mismatch_sample():
        lines.append(".param band_only = 1")
    lines += [f".param {name} = {value}" for name, value in resume.items()]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def attempt(bench, folder, name, setting, resume, guess=None):
    """Run one attempt; it is stopped at its first failed analysis, since the rest would fail too.

    An attempt with the initial guess is also stopped at the first point that the guess does not
    bring to convergence by itself.
    """
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(compose(bench, folder, setting, resume, guess))
    started = time.monotonic()
    with open(log, "w") as handle:
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder,
                                   stdout=handle, stderr=subprocess.STDOUT)
        while process.poll() is None:
            text = log.read_text(errors="replace")
            failure = failure_lines(text)
            missed = guess and GUESS_MISSED.search(text)
            fallback = TRANSIENT_OP.search(text)
            if failure or missed or fallback or time.monotonic() - started > TIMEOUT:
                process.kill()
                process.wait()
                if failure:
                    reason = f"'{failure[0].strip()}'"
                elif missed:
                    reason = "the initial guess needed gmin stepping"
                elif fallback:
                    reason = "the operating point fell back to a transient op"
                else:
                    reason = f"timed out after {TIMEOUT} s"
                return False, log.read_text(errors="replace"), reason
            try:
                process.wait(timeout=POLL)
            except subprocess.TimeoutExpired:
                pass
    text = log.read_text(errors="replace")
    failure = failure_lines(text)
    if failure:
        return False, text, f"'{failure[0].strip()}'"
    if guess and GUESS_MISSED.search(text):
        return False, text, "the initial guess needed gmin stepping"
    if TRANSIENT_OP.search(text):
        return False, text, "the operating point fell back to a transient op"
    if process.returncode != 0:
        raise BenchError(f"{bench}: ngspice exit status {process.returncode} with no analysis failure in "
                         f"{name}.log")
    return True, text, ""


def seed(bench, folder):
    """The initial guess: the node voltages of the first point of the trim search, found cold.

    At tt a point of the core converges from it in 8 to 17 newton iterations against 640 from cold
    with noopiter. A seed run that does not converge leaves the attempts to start cold.
    """
    voltages = folder / GUESS_VOLTAGES
    voltages.unlink(missing_ok=True)
    converged, text, reason = attempt(bench, folder, "seed", SEED_SETTING, {"trim_seed": 1})
    if not converged:
        fatal = fatal_message(text)
        if fatal:
            raise BenchError(f"{bench}: seed.log: {fatal}")
        print(f"static_bench: seed run failed: {reason}, see seed.log; the attempts start cold with the next "
              f"setting", flush=True)
        return None
    if not voltages.is_file():
        raise BenchError(f"{bench}: the seed run wrote no {GUESS_VOLTAGES}")
    guess = folder / GUESS_DECK
    guess.write_text(nodesets(voltages.read_text()))
    print(f"static_bench: seed run converged, initial guess in {GUESS_DECK}", flush=True)
    return guess


def run_attempts(bench, folder):
    """The seed run and the attempts, until one converges; returns its log and the number of attempts."""
    # the project's options with the initial guess first, then every setting in turn from the
    # point that the earlier attempts reached; a point that fails with every setting ends the run
    # a seed run that failed counts as the first setting's failure at the search's first point
    guess = seed(bench, folder)
    plan = [(GUESS_SETTING, guess)] if guess else []
    skipped = 0 if guess else SETTINGS.index(SEED_SETTING) + 1
    resume = {}
    failures_here = skipped
    number = 0
    while True:
        if number < len(plan):
            options, with_guess = plan[number]
        else:
            options, with_guess = SETTINGS[(number - len(plan) + skipped) % len(SETTINGS)], None
        number += 1
        converged, text, reason = attempt(bench, folder, f"attempt{number}", options, resume, with_guess)
        label = (options or "project options") + (", initial guess" if with_guess else "")
        if converged:
            print(f"static_bench: attempt {number} ({label}) converged", flush=True)
            break
        fatal = fatal_message(text)
        if fatal:
            raise BenchError(f"{bench}: attempt{number}.log: {fatal}")
        print(f"static_bench: attempt {number} ({label}) stopped: {reason}, see attempt{number}.log", flush=True)
        reached = progress(text, resume)
        if with_guess:
            failures_here = 0
        else:
            failures_here = 1 if reached != resume else failures_here + 1
        resume = reached
        if failures_here >= len(SETTINGS):
            raise BenchError(f"{bench}: the same point failed with all {len(SETTINGS)} solver settings")
    return text, number


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        raise BenchError(f"usage: static_bench.py {'|'.join(BENCHES)}")
    bench = sys.argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
        raise BenchError("SIGNOFF_DIR is not set to a folder")

    text, number = run_attempts(bench, folder)
    print(text, flush=True)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"static_bench: ngspice CPU {used.ru_utime + used.ru_stime:.1f} s over {number} attempts and the seed run",
          flush=True)
    figures = BENCHES[bench]
    if bench == "sparam" and mismatch_sample():
        figures = ["python3", "benches/rf_figures.py", "sparam-band"]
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
