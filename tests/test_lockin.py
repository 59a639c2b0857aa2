import numpy as np
import pytest

from giamix import lockin
from modulator import bitstream

CLOCK_HZ = 10.24e6
LEAD_IN = 256
RECORD = 2048
BIN_HZ = CLOCK_HZ / RECORD
F_LOW = 6 * BIN_HZ
F_DOWN = 4 * BIN_HZ
AMPLITUDE = 0.0072      # share of the DAC range at f_HD
PHASE = 0.7


def synthetic(dc=0.05, amplitude=AMPLITUDE, phase=PHASE, low=0.0376):
    time = (np.arange(LEAD_IN + RECORD) - LEAD_IN) / CLOCK_HZ
    signal = (dc + amplitude * np.cos(2 * np.pi * F_DOWN * time + phase)
              + low * np.cos(2 * np.pi * F_LOW * time - 1.1))
    return bitstream(signal)


def test_windowed_lock_in_recovers_amplitude_and_phase():
    tones = lockin.measure(synthetic(), CLOCK_HZ, LEAD_IN, RECORD, [0.0, F_LOW, F_DOWN])
    assert abs(tones[F_DOWN]) == pytest.approx(AMPLITUDE, rel=2e-3)
    assert np.angle(tones[F_DOWN]) == pytest.approx(PHASE, abs=0.01)
    assert abs(tones[F_LOW]) == pytest.approx(0.0376, rel=2e-3)
    assert np.angle(tones[F_LOW]) == pytest.approx(-1.1, abs=0.01)
    assert tones[0.0].real == pytest.approx(0.05, abs=1e-4)


def test_rectangular_sum_misses_the_same_tone():
    bits = synthetic()
    error = abs(lockin.rectangular(bits, CLOCK_HZ, LEAD_IN, RECORD, F_DOWN)) / AMPLITUDE - 1
    assert abs(error) > 2e-3


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_factor_of_two_is_seen(scale):
    tones = lockin.measure(synthetic(amplitude=scale * AMPLITUDE), CLOCK_HZ, LEAD_IN, RECORD, [F_DOWN])
    assert abs(tones[F_DOWN]) == pytest.approx(scale * AMPLITUDE, rel=2e-3)
    assert abs(tones[F_DOWN]) != pytest.approx(AMPLITUDE, rel=0.1)


def test_swapped_sign_is_seen():
    plus = lockin.measure(synthetic(dc=0.05), CLOCK_HZ, LEAD_IN, RECORD, [0.0, F_DOWN])
    minus = lockin.measure(synthetic(dc=-0.05, phase=PHASE + np.pi), CLOCK_HZ, LEAD_IN, RECORD, [0.0, F_DOWN])
    assert plus[0.0].real == pytest.approx(0.05, abs=1e-4)
    assert minus[0.0].real == pytest.approx(-0.05, abs=1e-4)
    assert np.angle(minus[F_DOWN] / plus[F_DOWN]) == pytest.approx(np.pi, abs=0.02) or \
        np.angle(minus[F_DOWN] / plus[F_DOWN]) == pytest.approx(-np.pi, abs=0.02)


def test_bit_order_is_one_for_positive():
    assert list(lockin.to_levels([1, 0])) == [1.0, -1.0]


def test_short_bitstream_fails():
    with pytest.raises(ValueError):
        lockin.measure(synthetic()[:RECORD], CLOCK_HZ, LEAD_IN, RECORD, [F_DOWN])


def test_bitstream_file(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("1 0 1\n1\n")
    assert list(lockin.read_bitstream(path)) == [1, 0, 1, 1]


@pytest.mark.parametrize("case", ["garbled_bits.txt", "empty.txt"])
def test_garbled_bitstream_fails(case, cases):
    with pytest.raises(ValueError):
        lockin.read_bitstream(cases / case)


def test_missing_bitstream_fails(tmp_path):
    with pytest.raises(OSError):
        lockin.read_bitstream(tmp_path / "absent.txt")
