"""Modulator decisions from the dout waveform, read where the sequencer reads them."""

import glob
import os
import re
import sys

import numpy as np

from giamix import design

PERIOD = 1 / design.CLOCK_HZ
RISE_START = PERIOD / 2          # clk pin edges of benches/common/supplies.spice
FALL_START = PERIOD - 0.5e-9
READ_BEFORE_RISE = 0.1e-9
RESOLVED = 0.3                   # share of vdd from the threshold that counts as a settled level


class LostDecision(ValueError):
    """dout changed, or was unsettled, between the falling edge and the next rising edge."""


def read_waveform(path):
    """Time and voltage columns of an ngspice wrdata file, at the simulator's own time points."""
    if not os.path.exists(path):
        raise FileNotFoundError(f"{path}: no dout waveform written")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: {len(fields)} columns, 2 expected")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number row: {line.strip()!r}") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: no waveform rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return data[:, 0], data[:, 1]


def first_clock(start):
    """Index of the first clock that rises at or after start."""
    return max(0, int(np.ceil((start - RISE_START) / PERIOD - 1e-9)))


def decisions(time, volts, vdd, start=0.0, stop=None):
    """Bit of each clock whose next rising edge lies inside the waveform, and the lost ones.

    Only clocks that rise at or after start and are read by stop are taken; the indices of the
    lost ones count from the first clock taken.

    Clock k rises at RISE_START + k T. Its bit is read READ_BEFORE_RISE ahead of the next rising
    edge, as the sequencer reads it, and again where clk starts to fall. A bit that differs
    between the two reads, or sits within RESOLVED of the threshold at either, is lost.
    """
    stop = time[-1] if stop is None else min(stop, time[-1])
    first = first_clock(start)
    clocks = int(np.floor((stop - RISE_START + READ_BEFORE_RISE) / PERIOD)) - first
    if clocks < 1:
        raise ValueError("the waveform holds no whole clock")
    index = np.arange(first, first + clocks)
    at_read = np.interp(RISE_START + (index + 1) * PERIOD - READ_BEFORE_RISE, time, volts)
    at_fall = np.interp(FALL_START + index * PERIOD, time, volts)
    threshold = vdd / 2
    bits = (at_read > threshold).astype(np.int8)
    unsettled = (np.abs(at_read - threshold) < RESOLVED * vdd) | (np.abs(at_fall - threshold) < RESOLVED * vdd)
    changed = (at_fall > threshold) != (at_read > threshold)
    return bits, np.flatnonzero(unsettled | changed)


def read_bits(path, vdd, start=0.0, stop=None, check_from=0):
    """Bits of the dout waveform in path; raises LostDecision on a lost decision.

    Only decisions from the check_from-th clock taken on are checked, so a record's lead-in
    can be read without being judged.
    """
    time, volts = read_waveform(path)
    bits, lost = decisions(time, volts, vdd, start, stop)
    lost = lost[lost >= check_from]
    if len(lost):
        first = lost[0] + first_clock(start)
        raise LostDecision(f"{path}: {len(lost)} lost decisions, the first at clock {first} "
                           f"(rising edge at {(RISE_START + first * PERIOD) * 1e6:.4f} us)")
    return bits


def window_of(deck_path):
    """The deck's decisions_from and decisions_to, where it sets them; else the whole run."""
    values = {}
    if os.path.exists(deck_path):
        with open(deck_path) as handle:
            for line in handle:
                if line.lower().startswith(".param"):
                    for name, value in re.findall(r"(decisions_from|decisions_to)\s*=\s*(\S+)", line):
                        values[name] = float(value)
    return values.get("decisions_from", 0.0), values.get("decisions_to")


def main(run_dir):
    """Checks every dout waveform of a run folder and prints the decisions that it read.

    A deck whose modulator runs only part of the time gives the window as the .param values
    decisions_from and decisions_to.
    """
    paths = sorted(glob.glob(os.path.join(run_dir, "dout*.txt")))
    if not paths:
        raise FileNotFoundError(f"{run_dir}: no dout waveform written")
    vdd = float(os.environ["SIGNOFF_VDD"])
    window = window_of(os.path.join(run_dir, "run.sp"))
    total = 0
    for path in paths:
        total += len(read_bits(path, vdd, *window))
    print(f"decisions_read = {total}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    except (OSError, ValueError, KeyError) as error:
        print(f"dout: {error}", file=sys.stderr)
        sys.exit(1)
