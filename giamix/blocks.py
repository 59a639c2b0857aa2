"""Block parameters at one corner for the real-number model, read from the characterisation decks."""

import math
import os
import pathlib
import re
import resource
import sys

from giamix import decks, design

VCM = design.VCM
CLOCK_PERIOD = 1 / design.CLOCK_HZ
DECK_MINUTES = 5

LEVELS = ("0p1mv", "0p3mv", "1mv", "3mv", "10mv", "30mv", "100mv")

PARAMETER_NAMES = (
    "tia_gain", "tia_gbw_hz", "tia_out_high_v", "tia_out_low_v", "tia_offset_v",
    "rf_ohm", "cf_f", "rtest_ohm",
    "test_switch_ohm", "test_switch_high_ohm", "test_switch_low_ohm",
    "test_far_switch_high_ohm", "test_far_switch_low_ohm",
    "tia_noise_current_a_rthz", "tia_noise_voltage_v_rthz", "tia_noise_fit_error_pct",
    "tia_noise_sample_share_pct", "tia_noise_rf_share_pct",
    "tia_noise_sample_thermal_ratio", "tia_noise_rf_thermal_ratio",
    "mixer_ron_ohm", "mixer_ron_lo_high_ohm", "mixer_ron_lo_low_ohm",
    "lo_dead_time_s", "lo_delay_s",
    "rin_ohm", "rmix_ohm", "rdac1_ohm", "c1_f", "r2_ohm", "rdac2_ohm", "c2_f",
    "dac2_pp_s", "dac2_pn_s", "dac2_np_s", "dac2_nn_s",
    "int1_gain", "int1_gbw_hz", "int1_swing_v", "int1_offset_v",
    "int2_gain", "int2_gbw_hz", "int2_swing_v", "int2_offset_v",
    "comparator_offset_v", "comparator_hysteresis_v", "comparator_hysteresis_resolution_v",
    "dac_rise_delay_s", "dac_fall_delay_s", "dac_rise_delay_n_s", "dac_fall_delay_n_s",
    "dac_ron_ohm",
) + tuple(f"dac_{edge}_delay_{level}_s" for level in LEVELS for edge in ("rise", "fall"))

# DECKS
# What each deck must print. Side values are printed for the checks below and do not reach
# the model.
SIDES = {"rin_ohm": ("rin_p_ohm", "rin_n_ohm"), "rmix_ohm": ("rmix_p_ohm", "rmix_n_ohm"),
         "rdac1_ohm": ("rdac1_p_ohm", "rdac1_n_ohm"), "r2_ohm": ("r2_p_ohm", "r2_n_ohm"),
         "c1_f": ("c1_p_f", "c1_n_f"), "c2_f": ("c2_p_f", "c2_n_f")}

AMPLIFIER_FIGURES = ("gain", "gbw_hz", "offset_v", "out_high_v", "out_low_v")

FIGURES = {
    "char_tia": tuple(f"tia_{name}" for name in AMPLIFIER_FIGURES),
    "char_int1": tuple(f"int1_{name}" for name in AMPLIFIER_FIGURES),
    "char_int2": tuple(f"int2_{name}" for name in AMPLIFIER_FIGURES),
    "char_static": (
        "rf_ohm", "rtest_ohm", "test_switch_ohm", "test_switch_high_ohm", "test_switch_low_ohm",
        "test_far_switch_high_ohm", "test_far_switch_low_ohm", "rdac2_ohm",
        "dac2_pp_s", "dac2_pn_s", "dac2_np_s", "dac2_nn_s",
        "mixer_ron_ohm", "mixer_ron_lo_high_ohm", "mixer_ron_lo_low_ohm", "cf_f",
    ) + tuple(SIDES) + tuple(side for pair in SIDES.values() for side in pair),
    "char_noise": tuple(name for name in PARAMETER_NAMES if name.startswith("tia_noise_")),
    "char_lo": ("lo_dead_time_s", "lo_delay_s"),
    "char_comparator": tuple(name for name in PARAMETER_NAMES
                             if name.startswith(("comparator_", "dac_")) and not name.startswith("dac2_")),
}

