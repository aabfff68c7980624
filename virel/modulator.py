"""Fourth-order error-feedback modulator and data-weighted averaging."""

import numpy as np

UNITS = 32

# Noise transfer function 1 - 3.8689 z^-1 + 5.7399 z^-2 - 3.8689 z^-3 + z^-4, with the
# shift-and-add coefficients of Nonlinearity Correction for Multibit Delta-Sigma DACs, Section II-D.
OUTER = 4 - 1 / 8 - 1 / 128 + 1 / 512
INNER = 4 + 2 - 1 / 4 - 1 / 64 - 1 / 256 + 1 / 512
NTF = (1.0, -OUTER, INNER, -OUTER, 1.0)


def error_feedback(signal, table=None):
    """Output codes 0..32 for a signal in LSB about mid-scale, with an optional table of unit
    errors in LSB subtracted inside the loop (table[i] is unit i's error)."""
    history = np.zeros(len(NTF) - 1)
    codes = np.zeros(len(signal), dtype=int)
    pointer = 0
    for index, value in enumerate(signal):
        wanted = UNITS / 2 + value + np.dot(NTF[1:], history)
        code = int(np.clip(np.round(wanted), 0, UNITS))
        actual = float(code)
        if table is not None:
            chosen = (pointer + np.arange(code)) % UNITS
            actual += float(np.sum(np.asarray(table)[chosen]))
            pointer = (pointer + code) % UNITS
        history = np.concatenate(([actual - wanted], history[:-1]))
        codes[index] = code
    return codes


def dwa_selects(codes):
    """Unit selects for each code: data-weighted averaging rotates a pointer by each code."""
    selects = np.zeros((len(codes), UNITS), dtype=int)
    pointer = 0
    for index, code in enumerate(codes):
        selects[index, (pointer + np.arange(code)) % UNITS] = 1
        pointer = (pointer + code) % UNITS
    return selects


def sine(samples, amplitude_dbfs, cycles, length):
    """A sine of cycles periods over length samples, in LSB about mid-scale."""
    amplitude = UNITS / 2 * 10 ** (amplitude_dbfs / 20)
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / length)
