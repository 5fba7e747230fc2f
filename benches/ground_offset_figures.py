#!/usr/bin/env python3
"""Calibrated tail and stage currents of the ground-offset bench, worst over the offsets.

usage: ground_offset_figures.py [FOLDER]    (FOLDER defaults to $SIGNOFF_DIR)
"""

from figure_io import FigureError, read_table, run

TRIM_BITS = (16, 8, 4, 2, 1)
# the logic repeats a search that ends at a range end and then raises cal_error, so such an end is
# no finished calibration
RANGE_ENDS = (0, 31)
TAIL_OVER_REFERENCE = 16


def search_codes(steps):
    """Trim code that each offset's five decisions reach, checked against the trials the deck ran.

    A trial keeps its bit while the replica reads at or below iref, which is sense_rep at or above
    sense_ref, as in the logic.
    """
    if len(steps) % len(TRIM_BITS):
        raise FigureError(f"{len(steps)} search steps, not five for each offset")
    codes = {}
    for first in range(0, len(steps), len(TRIM_BITS)):
        block = steps[first:first + len(TRIM_BITS)]
        offset = block[0][0]
        if any(row[0] != offset for row in block):
            raise FigureError(f"steps {first + 1} to {first + len(TRIM_BITS)} mix offsets")
        if offset in codes:
            raise FigureError(f"offset {offset} V searched twice")
        code = 0
        for (_, trial, sense_rep, sense_ref), bit in zip(block, TRIM_BITS):
            if trial != code + bit:
                raise FigureError(f"offset {offset} V: trial {trial:g} where the search gives {code + bit}")
            if sense_rep >= sense_ref:
                code += bit
        codes[offset] = code
    return codes


def worst(changes):
    """The value of largest magnitude, with its sign."""
    return max(changes, key=abs)


def figures(points, steps):
    """Tail error against 16 times the reference at each offset, and the stage currents against zero offset."""
    codes = search_codes(steps)
    rows = {}
    for offset, code, tail, reference, input_pair, output_pair in points:
        if offset in rows:
            raise FigureError(f"offset {offset} V read twice")
        if offset not in codes:
            raise FigureError(f"offset {offset} V read without a search")
        if code != codes[offset]:
            raise FigureError(f"offset {offset} V read at trim {code:g}, the search ended at {codes[offset]}")
        if min(tail, reference, input_pair, output_pair) <= 0:
            raise FigureError(f"offset {offset} V: a current is not positive")
        rows[offset] = (int(code), tail, reference, input_pair, output_pair)
    for offset, code in codes.items():
        if code in RANGE_ENDS:
            raise FigureError(f"offset {offset} V: the search ended at trim {code}, a range end, where the logic "
                              "raises cal_error")
    if set(rows) != set(codes):
        raise FigureError("an offset was searched but not read")
    if 0 not in rows:
        raise FigureError("no point at zero offset")
    if len(rows) < 2:
        raise FigureError("no point with an offset")

    _, _, _, input_zero, output_zero = rows[0]
    results = {}
    for offset, (code, tail, reference, input_pair, output_pair) in rows.items():
        results[offset] = {
            "code": code,
            "tail_error_pct": (tail / (TAIL_OVER_REFERENCE * reference) - 1) * 100,
            "input_pair_change_pct": (input_pair / input_zero - 1) * 100,
            "output_pair_change_pct": (output_pair / output_zero - 1) * 100,
        }
    offsets = [offset for offset in results if offset != 0]
    return results, {
        "tail_error_pct": abs(worst(results[offset]["tail_error_pct"] for offset in offsets)),
        "tail_error_zero_pct": abs(results[0]["tail_error_pct"]),
        "input_pair_change_pct": worst(results[offset]["input_pair_change_pct"] for offset in offsets),
        "output_pair_change_pct": worst(results[offset]["output_pair_change_pct"] for offset in offsets),
    }


def main(folder):
    steps = read_table(folder / "ground_offset_steps.txt", 4)
    points = read_table(folder / "ground_offset_points.txt", 6)
    results, summary = figures(points.tolist(), steps.tolist())
    for offset, values in sorted(results.items()):
        print(f"offset {offset * 1e3:+.1f} mV: trim {values['code']}, tail error {values['tail_error_pct']:+.4f}%, "
              f"input pair {values['input_pair_change_pct']:+.3f}%, output pair {values['output_pair_change_pct']:+.3f}%")
    for name, value in summary.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    run("ground_offset_figures", main)
