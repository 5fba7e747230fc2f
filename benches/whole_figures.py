#!/usr/bin/env python3
"""Tail dip and vbn recovery at each DAC code change of the whole-circuit bench.

usage: whole_figures.py [FOLDER]    (FOLDER defaults to $SIGNOFF_DIR)
"""
import numpy as np

from calibration_figures import trim_changes
from figure_io import FigureError, bit_values, read_numbers, read_vectors, run

CODE_BITS = 6
TRIM_BITS = 5
WORD_CHANGES = 16
# bits of one code change cross within a few hundred ps of each other
MERGE_SECONDS = 5e-9
# the settled tail is averaged over this window, which ends 5 ns before the change
BEFORE_FROM = 50e-9
BEFORE_TO = 5e-9
# the make-before-break drivers finish a change within about 55 ns at the slow corners
DIP_WINDOW = 100e-9
# a word change must appear as a code change this close to its scheduled time
SCHEDULE_TOLERANCE = 5e-9
# vbn volts per trim code are fitted over the search's settled values this close to the final code
FIT_CODES = 8
BAND_CODES = 0.1


def read_wave(path):
    """wrdata of code5 .. code0, trim4 .. trim0, vbn and the tail current: each as time, value."""
    time, values = read_vectors(path, CODE_BITS + TRIM_BITS + 2)
    code_bits = values[:, :CODE_BITS]
    trim_bits = values[:, CODE_BITS:CODE_BITS + TRIM_BITS]
    return time, code_bits, trim_bits, values[:, -2], values[:, -1]


def read_schedule(path):
    """Logic threshold, start of the word changes, word length, code delay and the calibration flags,
    as the deck wrote them."""
    level, t_words, t_word, t_code, cal_done, cal_error = read_numbers(path, 6)
    if not 0.3 < level < 1.0:
        raise FigureError(f"{path}: threshold {level} V is not half of a VDDD")
    if not (t_words > 0 and t_word > 0 and 0 < t_code < t_word):
        raise FigureError(f"{path}: times out of order")
    if cal_done not in (0, 1) or cal_error not in (0, 1):
        raise FigureError(f"{path}: calibration flags {cal_done} {cal_error} are not 0 or 1")
    return level, t_words, t_word, t_code, bool(cal_done), bool(cal_error)


