"""Impedance from the modulator bitstream of the impedance testbench."""

import math
import os
import re
import sys

from giamix import design, dout, lockin, planner

HIGH_ORDER = 1601
PLAN_KEYS = ("f_low", "f_high", "f_down", "excitation", "sample", "lead_in", "record")


def read_params(deck_path, keys):
    """The named values of a deck's .param lines; every key must be there."""
    values = {}
    with open(deck_path) as handle:
        for line in handle:
            if line.lower().startswith(".param"):
                for name, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)(?=\s|$)", line):
                    values[name.lower()] = float(value)
    missing = [key for key in keys if key not in values]
    if missing:
        raise ValueError(f"{deck_path}: no .param for {', '.join(missing)}")
    return values


def read_plan(deck_path):
    """The bench's frequency plan from its .param lines."""
    return read_params(deck_path, PLAN_KEYS)


def measure(bits, plan, clock_hz=design.CLOCK_HZ):
    """DC current and impedances at f_L and f_H, with the nominal gains."""
    lead_in, record = int(plan["lead_in"]), int(plan["record"])
    f_low, f_high, f_down = plan["f_low"], plan["f_high"], plan["f_down"]
    tones = lockin.measure(bits, clock_hz, lead_in, record, [0.0, f_low, f_down])
    fundamental = 4 / math.pi * plan["excitation"]
    current_low = abs(tones[f_low]) / design.direct_gain(f_low)
    current_high = abs(tones[f_down]) / design.mixer_gain(f_high)
    return {
        "dc_ua": tones[0.0].real / design.direct_gain(0.0) * 1e6,
        "zl_ohm": fundamental / current_low,
        "zh_ohm": fundamental / current_high,
    }


def main(run_dir):
    plan = read_plan(os.path.join(run_dir, "run.sp"))
    bench = planner.Plan(plan["f_low"], plan["f_high"], plan["f_down"])
    bin_hz = design.CLOCK_HZ / plan["record"]
    clashes = (planner.conflicts(bench) + planner.conflicts(bench, guard_hz=2 * bin_hz)
               + planner.conflicts(bench, guard_hz=bin_hz, highest=HIGH_ORDER,
                                   max_frequency=design.CLOCK_HZ / 2))
    if clashes:
        raise ValueError(f"the bench plan is refused: {clashes[0]}")
    for name in ("f_low", "f_down"):
        if abs(plan[name] / bin_hz - round(plan[name] / bin_hz)) > 1e-9:
            raise ValueError(f"{name} = {plan[name]} Hz is not on a bin of {bin_hz} Hz")
    vdd = float(os.environ["SIGNOFF_VDD"])
    # The decimator runs over the lead-in, and decisions are checked from the record on.
    lead_in = int(plan["lead_in"])
    bits = dout.read_bits(os.path.join(run_dir, "dout.txt"), vdd, check_from=lead_in)
    result = measure(bits, plan)
    result["zh_error_pct"] = (result["zh_ohm"] / plan["sample"] - 1) * 100
    result["ratio_error_pct"] = (result["zh_ohm"] / result["zl_ohm"] - 1) * 100
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    except (OSError, ValueError, KeyError) as error:
        print(f"impedance: {error}", file=sys.stderr)
        sys.exit(1)
