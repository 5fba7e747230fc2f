"""Reading the tables that the testbench decks write with wrdata and echo."""
import math
import os
import sys
from pathlib import Path

import numpy as np


class FigureError(Exception):
    pass


def read_table(path, columns):
    if not os.path.isfile(path):
        raise FigureError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) != columns:
                raise FigureError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise FigureError(f"{path}:{number}: not a number") from None
            if not all(math.isfinite(value) for value in values):
                raise FigureError(f"{path}:{number}: not finite")
            rows.append(values)
    if len(rows) < 2:
        raise FigureError(f"{path}: fewer than two rows")
    return np.array(rows)


def read_vectors(path, count):
    """wrdata of count vectors, each as time and value, on one rising time axis: time and a column a vector."""
    table = read_table(path, 2 * count)
    if len(table) < 3:
        raise FigureError(f"{path}: fewer than three rows")
    time = table[:, 0]
    if not all(np.array_equal(table[:, column], time) for column in range(2, 2 * count, 2)):
        raise FigureError(f"{path}: time columns differ")
    if np.any(np.diff(time) < 0):
        raise FigureError(f"{path}: time does not rise")
    # two steps closer than the printed digits read as one time; keep the later point
    keep = np.append(np.diff(time) > 0, True)
    table = table[keep]
    return table[:, 0], table[:, 1::2]


def bit_values(bits, level):
    """Binary value of logic levels, one column a bit, most significant first."""
    weights = 2 ** np.arange(bits.shape[1] - 1, -1, -1)
    return (bits > level).astype(int) @ weights


def read_numbers(path, count):
    """A file of exactly count numbers, as the decks echo them, all finite."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: missing")
    fields = path.read_text().split()
    if len(fields) != count:
        raise FigureError(f"{path}: {len(fields)} fields, expected {count}")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise FigureError(f"{path}: not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise FigureError(f"{path}: not finite")
    return values


def run(name, main):
    """Call main with the run folder (the first argument, else $SIGNOFF_DIR); exit 1 on any failure."""
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise FigureError("no run folder given and SIGNOFF_DIR is not set")
        main(Path(folder))
    except (FigureError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
