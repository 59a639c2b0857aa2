"""Clock-by-clock comparison of a whole-chip run against the same run at half the step."""

import argparse
import os
import sys

import numpy as np

from giamix import design, dout

COLUMNS = ("dout", "dac1p", "dac1n", "vg1p", "vg1n", "x2p", "x2n")
EDGE_WINDOW = 10e-9          # after each rising clk edge
DAC_MIDDLE = (design.VREFP + design.VREFN) / 2
DECISION_MARGIN = 1e-3       # comparator input beyond which a decision must follow its sign


def read_run(path):
    """Time and the COLUMNS vectors from an ngspice wrdata file (a time column before each)."""
    if not os.path.exists(path):
        raise FileNotFoundError(f"{path}: no waveform written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if data.shape[1] != 2 * len(COLUMNS):
        raise ValueError(f"{path}: {data.shape[1]} columns, {2 * len(COLUMNS)} expected")
    if len(data) < 2 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: too few rows, or a value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0) or np.any(data[:, 0::2] != time[:, None]):
        raise ValueError(f"{path}: time columns disagree or run backwards")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(COLUMNS)}


def edge_times(time, values, first, count):
    """Time from each rising clk edge to the dac1p crossing of the references' middle, or nan."""
    delays = np.full(count, np.nan)
    for offset in range(count):
        rise = dout.RISE_START + (first + offset) * dout.PERIOD
        inside = (time >= rise) & (time <= rise + EDGE_WINDOW)
        t, level = time[inside], values["dac1p"][inside] - DAC_MIDDLE
        crossing = np.flatnonzero(np.sign(level[:-1]) != np.sign(level[1:]))
        if len(crossing):
            j = crossing[0]
            delays[offset] = t[j] - level[j] * (t[j + 1] - t[j]) / (level[j + 1] - level[j]) - rise
    return delays


def dac1_charges(time, values, first, count, rdac1=design.RDAC1):
    """Differential DAC1 charge into the first integrator over each clock, edge to edge."""
    current = ((values["dac1p"] - values["vg1p"]) - (values["dac1n"] - values["vg1n"])) / rdac1
    cumulative = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    edges = dout.RISE_START + (first + np.arange(count + 1)) * dout.PERIOD
    return np.diff(np.interp(edges, time, cumulative))


def wrong_decisions(time, values, vdd, first, count, margin=DECISION_MARGIN):
    """Clocks whose bit disagrees with the sign of x2p - x2n at the rising clk edge, beyond margin.

    The comparator's inputs are crossed at the top level, so dout is 1 when x2n is above x2p.
    """
    bits, _ = dout.decisions(time, values["dout"], vdd)
    clocks = np.arange(first, min(first + count, len(bits)))
    state = np.interp(dout.RISE_START + clocks * dout.PERIOD, time, values["x2p"] - values["x2n"])
    judged = np.abs(state) > margin
    return int(np.sum(judged & ((bits[clocks] == 1) != (state < 0))))


def compare(run, half, first, vdd):
    """Figures of run against half over the clocks from first while their decisions agree."""
    time_run, values_run = run
    time_half, values_half = half
    end = min(time_run[-1], time_half[-1])
    bits_run, _ = dout.decisions(time_run, values_run["dout"], vdd, stop=end)
    bits_half, _ = dout.decisions(time_half, values_half["dout"], vdd, stop=end)
    differ = np.flatnonzero(bits_run[first:] != bits_half[first:])
    count = int(differ[0]) if len(differ) else len(bits_run) - first
    if count < 1:
        raise ValueError(f"the decisions differ from clock {first} on")
    edges_run = edge_times(time_run, values_run, first, count)
    edges_half = edge_times(time_half, values_half, first, count)
    if not np.array_equal(np.isnan(edges_run), np.isnan(edges_half)):
        raise ValueError("the two runs switch the DAC in different clocks")
    switched = ~np.isnan(edges_run)
    edge_error = (edges_run - edges_half)[switched]
    charge_error = dac1_charges(time_run, values_run, first, count) - dac1_charges(time_half, values_half, first, count)
    return {
        "clocks_compared": count,
        "edges_compared": int(switched.sum()),
        "edge_delay_mean_ns": float(np.mean(edges_run[switched]) * 1e9) if switched.any() else float("nan"),
        "edge_error_rms_ps": float(np.sqrt(np.mean(edge_error ** 2)) * 1e12) if switched.any() else float("nan"),
        "edge_error_max_ps": float(np.max(np.abs(edge_error)) * 1e12) if switched.any() else float("nan"),
        "charge_error_rms_fc": float(np.sqrt(np.mean(charge_error ** 2)) * 1e15),
        "charge_error_max_fc": float(np.max(np.abs(charge_error)) * 1e15),
        "wrong_decisions_run": wrong_decisions(time_run, values_run, vdd, first, len(bits_run) - first),
        "wrong_decisions_half": wrong_decisions(time_half, values_half, vdd, first, len(bits_half) - first),
        "points_per_clock_run": len(time_run) / (time_run[-1] / dout.PERIOD),
        "points_per_clock_half": len(time_half) / (time_half[-1] / dout.PERIOD),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="wrdata file of the deck as it stands")
    parser.add_argument("half", help="wrdata file of the same deck at half the step")
    parser.add_argument("--first", type=int, default=64, help="first clock that differs in step")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    figures = compare(read_run(args.run), read_run(args.half), args.first, args.vdd)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"halfstep: {error}", file=sys.stderr)
        sys.exit(1)
