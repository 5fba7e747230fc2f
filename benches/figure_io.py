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
