#!/usr/bin/env python3
"""Strap table of the layout notes from current_density runs at slow_hot and fast_cold."""
import csv
import sys

WORDS = ("word15_ma", "word0_ma", "word8_ma")


def read(path, key):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"{path}: no rows")
    return {row[key]: row for row in rows}


def main(straps_path, hot_path, cold_path):
    straps = read(straps_path, "strap")
    hot = read(hot_path, "strap")
    cold = read(cold_path, "strap")
    if set(hot) != set(straps) or set(cold) != set(straps):
        sys.exit("the runs and the strap table name different straps")
    print("| Strap | Layer | Width or cuts | Limit (mA) | slow_hot (mA) | fast_cold (mA) | Ratio |")
    print("|---|---|---|---|---|---|---|")
    for name, strap in straps.items():
        highest = [max(float(run[name][word]) for word in WORDS) for run in (hot, cold)]
        limit = float(strap["limit_ma"])
        size = f"{float(strap['size']):.2f} µm" if strap["unit"] == "um" else f"{int(float(strap['size']))} cuts"
        print(f"| {name} | {strap['layer']} | {size} | {limit:.2f} | {highest[0]:.3f} | {highest[1]:.3f} | "
              f"{max(highest) / limit:.2f} |")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: strap_table.py STRAPS_CSV SLOW_HOT_CURRENTS_CSV FAST_COLD_CURRENTS_CSV")
    main(*sys.argv[1:])
