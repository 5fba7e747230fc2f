#!/usr/bin/env python3
"""Print the gain ROM from the RTL and write it as ngspice parameters."""

import argparse
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORDS = 16


def simulate(build: pathlib.Path) -> str:
    sources = sorted(str(path) for path in (ROOT / "logic").glob("*.sv"))
    bench = str(ROOT / "tools" / "print_rom_tb.sv")
    image = build / "print_rom_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "print_rom_tb", "-o", str(image), bench, *sources],
                   check=True)
    run = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    return run.stdout


def parse(text: str) -> list[int]:
    codes: dict[int, int] = {}
    finished = False
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("rom"):
            continue
        if line == "rom end":
            finished = True
            continue
        match = re.fullmatch(r"rom (\d+) (\d+)", line)
        if not match:
            raise ValueError(f"unreadable rom line: {line!r}")
        word, code = int(match[1]), int(match[2])
        if word in codes:
            raise ValueError(f"word {word} printed twice")
        codes[word] = code
    if not finished:
        raise ValueError("rom print did not finish")
    if sorted(codes) != list(range(WORDS)):
        raise ValueError(f"expected words 0..{WORDS - 1}, got {sorted(codes)}")
    table = [codes[word] for word in range(WORDS)]
    if any(not 0 <= code <= 63 for code in table):
        raise ValueError(f"code out of range: {table}")
    return table


def spice(table: list[int]) -> str:
    lines = ["* gain word to dac code, printed from the rtl by tools/print_rom.py"]
    lines += [f".param gain_rom_{word} = {code}" for word, code in enumerate(table)]

    # thresholds halfway between words, so a word given as a real number still selects
    body = str(table[-1])
    for word in range(WORDS - 2, -1, -1):
        body = f"(w < {word + 0.5}) ? {table[word]} : ({body})"
    lines.append(f".func gain_rom(w) {{{body}}}")
    return "\n".join(lines) + "\n"


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(ROOT / "build" / "logic"))
    parser.add_argument("--output", default=None, help="defaults to BUILD/gain_rom.spice")
    parser.add_argument("--parse", default=None, help="read a saved simulator log instead of simulating")
    args = parser.parse_args()

    build = pathlib.Path(args.build)
    build.mkdir(parents=True, exist_ok=True)
    text = pathlib.Path(args.parse).read_text() if args.parse else simulate(build)
    table = parse(text)
    output = pathlib.Path(args.output) if args.output else build / "gain_rom.spice"
    output.write_text(spice(table))
    print(" ".join(str(code) for code in table))
    return 0


if __name__ == "__main__":
    sys.exit(main())
