#!/usr/bin/env python3
"""vbn settling at each comparator strobe of the calibration bench.

usage: calibration_figures.py [FOLDER]    (FOLDER defaults to $SIGNOFF_DIR)
"""

import numpy as np

from figure_io import FigureError, bit_values, read_numbers, read_vectors, run

TRIM_BITS = 5
# the logic lets every trim value settle three clocks, so the comparator decides on the third rising edge
STROBE_EDGE = 3
# bits of one trim change cross within a few hundred ps of each other
MERGE_SECONDS = 5e-9


def read_wave(path):
    """wrdata of v(clk), v(vbn), trim4 .. trim0, cal_done, cal_error: each vector as time, value."""
    time, values = read_vectors(path, 4 + TRIM_BITS)
    return time, values[:, 0], values[:, 1], values[:, 2:2 + TRIM_BITS], values[:, -2], values[:, -1]


def rising_edges(time, signal, level):
    above = signal > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def trim_changes(time, codes):
    """Times at which the trim code takes a new value, with the code before and after."""
    changes = []
    for index in np.nonzero(np.diff(codes))[0]:
        moment = time[index + 1]
        if changes and moment - changes[-1][0] < MERGE_SECONDS:
            changes[-1] = (changes[-1][0], changes[-1][1], int(codes[index + 1]))
        else:
            changes.append((moment, int(codes[index]), int(codes[index + 1])))
    return changes


def strobe_settling(time, clock, vbn, bits, level):
    """Worst distance of vbn from its settled value at the strobe after each trim change from code 31 on.

    The settled value is vbn just before the next change, or at the end of the run. The distance is
    given in mV and in codes, scaled by the step that vbn takes over that change.
    """
    edges = rising_edges(time, clock, level)
    codes = bit_values(bits, level)
    changes = trim_changes(time, codes)

    # decisions start at the hold on code 31; the earlier changes come from reset and the wait
    starts = [number for number, change in enumerate(changes) if change[2] == 31]
    if not starts:
        raise FigureError("trim never reached 31, so no decision was taken")
    first = starts[0]
    worst_mv, worst_codes = 0.0, 0.0
    for number, (moment, before, after) in enumerate(changes):
        if number < first:
            continue
        following = edges[edges > moment]
        if len(following) < STROBE_EDGE:
            raise FigureError(f"no strobe after the trim change at {moment:.4g} s")
        strobe = following[STROBE_EDGE - 1]
        end = changes[number + 1][0] if number + 1 < len(changes) else time[-1]
        if strobe >= end:
            raise FigureError(f"trim changed again at {end:.4g} s before its strobe")
        start_value = np.interp(moment, time, vbn)
        strobe_value = np.interp(strobe, time, vbn)
        settled = np.interp(end, time, vbn)
        step = settled - start_value
        distance = abs(strobe_value - settled)
        worst_mv = max(worst_mv, distance * 1e3)
        if step != 0:
            worst_codes = max(worst_codes, distance / abs(step) * abs(after - before))
    return worst_mv, worst_codes


def read_level(path):
    """Logic threshold that the deck wrote, half of its VDDD."""
    (level,) = read_numbers(path, 1)
    if not 0.3 < level < 1.0:
        raise FigureError(f"{path}: threshold {level} V is not half of a VDDD")
    return level


def finished_in_range(done, error, level):
    """cal_done high and cal_error low at the end of the run."""
    return bool(done[-1] > level and error[-1] < level)


def main(folder):
    level = read_level(folder / "calibration_level.txt")
    time, clock, vbn, bits, done, error = read_wave(folder / "calibration_wave.txt")
    # the row then fails for want of a figure
    if not finished_in_range(done, error, level):
        print(f"calibration_figures: not finished in range (cal_done {done[-1]:.3g} V, "
              f"cal_error {error[-1]:.3g} V at the end), so no strobe figures")
        return
    worst_mv, worst_codes = strobe_settling(time, clock, vbn, bits, level)
    print(f"vbn_strobe_mv = {worst_mv:.4f}")
    print(f"vbn_strobe_codes = {worst_codes:.4f}")


if __name__ == "__main__":
    run("calibration_figures", main)
