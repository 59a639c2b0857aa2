"""Drawn values and bench settings that the nominal gains are computed from."""

import math

CLOCK_HZ = 10.24e6
VCM = 0.9
VREFP = 1.3
VREFN = 0.5

RF = 40e3           # two 20 kOhm units
CF = 2e-12
RTEST = 80e3        # four 20 kOhm units
RIN = 10e3
RMIX = 50e3
RDAC1 = 13e3

MIXER_GAIN = 2 / math.pi   # square-wave LO, fundamental product at f_H - LO


def feedback_impedance(frequency):
    """Rf parallel Cf, the TIA transimpedance magnitude at frequency."""
    return RF / math.hypot(1.0, 2 * math.pi * frequency * RF * CF)


def dac_current():
    """Differential DAC1 current that a +-1 bit average balances."""
    return (VREFP - VREFN) / RDAC1


def direct_gain(frequency):
    """Bit average per ampere into WE through the direct path."""
    return feedback_impedance(frequency) / RIN / dac_current()


def mixer_gain(frequency):
    """Bit average at f_HD per ampere at f_H into WE through the mixer path."""
    return MIXER_GAIN * feedback_impedance(frequency) / RMIX / dac_current()


def selftest_prediction(mixer_sign=+1, count_clocks=128):
    """Count difference of the self-test with lo held high (+1) or low (-1)."""
    path = 1 / RIN + mixer_sign / RMIX
    return count_clocks * RF * RDAC1 * path / (2 * RTEST)