def average(time, values, start, stop):
    """Time-weighted mean over [start, stop], as ngspice's meas avg."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    if len(grid) < 3:
        raise FigureError(f"no samples from {start:.4g} to {stop:.4g} s")
    samples = np.interp(grid, time, values)
    return np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(grid)) / (stop - start)


def lowest(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise FigureError(f"no samples from {start:.4g} to {stop:.4g} s")
    return min(values[inside].min(), np.interp(start, time, values), np.interp(stop, time, values))


def word_changes(changes, t_words, t_word, t_code):
    """Numbers of the code changes that the scheduled word changes made; every one must be there."""
    moments = np.array([change[0] for change in changes])
    numbers = []
    for word in range(1, WORD_CHANGES + 1):
        due = t_words + word * t_word + t_code
        distance = np.abs(moments - due)
        if np.min(distance) > SCHEDULE_TOLERANCE:
            raise FigureError(f"no code change at word change {word}, due at {due:.4g} s")
        numbers.append(int(np.argmin(distance)))
    return numbers


def tail_dips(time, current, changes):
    """Dip of the tail current after each code change, in % of the settled tail before it."""
    dips = []
    for number, (moment, _, _) in enumerate(changes):
        if number > 0 and changes[number - 1][0] > moment - BEFORE_FROM:
            raise FigureError(f"code change at {moment:.4g} s follows another within {BEFORE_FROM:.0e} s")
        settled = average(time, current, moment - BEFORE_FROM, moment - BEFORE_TO)
        if settled <= 0:
            raise FigureError(f"no tail current before the code change at {moment:.4g} s")
        stop = moment + DIP_WINDOW
        if number + 1 < len(changes):
            stop = min(stop, changes[number + 1][0])
        if stop > time[-1]:
            raise FigureError(f"the run ends within {DIP_WINDOW:.0e} s of the code change at {moment:.4g} s")
        dips.append((settled - lowest(time, current, moment, stop)) / settled * 100)
    return dips


def volts_per_code(time, vbn, trim_bits, level, first_code_change):
    """Slope of settled vbn over the trim code, from the search before the first code change.

    Each trim value's settled vbn is the value just before the next trim change; the last one is
    read just before the first code change. Only values within FIT_CODES of the final code are fitted.
    """
    codes = bit_values(trim_bits, level)
    changes = [change for change in trim_changes(time, codes) if change[0] < first_code_change]
    starts = [number for number, change in enumerate(changes) if change[2] == 31]
    if not starts:
        raise FigureError("trim never reached 31 before the first code change, so no search to fit")
    points = []
    for number in range(starts[0], len(changes)):
        end = changes[number + 1][0] if number + 1 < len(changes) else first_code_change
        points.append((changes[number][2], np.interp(end - 1e-9, time, vbn)))
    final = points[-1][0]
    near = [(code, value) for code, value in points if abs(code - final) <= FIT_CODES]
    if len({code for code, _ in near}) < 2:
        raise FigureError(f"fewer than two trim codes within {FIT_CODES} of the final code {final}")
    slope = np.polyfit([code for code, _ in near], [value for _, value in near], 1)[0]
    if not slope > 0:
        raise FigureError(f"vbn does not rise with the trim code ({slope:.3g} V a code)")
    return slope


def recovery_times(time, vbn, changes, band):
    """Time from each code change until vbn stays within band of its settled value.

    The settled value is vbn just before the next code change, or at the end of the run.
    """
    times = []
    for number, (moment, _, _) in enumerate(changes):
        settle_at = changes[number + 1][0] - 1e-9 if number + 1 < len(changes) else time[-1]
        settled = np.interp(settle_at, time, vbn)
        inside = (time >= moment) & (time <= settle_at)
        index = np.nonzero(inside)[0]
        outside = index[np.abs(vbn[index] - settled) > band]
        if len(outside) == 0:
            times.append(0.0)
            continue
        last = outside[-1]
        if last + 1 >= len(time):
            raise FigureError("vbn is still outside the band at the end of the run")
        # crossing into the band between the last sample outside and the next one
        before, after = abs(vbn[last] - settled), abs(vbn[last + 1] - settled)
        share = (before - band) / (before - after) if before != after else 1.0
        crossing = time[last] + share * (time[last + 1] - time[last])
        times.append(max(crossing - moment, 0.0))
    return times


def main(folder):
    level, t_words, t_word, t_code, cal_done, cal_error = read_schedule(folder / "whole_schedule.txt")
    if not cal_done or cal_error:
        raise FigureError(f"calibration not finished in range (cal_done {cal_done:d}, cal_error {cal_error:d}), "
                          "so no tail dip or recovery")
    time, code_bits, trim_bits, vbn, current = read_wave(folder / "whole_wave.txt")
    changes = trim_changes(time, bit_values(code_bits, level))
    if not changes:
        raise FigureError("the DAC code never changed")
    judged = word_changes(changes, t_words, t_word, t_code)

    dips = tail_dips(time, current, changes)
    slope = volts_per_code(time, vbn, trim_bits, level, changes[0][0])
    recoveries = recovery_times(time, vbn, changes, BAND_CODES * slope)
    # the first code comes one clock after the search's last decision, while the tail and vbn
    # still settle from that trim change, so only the word changes are judged
    for number, ((moment, before, after), dip, recovery) in enumerate(zip(changes, dips, recoveries)):
        note = "" if number in judged else ", not a word change, not judged"
        print(f"whole: code {before} to {after} at {moment * 1e6:.4f} us, tail dip {dip:.3f} %, "
              f"vbn back within {BAND_CODES} code in {recovery * 1e9:.1f} ns{note}")
    print(f"tail_dip_pct = {max(dips[number] for number in judged):.4f}")
    print(f"vbn_mv_per_code = {slope * 1e3:.4f}")
    print(f"vbn_recovery_ns = {max(recoveries[number] for number in judged) * 1e9:.2f}")


if __name__ == "__main__":
    run("whole_figures", main)
