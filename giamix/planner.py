"""Frequency planner for square-wave heterodyne excitation."""

from dataclasses import dataclass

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
    return range(1, highest + 1, 2)


def products(plan, highest=HIGHEST_HARMONIC):
    """Every tone that reaches the modulator, with its name.

    The direct path carries the odd harmonics of both excitations. The mixer
    carries them too, each moved by every odd harmonic of the LO.
    """
    excitations = {"f_L": plan.f_low, "f_H": plan.f_high}
    for name, frequency in excitations.items():
        for m in odd_orders(highest):
            yield f"{m}*{name}", m * frequency
    for n in odd_orders(highest):
        yield f"{n}*LO", n * plan.lo
        for name, frequency in excitations.items():
            for m in odd_orders(highest):
                yield f"|{n}*LO-{m}*{name}|", abs(n * plan.lo - m * frequency)
                yield f"{n}*LO+{m}*{name}", n * plan.lo + m * frequency


WANTED = {("1*f_L", "f_L"), ("|1*LO-1*f_H|", "f_HD")}


def conflicts(plan, guard_hz=SPEC_GUARD_HZ, highest=HIGHEST_HARMONIC):
    """Products other than the wanted ones that fall within guard_hz of a bin."""
    if not (plan.f_low > 0 and plan.f_high > 0 and plan.f_down > 0 and guard_hz > 0):
        raise ValueError(f"a plan needs positive frequencies and guard: {plan}, {guard_hz}")
    bins = {"DC": 0.0, "f_L": plan.f_low, "f_HD": plan.f_down}
    found = []
    for product, frequency in products(plan, highest):
        for bin_name, centre in bins.items():
            if (product, bin_name) in WANTED:
                continue
            distance = abs(frequency - centre)
            if distance < guard_hz:
                found.append(Conflict(product, frequency, bin_name, distance))
    return found


def accepts(plan, guard_hz=SPEC_GUARD_HZ, highest=HIGHEST_HARMONIC):
    return not conflicts(plan, guard_hz, highest)


def bench_plan(clock_hz, record_clocks, low_bin, down_bin, f_high):
    """A plan whose f_L and f_HD sit exactly on bins of the lock-in record."""
    bin_hz = clock_hz / record_clocks
    return Plan(low_bin * bin_hz, f_high, down_bin * bin_hz), bin_hz
