#!/usr/bin/env python3
"""Current of every drawn strap of rf_core against its electromigration limit.

usage: current_density_figures.py    (in $SIGNOFF_DIR after benches/current_density.py)
"""
import csv
import math
import os
import re
import sys
from pathlib import Path

STRAP_COLUMNS = ["strap", "layer", "size", "unit", "limit_ma", "measure", "terminal", "net", "select", "share"]
DEVICE_COLUMNS = ["index", "model", "terminals", "w"]
TERMINALS = {"npn13g2": "cbe", "sg13_hv_nmos": "dgs", "sg13_lv_nmos": "dgs"}
METERED = {"npn13g2": "cbe", "sg13_hv_nmos": "ds", "sg13_lv_nmos": "ds"}
POINTS = {"word15": "op_word15.txt", "word0": "op_word0.txt", "word8": "op_word8.txt"}
METER = re.compile(r"^\s*(?:\S+\.)?vmeter(\d+)([a-z])#branch\s*=\s*(\S+)\s*$", re.I)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class FigureError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def read_csv(path, columns):
    if not os.path.isfile(path):
        raise FigureError(f"{path}: missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != columns:
            raise FigureError(f"{path}: columns {reader.fieldnames}, expected {columns}")
        rows = list(reader)
    if not rows:
        raise FigureError(f"{path}: no rows")
    for number, row in enumerate(rows, 2):
        if None in row or any(value is None for value in row.values()):
            raise FigureError(f"{path}:{number}: wrong number of fields")
    return rows


def positive(path, number, name, text):
    try:
        value = float(text)
    except ValueError:
        raise FigureError(f"{path}:{number}: {name} {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise FigureError(f"{path}:{number}: {name} {text!r} is not positive")
    return value


def read_straps(path):
    straps = []
    for number, row in enumerate(read_csv(path, STRAP_COLUMNS), 2):
        positive(path, number, "size", row["size"])
        limit = positive(path, number, "limit_ma", row["limit_ma"])
        share = positive(path, number, "share", row["share"])
        if row["measure"] not in ("each", "sum"):
            raise FigureError(f"{path}:{number}: measure {row['measure']!r} is neither each nor sum")
        terminals = row["terminal"].split("|")
        if not all(terminal in "cbedgs" and len(terminal) == 1 for terminal in terminals):
            raise FigureError(f"{path}:{number}: terminal {row['terminal']!r}")
        if not row["net"] or not row["strap"]:
            raise FigureError(f"{path}:{number}: no strap name or net")
        select = []
        for clause in row["select"].split():
            key, _, values = clause.partition("=")
            if not key or not values:
                raise FigureError(f"{path}:{number}: select clause {clause!r}")
            select.append((key, values.split("|")))
        straps.append({"name": row["strap"], "layer": row["layer"], "size": row["size"], "unit": row["unit"],
                       "limit": limit, "measure": row["measure"], "terminals": terminals,
                       "nets": row["net"].split("|"), "select": select, "share": share})
    names = [strap["name"] for strap in straps]
    if len(set(names)) != len(names):
        raise FigureError(f"{path}: a strap name is used twice")
    return straps


def read_devices(path):
    devices = {}
    for number, row in enumerate(read_csv(path, DEVICE_COLUMNS), 2):
        model = row["model"].lower()
        if model not in TERMINALS:
            raise FigureError(f"{path}:{number}: model {row['model']!r}")
        nets = row["terminals"].split()
        if len(nets) != len(TERMINALS[model]):
            raise FigureError(f"{path}:{number}: {len(nets)} terminal nets for {model}")
        try:
            width = spice_number(row["w"]) if row["w"] else None
        except ValueError:
            raise FigureError(f"{path}:{number}: w {row['w']!r} is not a number") from None
        devices[row["index"]] = {"model": model, "nets": dict(zip(TERMINALS[model], nets)), "w": width}
    return devices


def read_currents(path, devices):
    """Meter currents of one operating point, in mA, by device and terminal; every meter must be there."""
    if not os.path.isfile(path):
        raise FigureError(f"{path}: missing")
    currents = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = METER.match(line)
            if not match:
                continue
            try:
                value = float(match.group(3))
            except ValueError:
                raise FigureError(f"{path}: {line.strip()!r} is not a current") from None
            if not math.isfinite(value) or abs(value) > 1:
                raise FigureError(f"{path}: {line.strip()!r} is not a finite current")
            currents[(match.group(1), match.group(2).lower())] = 1000 * abs(value)
    for index, device in devices.items():
        for terminal in METERED[device["model"]]:
            if (index, terminal) not in currents:
                raise FigureError(f"{path}: no current for terminal {terminal} of device {index}")
    return currents


def terminal_on(device, terminals, nets):
    """The first of terminals that the device has on one of nets; d and s stand for each other."""
    for terminal in terminals:
        if terminal not in device["nets"]:
            continue
        candidates = "ds" if terminal in "ds" else terminal
        for candidate in candidates:
            if device["nets"].get(candidate) in nets:
                return candidate
    return None


def selected(device, select):
    for key, values in select:
        if key == "w":
            if device["w"] is None:
                return False
            try:
                wanted = [spice_number(value) for value in values]
            except ValueError:
                raise FigureError(f"select w={'|'.join(values)} is not a width") from None
            if not any(abs(device["w"] - width) <= 0.01 * width for width in wanted):
                return False
        elif device["nets"].get(key) not in values:
            return False
    return True


def strap_current(strap, devices, currents):
    parts = []
    for index, device in devices.items():
        terminal = terminal_on(device, strap["terminals"], strap["nets"])
        if terminal and selected(device, strap["select"]):
            parts.append(currents[(index, terminal)])
    if not parts:
        raise FigureError(f"strap {strap['name']!r}: no device matches {'|'.join(strap['terminals'])} on "
                          f"{'|'.join(strap['nets'])}")
    total = max(parts) if strap["measure"] == "each" else sum(parts)
    return total / strap["share"]


def evaluate(straps, devices, points):
    """Each strap's current at every point and the worst ratio; points maps a name to its currents."""
    rows = []
    worst = None
    for strap in straps:
        row = {"strap": strap["name"], "limit": strap["limit"], "currents": {}}
        for point, currents in points.items():
            current = strap_current(strap, devices, currents)
            row["currents"][point] = current
            ratio = current / strap["limit"]
            if worst is None or ratio > worst[0]:
                worst = (ratio, strap, point, current)
        rows.append(row)
    return rows, worst


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
        raise FigureError("SIGNOFF_DIR is not set to a folder")
    straps = read_straps(folder / "rf_core_straps.csv")
    devices = read_devices(folder / "devices.csv")
    points = {point: read_currents(folder / name, devices) for point, name in POINTS.items()}
    rows, worst = evaluate(straps, devices, points)
    with open(folder / "strap_currents.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["strap", *[f"{point}_ma" for point in POINTS], "limit_ma", "ratio"])
        for row in rows:
            highest = max(row["currents"].values())
            writer.writerow([row["strap"], *[f"{row['currents'][point]:.4f}" for point in POINTS],
                             f"{row['limit']:.4f}", f"{highest / row['limit']:.4f}"])
    ratio, strap, point, current = worst
    print(f"current_density: worst strap '{strap['name']}' ({strap['layer']}, {strap['size']} {strap['unit']}) "
          f"carries {current:.3f} mA against {strap['limit']:.3f} mA at {point}")
    print(f"current_density_ratio = {ratio:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FigureError as error:
        print(f"current_density_figures: {error}", file=sys.stderr)
        sys.exit(1)
