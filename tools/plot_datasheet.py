#!/usr/bin/env python3
"""Datasheet plots from recorded runs: SNDR against level, |Z| error, self-test spread, TIA loop."""

import argparse
import csv
import pathlib
import textwrap

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


def finish(figure, axis, label, out):
    axis.grid(True, which="both", alpha=0.3)
    wrapped = textwrap.fill(label, 95)
    figure.text(0.01, 0.01, wrapped, fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.03 + 0.025 * wrapped.count("\n"), 1, 1))
    figure.savefig(out, dpi=110)
    print(f"wrote {out}")


def read_csv(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path}: no rows")
    return {key: np.array([float(row[key]) for row in rows]) for key in rows[0]}


def sndr_levels(runs, label, out):
    figure, axis = plt.subplots(figsize=(5.5, 3.6))
    for corner in CORNERS:
        data = read_csv(runs / corner / "sndr_levels.csv")
        axis.plot(data["level_dbfs"], data["sndr_db"], marker="o", markersize=3, label=corner)
    axis.axhline(78, color="0.5", linestyle="--", linewidth=0.8)
    axis.set_xlabel("tone level (dBFS of +-10 uA)")
    axis.set_ylabel("SNDR in 40 kHz (dB)")
    axis.set_title("SNDR against level, 10.16 kHz tone, model with TIA noise")
    axis.legend()
    finish(figure, axis, label, out)


def z_error(runs, label, out):
    figure, axis = plt.subplots(figsize=(5.5, 3.6))
    for corner in CORNERS:
        data = read_csv(runs / corner / "z_sweep.csv")
        axis.semilogx(data["sample_ohm"], data["zh_error_pct"], marker="o", markersize=3, label=corner)
    axis.set_xlabel("|Z| of the resistive sample (ohm)")
    axis.set_ylabel("|Z(f_H)| error (%)")
    axis.set_title("|Z(f_H)| error against |Z| at 201.457 kHz")
    axis.legend()
    finish(figure, axis, label, out)


def selftest_spread(bench_dir, label, out):
    """Count errors that each sample of the selftest_mismatch bench printed, by corner."""
    counts, stopped = {}, {}
    for log in sorted(pathlib.Path(bench_dir).glob("*_sample_*/command.log")):
        corner = log.parent.name.split("_sample_")[0]
        values = [float(line.split("=")[1]) for line in log.read_text().splitlines()
                  if line.startswith("count_error =")]
        if values:
            counts.setdefault(corner, []).extend(values)
        else:
            stopped[corner] = stopped.get(corner, 0) + 1
    if not counts:
        raise ValueError(f"{bench_dir}: no sample printed a count_error")
    figure, axis = plt.subplots(figsize=(5.5, 3.6))
    bins = np.arange(-5, 5.25, 0.25)
    for corner in CORNERS:
        if corner in counts:
            axis.hist(counts[corner], bins=bins, alpha=0.6,
                      label=f"{corner}: {len(counts[corner])} values, {stopped.get(corner, 0)} samples stopped")
    axis.axvline(-5, color="0.5", linestyle="--", linewidth=0.8)
    axis.axvline(5, color="0.5", linestyle="--", linewidth=0.8)
    axis.set_xlabel("count error against the drawn prediction (counts)")
    axis.set_ylabel("values")
    axis.set_title("Self-test count error over mismatch samples, model")
    axis.legend(fontsize=7)
    finish(figure, axis, label, out)


def tia_loop(run_dirs, label, out):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(5.5, 4.6), sharex=True)
    for run_dir in run_dirs:
        path = pathlib.Path(run_dir) / "loop_gain.txt"
        data = np.loadtxt(path)
        if data.ndim != 2 or data.shape[1] < 3:
            raise ValueError(f"{path}: expected frequency, gain and phase columns")
        name = pathlib.Path(run_dir).name
        gain_axis.semilogx(data[:, 0], data[:, 1], label=name)
        phase_axis.semilogx(data[:, 0], data[:, -1], label=name)
    gain_axis.axhline(0, color="0.5", linewidth=0.8)
    gain_axis.set_ylabel("loop gain (dB)")
    gain_axis.set_title("TIA loop gain into the Randles cell")
    gain_axis.legend(fontsize=7)
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    gain_axis.grid(True, which="both", alpha=0.3)
    finish(figure, phase_axis, label, out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=("sndr_levels", "z_error", "selftest_spread", "tia_loop"))
    parser.add_argument("inputs", nargs="+", help="model run folder, selftest_mismatch bench folder or tia_loop run folders")
    parser.add_argument("--label", required=True, help="the run that made the data, printed on the plot")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    if args.plot == "sndr_levels":
        sndr_levels(pathlib.Path(args.inputs[0]), args.label, args.out)
    elif args.plot == "z_error":
        z_error(pathlib.Path(args.inputs[0]), args.label, args.out)
    elif args.plot == "selftest_spread":
        selftest_spread(args.inputs[0], args.label, args.out)
    else:
        tia_loop(args.inputs, args.label, args.out)


if __name__ == "__main__":
    main()
