import numpy as np
import pytest

from giamix import tone

COUNT = 8192
TONE_BIN = 9
BAND_BINS = 32


def record(hd2_dbc, hd3_dbc, amplitude=0.5):
    n = np.arange(COUNT)
    phase = 2 * np.pi * TONE_BIN * n / COUNT
    return amplitude * (np.sin(phase + 0.3) + 10 ** (hd2_dbc / 20) * np.sin(2 * phase)
                        + 10 ** (hd3_dbc / 20) * np.sin(3 * phase + 1.0))


@pytest.mark.parametrize("hd2, hd3", [(-60.0, -70.0), (-70.0, -60.0)])
def test_known_harmonics_in_both_orders(hd2, hd3):
    result = tone.figures(record(hd2, hd3), TONE_BIN, BAND_BINS)
    assert result["hd2_dbc"] == pytest.approx(hd2, abs=0.01)
    assert result["hd3_dbc"] == pytest.approx(hd3, abs=0.01)
    assert result["sndr_db"] == pytest.approx(-10 * np.log10(1e-6 + 1e-7), abs=0.01)


def test_harmonic_outside_the_band_is_left_out():
    # the third harmonic sits on bin 27, inside 32 bins, but not inside 20
    inside = tone.figures(record(-90.0, -60.0), TONE_BIN, BAND_BINS)["sndr_db"]
    outside = tone.figures(record(-90.0, -60.0), TONE_BIN, 20)["sndr_db"]
    assert inside == pytest.approx(60.0, abs=0.05) and outside > 85.0


def test_white_noise_gives_the_expected_sndr():
    noise = np.random.default_rng(7).normal(0.0, 1e-3, COUNT)
    band = 400
    expected = 10 * np.log10(0.125 / (1e-6 * (band - 2 * tone.LOBE - 1 - tone.LOBE) / (COUNT / 2)))
    result = tone.figures(record(-200.0, -200.0) + noise, TONE_BIN, band)
    assert result["sndr_db"] == pytest.approx(expected, abs=0.3)


@pytest.mark.parametrize("tone_bin, band", [(2, 32), (4, 32), (9, 8), (3000, 4000)])
def test_tone_that_does_not_fit_fails(tone_bin, band):
    with pytest.raises(ValueError):
        tone.figures(record(-60.0, -70.0), tone_bin, band)


def test_plan_without_tone_fails(cases):
    with pytest.raises(ValueError):
        tone.read_tone_plan(cases / "plan_deck.sp")


def test_tone_plan_is_read(cases):
    plan = tone.read_tone_plan(cases / "tone_deck.sp")
    assert plan["tone_bin"] == 9 and plan["record"] == 8192 and plan["band"] == 40000
