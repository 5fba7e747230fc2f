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


def mu_of(s11, s21, s12, s22):
    """Edwards-Sinsky mu of one point, written out for the expected values."""
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * s11.conjugate()) + abs(s12 * s21))


# mu is lowest at word 11, 63 GHz, where S22 is -8 dB and S21 is 17 dB at -630 - 3 degrees
ORDERED = dict(s21_max_db=21.0, gain_range_db=15.0, phase_rms_deg=4.0, s11_max_db=-10.0,
               s22_max_db=-8.0, k_min=(1 - 2e-6 + (0.4 - 1e-6) ** 2) / 0.8,
               mu_min=mu_of(0.1 + 0j, 10 ** (17 / 20) * np.exp(1j * np.radians(-633.0)),
                            1e-3 * np.exp(0.7j), 10 ** (-8 / 20) * np.exp(2.0j)))
REVERSED = dict(ORDERED, s21_max_db=6.0, gain_range_db=-15.0)

# matched 20 dB pad in every word: K = (1 + a^4) / (2 a^2) with a = 0.1,
# mu = (1 - m^2) / (m |1 - m^2 + a^2 e^-j| + a^2) with m = 0.001
PAD = dict(s21_max_db=-20.0, gain_range_db=0.0, phase_rms_deg=0.0, s11_max_db=-60.0,
           s22_max_db=-60.0, k_min=(1 + 0.1 ** 4) / (2 * 0.1 ** 2),
           mu_min=(1 - 1e-6) / (1e-3 * abs(1 - 1e-6 + 0.01 * np.exp(-1j)) + 0.01))

# mu cases: S11 is 1e-4, so mu = 1 / (|S22| + |S12 S21|) within 1e-4, 4 in every word except two points,
# 1.25 (S22 0.5, S12 S21 0.3) and 1.6667 (S22 0.4, S12 S21 0.2); with the ports swapped
# the worst point would read 0.75 / 0.45 = 1.6667 instead
MU_LOW = 1.25
MU_POINTS = {"mu_early": ((3, 20, 0.5, 0.6), (12, 95, 0.4, 0.4)),
             "mu_late": ((12, 95, 0.5, 0.6), (3, 20, 0.4, 0.4))}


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


def mu_word(word, points):
    f = FREQUENCY / 1e9
    s11 = np.full(f.shape, 1e-4 + 0j)
    s21 = np.full(f.shape, 0.5 * np.exp(-1.2j))
    s12 = np.full(f.shape, 0.1 * np.exp(0.4j))
    s22 = np.full(f.shape, 0.2 * np.exp(0.9j))
    for point_word, frequency, reflection, reverse in points:
        if word == point_word:
            at = f == frequency
            s22[at] = reflection * np.exp(0.9j)
            s12[at] = reverse * np.exp(0.4j)
    return s11, s21, s12, s22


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
        elif name in MU_POINTS:
            parameters = mu_word(word, MU_POINTS[name])
        else:
            raise ValueError(name)
        write_word(folder, word, parameters)
