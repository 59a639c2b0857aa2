"""Ideal second-order modulator for lock-in tests: NTF (1 - z^-1)^2 by error feedback."""

import numpy as np


def bitstream(signal):
    last_error = older_error = 0.0
    bits = np.empty(len(signal), dtype=np.int8)
    for index, value in enumerate(signal):
        wanted = value - 2 * last_error + older_error
        level = 1.0 if wanted >= 0 else -1.0
        older_error, last_error = last_error, level - wanted
        bits[index] = level > 0
    return bits