# Deck parameters of each depth. The model bench takes the full set. A mismatch sample's self-test
# count moves by a count for a 0.1 % change of C1, so the coarser threshold search and step grids
# of its comparator and lo decks lose nothing that the count can see.
FULL = {"char_tia": {}, "char_int1": {}, "char_int2": {}, "char_static": {}, "char_noise": {}, "char_lo": {},
        "char_comparator": {}}
DEPTHS = {"full": FULL,
          "short": dict(FULL, char_lo={"lo_grid_step": "40p"},
                        char_comparator={"threshold_passes": 3, "grid_step": "100p"})}


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed an error."""


# LOG CHECKS

ERROR_LINE = re.compile(
    r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"timestep too small|no such command|is not a valid .* line|^\s*undefined parameter|"
    r"unable to open|^\s*too (few|many) parameters|too many args|from checkvalid|"
    r"\bfailed!\s*$", re.I)


def log_errors(text):
    """Lines of an ngspice log that void its results."""
    return [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]


def read_figures(printed, names, deck):
    """The value of every name from a deck's printed figures, each printed alike wherever it is."""
    values = {}
    for name in names:
        found = printed.get(name)
        if not found:
            raise ValueError(f"{deck}: no value printed for {name}")
        if len(set(found)) > 1:
            raise ValueError(f"{deck}: {name} printed with different values: {', '.join(map(str, found))}")
        if not math.isfinite(found[0]):
            raise ValueError(f"{deck}: {name} = {found[0]} is not finite")
        values[name] = found[0]
    return values


def run_deck(path, names, header, netlist, work_dir, params=None):
    """The figures that a deck prints for names, run through signoff's header and netlist."""
    name = pathlib.Path(path).stem
    try:
        printed = decks.run(path, header, netlist, work_dir, name, DECK_MINUTES * 60, params)
    except RuntimeError as error:
        raise SimulationError(str(error)) from None
    errors = log_errors((pathlib.Path(work_dir) / f"{name}.log").read_text())
    if errors:
        raise SimulationError(f"{name}: {errors[0]}")
    return read_figures(printed, names, name)


# PARAMETERS

def parameters(figures):
    """The model's parameter set from the figures of every deck."""
    params = {name: figures[name] for name in PARAMETER_NAMES if name in figures}
    for stage in ("int1", "int2"):
        params[f"{stage}_swing_v"] = min(figures[f"{stage}_out_high_v"], -figures[f"{stage}_out_low_v"])
    missing = [name for name in PARAMETER_NAMES if name not in params]
    if missing:
        raise ValueError(f"no value for {', '.join(missing)}")
    return params


DRAWN = {"rf_ohm": design.RF, "rtest_ohm": design.RTEST, "cf_f": design.CF, "rin_ohm": design.RIN,
         "rmix_ohm": design.RMIX, "rdac1_ohm": design.RDAC1, "r2_ohm": 89.4e3, "rdac2_ohm": 210.9e3,
         "c1_f": 31.9e-12, "c2_f": 4.0e-12}


def check_sides(figures):
    """Raise where the two sides of an integrator network differ by more than 5 %."""
    problems = []
    for name, (positive, negative) in SIDES.items():
        if abs(figures[positive] / figures[negative] - 1) > 0.05:
            problems.append(f"{name}: {figures[positive]:.6g} on the p side, {figures[negative]:.6g} on the n side")
    if problems:
        raise ValueError("; ".join(problems))


