#!/usr/bin/env python3
"""Figures of the sparam, input_match and noise benches, from the files that their decks write.

usage: rf_figures.py sparam|sparam-band|input-match|noise [FOLDER]    (FOLDER defaults to $SIGNOFF_DIR, else the current one)

sparam-band reads a sweep of 57 to 64 GHz alone, as a mismatch sample writes it, and gives the
figures of the band only. input-match reads the S11 sweeps of the input_match deck.
"""
import math
import os
import sys

import numpy as np

from figure_io import FigureError, read_table

WORDS = 16
MATCH_WORDS = (0, 15)
BAND = (57e9, 64e9)
SPAN = (1e9, 100e9)
SPOT = 60e9
PORT_OHMS = 50.0
BOLTZMANN = 1.380649e-23
T0 = 290.0
REL = 1e-6


def sparam_file(folder, word):
    return os.path.join(folder, f"sparam_word{word:02d}.txt")


def read_sparam(path):
    """One word's wrdata of S_1_1 S_2_1 S_1_2 S_2_2: each vector as frequency, real, imaginary."""
    table = read_table(path, 12)
    frequency = table[:, 0]
    for column in (3, 6, 9):
        if not np.allclose(table[:, column], frequency, rtol=REL, atol=0):
            raise FigureError(f"{path}: frequency columns differ")
    if np.any(np.diff(frequency) <= 0):
        raise FigureError(f"{path}: frequency not increasing")
    names = ("s11", "s21", "s12", "s22")
    return frequency, {name: table[:, 1 + 3 * i] + 1j * table[:, 2 + 3 * i] for i, name in enumerate(names)}


def covers(frequency, low, high):
    return frequency[0] <= low * (1 + REL) and frequency[-1] >= high * (1 - REL)


def within(frequency, low, high):
    return (frequency >= low * (1 - REL)) & (frequency <= high * (1 + REL))


def spot_index(frequency, where, path):
    index = int(np.argmin(abs(frequency - where)))
    if abs(frequency[index] - where) > where * REL:
        raise FigureError(f"{path}: no point at {where / 1e9:g} GHz")
    return index


def db(values):
    magnitude = np.abs(values)
    if np.any(magnitude == 0):
        raise FigureError("zero magnitude")
    return 20 * np.log10(magnitude)


def rollett_k(s):
    delta = s["s11"] * s["s22"] - s["s12"] * s["s21"]
    loop = 2 * np.abs(s["s12"] * s["s21"])
    numerator = 1 - np.abs(s["s11"]) ** 2 - np.abs(s["s22"]) ** 2 + np.abs(delta) ** 2
    with np.errstate(divide="ignore"):
        k = np.where(loop > 0, numerator / np.where(loop > 0, loop, 1), np.inf)
    # a two-port with no reverse path is stable only if it is passive at both ports
    k[(loop == 0) & (numerator <= 0)] = -np.inf
    return k


def edwards_sinsky_mu(s):
    """Edwards-Sinsky mu at each point, above 1 where the two-port is unconditionally stable."""
    delta = s["s11"] * s["s22"] - s["s12"] * s["s21"]
    numerator = 1 - np.abs(s["s11"]) ** 2
    denominator = np.abs(s["s22"] - delta * np.conj(s["s11"])) + np.abs(s["s12"] * s["s21"])
    with np.errstate(divide="ignore"):
        mu = np.where(denominator > 0, numerator / np.where(denominator > 0, denominator, 1), np.inf)
    mu[(denominator == 0) & (numerator <= 0)] = -np.inf
    return mu


def phase_rms(s21):
    """RMS over the words of each word's phase about their mean, in degrees, at each frequency.

    Phases are taken against the first word before averaging, so a wrap at 180 degrees does not count.
    """
    relative = np.angle(s21 / s21[0])
    deviation = relative - relative.mean(axis=0)
    return np.degrees(np.sqrt((deviation ** 2).mean(axis=0)))


