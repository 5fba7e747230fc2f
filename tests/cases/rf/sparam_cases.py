"""Synthetic sparam bench outputs with answers worked out by hand."""
import os

import numpy as np

FREQUENCY = np.arange(1, 101) * 1e9

# ordered case, word w has |S21| = 6 + w dB, so the highest word reads 21 dB and the range 15 dB
# phases alternate +-3 degrees about a common phase that wraps many times; at 62 GHz they
# alternate +-4 degrees (the in-band worst), at 80 GHz +-10 degrees (out of band, ignored)
# |S11| is -20 dB except word 4 at 58 GHz (-10 dB) and word 2 at 30 GHz (-1 dB, out of band)
# |S22| is -20 dB except word 11 at 63 GHz (-8 dB)
# word 7 at 90 GHz is S11 = S22 = 0.001, S21 = 2, S12 = 0.2: K = (1 - 2e-6 + |1e-6 - 0.4|^2) / 0.8 = 1.4495
ORDERED = dict(s21_max_db=21.0, gain_range_db=15.0, phase_rms_deg=4.0, s11_max_db=-10.0,
               s22_max_db=-8.0, k_min=(1 - 2e-6 + (0.4 - 1e-6) ** 2) / 0.8)
REVERSED = dict(ORDERED, s21_max_db=6.0, gain_range_db=-15.0)

# matched 20 dB pad in every word: K = (1 + a^4) / (2 a^2) with a = 0.1
PAD = dict(s21_max_db=-20.0, gain_range_db=0.0, phase_rms_deg=0.0, s11_max_db=-60.0,
           s22_max_db=-60.0, k_min=(1 + 0.1 ** 4) / (2 * 0.1 ** 2))


def ordered_word(word):
    f = FREQUENCY / 1e9
    sign = 1 if word % 2 == 0 else -1
    offset = np.full(f.shape, 3.0)
    offset[f == 62] = 4.0
    offset[f == 80] = 10.0
    phase = np.radians(-10.0 * f + sign * offset)
    s21 = 10 ** ((6 + word) / 20) * np.exp(1j * phase)
    s11 = np.full(f.shape, 0.1, dtype=complex)
    s22 = np.full(f.shape, 0.1 * np.exp(0.3j))
    s12 = np.full(f.shape, 1e-3 * np.exp(0.7j))
    if word == 4:
        s11[f == 58] = 10 ** (-10 / 20) * np.exp(-1.0j)
    if word == 2:
        s11[f == 30] = 10 ** (-1 / 20)
    if word == 11:
        s22[f == 63] = 10 ** (-8 / 20) * np.exp(2.0j)
    if word == 7:
        at = f == 90
        s11[at], s22[at], s21[at], s12[at] = 1e-3, 1e-3, 2.0, 0.2
    return s11, s21, s12, s22


def pad_word(word):
    shape = FREQUENCY.shape
    s21 = np.full(shape, 0.1 * np.exp(-0.5j))
    return np.full(shape, 1e-3 + 0j), s21, s21.copy(), np.full(shape, 1e-3 + 0j)


def write_word(folder, word, parameters):
    columns = []
    for vector in parameters:
        columns += [FREQUENCY, vector.real, vector.imag]
    np.savetxt(os.path.join(folder, f"sparam_word{word:02d}.txt"), np.column_stack(columns), fmt="%.10e")


def write_case(folder, name):
    os.makedirs(folder, exist_ok=True)
    for word in range(16):
        if name == "ordered":
            parameters = ordered_word(word)
        elif name == "reversed":
            parameters = ordered_word(15 - word)
        elif name == "pad":
            parameters = pad_word(word)
        else:
            raise ValueError(name)
        write_word(folder, word, parameters)
