"""Frequency planner for square-wave heterodyne excitation."""

from dataclasses import dataclass

import numpy as np

HIGHEST_HARMONIC = 21
SPEC_GUARD_HZ = 200.0


@dataclass(frozen=True)
class Plan:
    f_low: float
    f_high: float
    f_down: float

    @property
    def lo(self):
        return self.f_high + self.f_down


@dataclass(frozen=True)
class Conflict:
    product: str
    frequency: float
    bin_name: str
    distance: float


def odd_orders(highest=HIGHEST_HARMONIC):
    return np.arange(1, highest + 1, 2)


def product_table(plan, highest=HIGHEST_HARMONIC, max_frequency=None):
    """Every tone that reaches the modulator, as (names, frequencies).

    The direct path carries the odd harmonics of both excitations. The mixer carries them too,
    each moved by every odd harmonic of the LO. max_frequency drops the excitation harmonics that
    the TIA no longer passes; the LO harmonics are limited by order alone, because the mixer
    switches hard.
    """
    orders = odd_orders(highest)
    names, frequencies = [], []
    for name, frequency in (("f_L", plan.f_low), ("f_H", plan.f_high)):
        m = orders if max_frequency is None else orders[orders * frequency <= max_frequency]
        harmonics = m * frequency
        names += [f"{k}*{name}" for k in m]
        frequencies.append(harmonics)
        n = orders[:, None]
        difference = np.abs(n * plan.lo - harmonics[None, :])
        total = n * plan.lo + harmonics[None, :]
        for row, k in enumerate(orders):
            names += [f"|{k}*LO-{j}*{name}|" for j in m] + [f"{k}*LO+{j}*{name}" for j in m]
            frequencies += [difference[row], total[row]]
    names += [f"{k}*LO" for k in orders]
    frequencies.append(orders * plan.lo)
    return names, np.concatenate(frequencies)


WANTED = {("1*f_L", "f_L"), ("|1*LO-1*f_H|", "f_HD")}


def conflicts(plan, guard_hz=SPEC_GUARD_HZ, highest=HIGHEST_HARMONIC, max_frequency=None):
    """Products other than the wanted ones that fall within guard_hz of a bin."""
    if not (plan.f_low > 0 and plan.f_high > 0 and plan.f_down > 0 and guard_hz > 0):
        raise ValueError(f"a plan needs positive frequencies and guard: {plan}, {guard_hz}")
    if highest < 1 or (max_frequency is not None and max_frequency <= 0):
        raise ValueError(f"a check needs a positive order and bandwidth: {highest}, {max_frequency}")
    names, frequencies = product_table(plan, highest, max_frequency)
    found = []
    for bin_name, centre in (("DC", 0.0), ("f_L", plan.f_low), ("f_HD", plan.f_down)):
        distance = np.abs(frequencies - centre)
        for index in np.flatnonzero(distance < guard_hz):
            if (names[index], bin_name) not in WANTED:
                found.append(Conflict(names[index], float(frequencies[index]), bin_name,
                                      float(distance[index])))
    return found


def accepts(plan, guard_hz=SPEC_GUARD_HZ, highest=HIGHEST_HARMONIC, max_frequency=None):
    return not conflicts(plan, guard_hz, highest, max_frequency)


def bench_plan(clock_hz, record_clocks, low_bin, down_bin, f_high):
    """A plan whose f_L and f_HD sit exactly on bins of the lock-in record."""
    bin_hz = clock_hz / record_clocks
    return Plan(low_bin * bin_hz, f_high, down_bin * bin_hz), bin_hz