def sparam_figures(folder, band_only=False):
    words = []
    for word in range(WORDS):
        words.append(read_sparam(sparam_file(folder, word)))
    frequency = words[0][0]
    for word, (other, _) in enumerate(words):
        if other.shape != frequency.shape or not np.allclose(other, frequency, rtol=REL, atol=0):
            raise FigureError(f"word {word}: frequency grid differs from word 0")
    if not covers(frequency, *BAND):
        raise FigureError("the sweep does not cover 57 to 64 GHz")
    if not band_only and not covers(frequency, *SPAN):
        raise FigureError("the sweep does not cover 1 to 100 GHz")
    band = within(frequency, *BAND)
    span = within(frequency, *SPAN)
    if band.sum() < 2:
        raise FigureError("fewer than two points from 57 to 64 GHz")
    spot = spot_index(frequency, SPOT, sparam_file(folder, 0))
    s = {name: np.array([parameters[name] for _, parameters in words]) for name in ("s11", "s21", "s12", "s22")}

    highest = WORDS - 1
    figures = {
        "s21_max_db": db(s["s21"][highest][band]).min(),
        "gain_range_db": db(s["s21"][highest][spot]) - db(s["s21"][0][spot]),
        "phase_rms_deg": phase_rms(s["s21"][:, band]).max(),
        "s11_max_db": db(s["s11"][:, band]).max(),
        "s22_max_db": db(s["s22"][:, band]).max(),
    }
    if band_only:
        return figures
    k = np.array([rollett_k({name: s[name][word] for name in s}) for word in range(WORDS)])
    mu = np.array([edwards_sinsky_mu({name: s[name][word] for name in s}) for word in range(WORDS)])
    figures["k_min"] = k[:, span].min()
    figures["mu_min"] = mu[:, span].min()
    return figures


def input_match_figures(folder):
    """s11_max_db, the highest S11 from 57 to 64 GHz over the words that the input_match deck sweeps."""
    highest = []
    grid = None
    for word in MATCH_WORDS:
        path = os.path.join(folder, f"input_match_word{word:02d}.txt")
        table = read_table(path, 3)
        frequency = table[:, 0]
        if np.any(np.diff(frequency) <= 0):
            raise FigureError(f"{path}: frequency not increasing")
        if grid is None:
            grid = frequency
        elif grid.shape != frequency.shape or not np.allclose(grid, frequency, rtol=REL, atol=0):
            raise FigureError(f"{path}: frequency grid differs from word {MATCH_WORDS[0]}")
        if not covers(frequency, *BAND):
            raise FigureError(f"{path}: the sweep does not cover 57 to 64 GHz")
        band = within(frequency, *BAND)
        highest.append(db(table[band, 1] + 1j * table[band, 2]).max())
    return {"s11_max_db": max(highest)}


def noise_figures(folder):
    """nf_db from the input-referred noise of a deck whose source resistor is noiseless.

    The source's own noise is then added at 290 K, so the reading does not follow the corner temperature.
    """
    path = os.path.join(folder, "noise.txt")
    table = read_table(path, 2)
    frequency, input_noise = table[:, 0], table[:, 1]
    if np.any(input_noise < 0):
        raise FigureError(f"{path}: negative noise density")
    index = spot_index(frequency, SPOT, path)
    source = 4 * BOLTZMANN * T0 * PORT_OHMS
    return {"nf_db": 10 * math.log10(1 + input_noise[index] ** 2 / source)}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in ("sparam", "sparam-band", "input-match", "noise"):
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        if argv[1] == "noise":
            figures = noise_figures(folder)
        elif argv[1] == "input-match":
            figures = input_match_figures(folder)
        else:
            figures = sparam_figures(folder, band_only=argv[1] == "sparam-band")
    except FigureError as error:
        print(f"rf_figures: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            # K and mu are infinite only when no reverse path exists anywhere, which a real amplifier never shows
            print(f"rf_figures: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
