"""SNDR, HD2 and HD3 of a tone in the modulator bitstream."""

import os
import sys

import numpy as np

from giamix import design, dout, impedance, lockin

TONE_KEYS = ("tone_bin", "lead_in", "record", "band")
LOBE = 2    # Hann main lobe, bins either side of a coherent tone


def read_tone_plan(deck_path):
    """tone_bin, lead_in, record and band from the deck's .param lines."""
    return impedance.read_params(deck_path, TONE_KEYS)


def figures(levels, tone_bin, band_bins):
    """SNDR in the band and the second and third harmonics, in dB and dBc.

    The tone must sit on bin tone_bin of the record, far enough from DC that its second
    harmonic's lobe does not reach its own. Bins up to LOBE are DC, and each harmonic takes its
    own main lobe.
    """
    count = len(levels)
    if not (2 * LOBE < tone_bin and 3 * tone_bin + LOBE < count // 2 and tone_bin < band_bins < count // 2):
        raise ValueError(f"tone bin {tone_bin} and band {band_bins} do not fit a record of {count}")
    window = lockin.hann(count)
    power = np.abs(np.fft.rfft((levels - np.mean(levels)) * window)) ** 2

    def lobe(centre):
        return power[centre - LOBE:centre + LOBE + 1].sum()

    signal = lobe(tone_bin)
    in_band = power[LOBE + 1:band_bins + 1].sum()
    harmonic_2 = lobe(2 * tone_bin)
    harmonic_3 = lobe(3 * tone_bin)
    return {
        "sndr_db": 10 * np.log10(signal / (in_band - signal)),
        "hd2_dbc": 10 * np.log10(harmonic_2 / signal),
        "hd3_dbc": 10 * np.log10(harmonic_3 / signal),
    }


def main(run_dir):
    plan = read_tone_plan(os.path.join(run_dir, "run.sp"))
    vdd = float(os.environ["SIGNOFF_VDD"])
    lead_in, record = int(plan["lead_in"]), int(plan["record"])
    bits = dout.read_bits(os.path.join(run_dir, "dout.txt"), vdd, check_from=lead_in)
    if len(bits) < lead_in + record:
        raise ValueError(f"{len(bits)} clocks written, {lead_in + record} needed")
    levels = lockin.to_levels(bits[lead_in:lead_in + record])
    band_bins = int(plan["band"] * record / design.CLOCK_HZ)
    for name, value in figures(levels, int(plan["tone_bin"]), band_bins).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    except (OSError, ValueError, KeyError) as error:
        print(f"tone: {error}", file=sys.stderr)
        sys.exit(1)
