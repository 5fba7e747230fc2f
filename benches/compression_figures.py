#!/usr/bin/env python3
"""Input 1-dB compression from the compression bench's tone steps."""
import math
from pathlib import Path

import numpy as np

from figure_io import FigureError, read_table, run

FREQUENCY = 60e9
LOAD_OHMS = 50.0


def read_levels(path):
    values = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values.append(float(line))
        except ValueError:
            raise FigureError(f"{path}:{number}: not a number: {line!r}")
    if len(values) < 3:
        raise FigureError(f"{path}: needs the window length and at least two levels")
    window, levels = values[0], values[1:]
    if window <= 0:
        raise FigureError(f"{path}: window length {window} is not positive")
    return window, levels


def read_wave(path):
    wave = read_table(path, 2)
    return wave[:, 0], wave[:, 1]


def tone_amplitude(time, voltage, start, stop):
    """Amplitude of the fundamental, by a least-squares fit over the second half of a window."""
    keep = (time >= start + (stop - start) / 2) & (time <= stop)
    if np.count_nonzero(keep) < 20:
        raise FigureError(f"too few samples in the window {start:g} to {stop:g} s")
    phase = 2 * math.pi * FREQUENCY * time[keep]
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, voltage[keep], rcond=None)
    return math.hypot(coefficients[0], coefficients[1])


def gains_db(time, voltage, window, levels):
    gains = []
    for index, level in enumerate(levels, 1):
        amplitude = tone_amplitude(time, voltage, index * window, (index + 1) * window)
        if amplitude <= 0:
            raise FigureError(f"no tone in window {index}")
        output_dbm = 10 * math.log10(amplitude ** 2 / (2 * LOAD_OHMS) / 1e-3)
        gains.append(output_dbm - level)
    return gains


def input_p1db(levels, gains):
    """Source level where the gain first falls 1 dB under the first window's, interpolated."""
    target = gains[0] - 1
    for index in range(1, len(levels)):
        if gains[index] <= target:
            low, high = gains[index - 1], gains[index]
            share = (low - target) / (low - high)
            return levels[index - 1] + share * (levels[index] - levels[index - 1])
    raise FigureError(f"gain never fell 1 dB in the sweep (first {gains[0]:.2f} dB, last {gains[-1]:.2f} dB)")


def main(folder):
    window, levels = read_levels(folder / "compression_levels.txt")
    time, voltage = read_wave(folder / "compression_wave.txt")
    gains = gains_db(time, voltage, window, levels)
    print(f"compression_gain_db = {gains[0]:.3f}")
    print(f"p1db_in_dbm = {input_p1db(levels, gains):.3f}")


if __name__ == "__main__":
    run("compression_figures", main)