def check_physical(params):
    """Raise on a value that no working block could give."""
    problems = []
    for name, drawn in DRAWN.items():
        if not 0.7 < params[name] / drawn < 1.3:
            problems.append(f"{name} = {params[name]:.4g} against {drawn:.4g} drawn")
    for name in ("tia_gain", "int1_gain", "int2_gain"):
        if params[name] < 10:
            problems.append(f"{name} = {params[name]:.4g}, below 10")
    positive = [name for name in params if name.endswith(("_ohm", "_f", "_hz", "_s", "_swing_v", "_rthz"))
                and not name.startswith("dac2_")]
    problems += [f"{name} = {params[name]:.4g} is not positive" for name in positive if params[name] <= 0]
    late = [name for name in params if name.startswith("dac_") and "_delay_" in name
            and params[name] >= CLOCK_PERIOD / 2]
    problems += [f"{name} = {params[name]:.4g} s, no DAC edge within half a clock" for name in late]
    for name in ("tia_noise_sample_thermal_ratio", "tia_noise_rf_thermal_ratio"):
        if not 0.8 < params[name] < 1.25:
            problems.append(f"{name} = {params[name]:.3g}, the resistor does not make thermal noise")
    if not params["tia_out_low_v"] < VCM < params["tia_out_high_v"]:
        problems.append(f"the TIA output range {params['tia_out_low_v']:.4g} to "
                        f"{params['tia_out_high_v']:.4g} V does not hold vcm")
    if problems:
        raise ValueError("; ".join(problems))


def characterise(header, netlist, work_dir, depth="full"):
    """Every block parameter at the corner of header, in SI units."""
    if depth not in DEPTHS:
        raise ValueError(f"unknown depth {depth}, one of {', '.join(DEPTHS)}")
    header, netlist = os.path.abspath(header), os.path.abspath(netlist)
    work_dir = pathlib.Path(work_dir).resolve()
    work_dir.mkdir(parents=True, exist_ok=True)
    figures, seconds = {}, {}
    for deck, params in DEPTHS[depth].items():
        before = child_seconds()
        figures.update(run_deck(decks.ROOT / "benches" / f"{deck}.sp", FIGURES[deck], header, netlist,
                                work_dir, params))
        seconds[deck] = child_seconds() - before
    check_sides(figures)
    params = parameters(figures)
    check_physical(params)
    spent = ", ".join(f"{deck} {value:.1f}" for deck, value in seconds.items())
    print(f"blocks: {len(params)} parameters ({depth}) in {sum(seconds.values()):.1f} s of ngspice CPU "
          f"({spent})", file=sys.stderr)
    return params


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# PARAMETER FILES

def write_params(path, params, corner=None):
    """One 'name value' line for each parameter, sorted, after a comment line."""
    label = corner or os.environ.get("SIGNOFF_CORNER", "unknown corner")
    lines = [f"# block parameters, {label}, written by giamix.blocks"]
    for name in sorted(params):
        value = float(params[name])
        if not math.isfinite(value):
            raise ValueError(f"{name} = {value} is not finite")
        lines.append(f"{name} {value:.9g}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_params_file(path, required=()):
    """Parameters from a file of write_params; '#' comments and blank lines are skipped."""
    params = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            fields = text.split()
            if len(fields) != 2 or not re.fullmatch(r"[A-Za-z_]\w*", fields[0]):
                raise ValueError(f"{path}:{number}: not a 'name value' line: {line.strip()!r}")
            try:
                value = float(fields[1])
            except ValueError:
                raise ValueError(f"{path}:{number}: {fields[1]!r} is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: {fields[0]} is not finite")
            if fields[0] in params:
                raise ValueError(f"{path}:{number}: {fields[0]} given twice")
            params[fields[0]] = value
    missing = [name for name in required if name not in params]
    if missing:
        raise ValueError(f"{path}: no value for {', '.join(missing)}")
    return params


def main(out_file, depth):
    header, netlist, work_dir, _ = decks.signoff_files()
    write_params(out_file, characterise(header, netlist, work_dir / "blocks", depth))


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3) or (len(sys.argv) == 3 and sys.argv[2] not in DEPTHS):
        print("usage: python3 -m giamix.blocks OUT_FILE [full|short]", file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1], sys.argv[2] if len(sys.argv) == 3 else "full")
    except (OSError, ValueError, KeyError, SimulationError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        sys.exit(1)
