#!/usr/bin/env python3
"""Run the self-checking logic bench in Icarus and print its figures."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "cases" / "logic" / "tb_logic.sv"
FIGURES = ("failures", "reset_unknowns")


def simulate(rtl: pathlib.Path, work: pathlib.Path) -> str:
    sources = sorted(str(path) for path in rtl.glob("*.sv"))
    if not sources:
        raise FileNotFoundError(f"no SystemVerilog sources in {rtl}")
    image = work / "tb_logic.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "tb_logic", "-o", str(image), str(BENCH), *sources],
                   check=True)
    run = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    return run.stdout


def parse(text: str) -> dict[str, int]:
    figures: dict[str, int] = {}
    summary = False
    for line in text.splitlines():
        if line.startswith("logic bench:"):
            summary = True
        match = re.fullmatch(r"(\w+) = (-?\d+)", line.strip())
        if match and match[1] in FIGURES:
            if match[1] in figures:
                raise ValueError(f"{match[1]} printed twice")
            figures[match[1]] = int(match[2])
    if not summary:
        raise ValueError("the bench did not reach its summary")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError(f"missing figures: {', '.join(missing)}")
    if any(value < 0 for value in figures.values()):
        raise ValueError(f"negative count in {figures}")
    return figures


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=str(ROOT / "logic"), help="folder of the design sources")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    parser.add_argument("--log", default=None, help="read a saved simulator log instead of simulating")
    parser.add_argument("--verbose", action="store_true", help="echo the simulator log")
    args = parser.parse_args()

    if args.log:
        text = pathlib.Path(args.log).read_text()
    else:
        work = pathlib.Path(args.work)
        work.mkdir(parents=True, exist_ok=True)
        text = simulate(pathlib.Path(args.rtl), work)
        (work / "tb_logic.log").write_text(text)
    if args.verbose:
        print(text, end="")
    figures = parse(text)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
