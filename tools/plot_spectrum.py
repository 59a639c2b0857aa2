#!/usr/bin/env python3
"""Spectrum of the impedance testbench bitstream, for the README figure."""

import argparse
import os

import matplotlib
import numpy as np

from giamix import design, dout, impedance, lockin

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", help="run folder of the impedance bench (holds run.sp and dout.txt)")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--out", default="doc/figures/impedance_spectrum.png")
    parser.add_argument("--label", required=True, help="the run that made the data, printed on the plot")
    args = parser.parse_args()

    plan = impedance.read_plan(os.path.join(args.run_dir, "run.sp"))
    lead_in, record = int(plan["lead_in"]), int(plan["record"])
    bits = dout.read_bits(os.path.join(args.run_dir, "dout.txt"), args.vdd, check_from=lead_in)
    levels = lockin.to_levels(bits[lead_in:lead_in + record])

    # HANN SPECTRUM IN DBFS
    window = lockin.hann(record)
    spectrum = np.abs(np.fft.rfft(levels * window)) * 2 / window.sum()
    frequency = np.fft.rfftfreq(record, 1 / design.CLOCK_HZ)
    level_db = 20 * np.log10(np.maximum(spectrum, 1e-9))

    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    axes.semilogx(frequency[1:] / 1e3, level_db[1:], ".-", lw=0.6, ms=2, color="black")
    for name, value in (("f_L", plan["f_low"]), ("f_HD", plan["f_down"]), ("LO", plan["f_high"] + plan["f_down"])):
        axes.axvline(value / 1e3, color="tab:red", lw=0.6, ls="--")
        axes.text(value / 1e3, -106, name, rotation=90, va="bottom", ha="right", fontsize=8)
    axes.axvspan(frequency[1] / 1e3, 40, color="0.9", lw=0)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel(f"dBFS, Hann, {record} clocks")
    axes.set_ylim(-110, 10)
    axes.set_title(args.label, fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
