import cmath
import math
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from giamix import lockin, model

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUGS = sorted((CASES / "model_bugs").glob("*.patch"))
DC_RECORD = 4096
DC_LEAD_IN = 256


def tt_params():
    values = {}
    for line in (CASES / "model_tt.params").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, value = line.split()
            values[name] = float(value)
    return model.model_params(values)


def open_loop_gain(params, frequency):
    gain = params["tia_gain"]
    return gain / (1 + 1j * frequency * gain / params["tia_gbw_hz"])


def feedback(params, frequency):
    return params["rf_ohm"] / (1 + 2j * math.pi * frequency * params["rf_ohm"] * params["cf_f"])


def direct_gain(params, frequency):
    """Bit average per ampere into WE through the direct path, from the parameters."""
    dac = (params["vrefp_v"] - params["vrefn_v"]) / (params["rdac1_p_ohm"] + params["dac_ron_ohm"])
    return abs(feedback(params, frequency)) / params["rin_p_ohm"] / dac


# CHECKS
# Each returns its relative or angular error; the planted bugs must push one of them out.
def dc_error(params, work_dir, binary):
    current = 4e-6
    readings = []
    for value in (current, 0.0):
        stimulus = {"clocks": DC_LEAD_IN + DC_RECORD, "i_dc_a": value, "sample_rs_ohm": 0.0}
        bits, _ = model.run(params, stimulus, work_dir, f"dc_{value}", binary)
        tones = lockin.measure(bits, params["clock_hz"], DC_LEAD_IN, DC_RECORD, [0.0])
        readings.append(tones[0.0].real)
    # The zero-current run takes out the offsets, as the self-test's difference does.
    measured = (readings[0] - readings[1]) / direct_gain(params, 0.0)
    tia = open_loop_gain(params, 0.0).real
    return measured / (current * tia / (1 + tia)) - 1


def square_run(params, work_dir, binary):
    stimulus = {"clocks": model.Z_LEAD_IN + 65536, "ce_dc_v": model.DC_OFFSET_V,
                "excitation_low_v": model.EXCITATION_V, "f_low_hz": model.PLAN["f_low"],
                "excitation_high_v": model.EXCITATION_V, "f_high_hz": model.PLAN["f_high"],
                "lo_hz": model.PLAN["f_high"] + model.PLAN["f_down"]}
    bits, _ = model.run(params, stimulus, work_dir, "square", binary)
    return lockin.measure(bits, params["clock_hz"], model.Z_LEAD_IN, 65536,
                          [model.PLAN["f_low"], model.PLAN["f_down"]])


def resistor_error(params, tones, sample=22e3):
    """|Z| at f_L against the sample, with the TIA's finite loop gain taken into account."""
    frequency = model.PLAN["f_low"]
    fundamental = 4 / math.pi * model.EXCITATION_V
    measured = fundamental / (abs(tones[frequency]) / direct_gain(params, frequency))
    expected = sample * abs(1 + (1 + feedback(params, frequency) / sample) / open_loop_gain(params, frequency))
    return measured / expected - 1


def mixer_phase_error(params, tones):
    """Phase of the f_HD tone against the lo delay and the phase of Zf at f_H, in degrees.

    The lock-in takes its phases at the start of the record, the model its edges from zero.
    """
    lo = model.PLAN["f_high"] + model.PLAN["f_down"]
    record_start = model.Z_LEAD_IN / params["clock_hz"]
    expected = (2 * math.pi * model.PLAN["f_down"] * record_start - 2 * math.pi * lo * params["lo_delay_s"]
                - cmath.phase(feedback(params, model.PLAN["f_high"])))
    error = cmath.phase(tones[model.PLAN["f_down"]] * cmath.exp(-1j * expected))
    return math.degrees(error)


def build(source_dir, out_dir):
    sources = [source_dir / name for name in ("model/param_file.sv", "rtl/sequencer.sv",
                                              "model/giamix_model.sv", "model/model_run.sv")]
    subprocess.run(["verilator", "--binary", "-O3", "--top-module", "model_run", "-Wno-fatal",
                    "-Mdir", str(out_dir), "-CFLAGS", "-O2", "-MAKEFLAGS", "OPT_FAST=-O2",
                    "-o", "giamix_model"] + [str(path) for path in sources],
                   check=True, capture_output=True)
    return out_dir / "giamix_model"


@pytest.fixture(scope="module")
def clean_runs(tmp_path_factory):
    work_dir = tmp_path_factory.mktemp("model")
    params = tt_params()
    return params, dc_error(params, work_dir, None), square_run(params, work_dir, None)


# CLEAN MODEL
def test_dc_current_is_recovered(clean_runs):
    _, error, _ = clean_runs
    assert abs(error) < 2e-3


def test_resistor_is_recovered_at_f_low(clean_runs):
    params, _, tones = clean_runs
    assert abs(resistor_error(params, tones)) < 2e-3


def test_mixer_phase_follows_lo(clean_runs):
    params, _, tones = clean_runs
    assert abs(mixer_phase_error(params, tones)) < 5


# PLANTED BUGS
@pytest.mark.parametrize("patch", BUGS, ids=[path.stem for path in BUGS])
def test_planted_bug_is_caught(patch, tmp_path):
    assert patch.read_text().startswith("Deliberate test bug")
    copy = tmp_path / "copy"
    for folder in ("model", "rtl"):
        shutil.copytree(ROOT / folder, copy / folder)
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    binary = build(copy, tmp_path / "obj")
    params = tt_params()
    errors = [abs(dc_error(params, tmp_path, binary)) >= 2e-3]
    tones = square_run(params, tmp_path, binary)
    errors += [abs(resistor_error(params, tones)) >= 2e-3, abs(mixer_phase_error(params, tones)) >= 5]
    assert any(errors)


# PARAMETER FILES
def run_binary(tmp_path, params_text):
    params_path = tmp_path / "bad.params"
    params_path.write_text(params_text)
    stimulus = tmp_path / "run.stimulus"
    model.write_pairs(stimulus, dict(model.STIMULUS, clocks=64), "stimulus")
    return subprocess.run([str(model.BINARY), f"+params={params_path}", f"+stimulus={stimulus}",
                           f"+bits={tmp_path / 'bits'}"], capture_output=True, text=True)


def full_params_text():
    return "".join(f"{name} {value!r}\n" for name, value in tt_params().items())


def test_complete_parameter_file_runs(tmp_path):
    assert run_binary(tmp_path, full_params_text()).returncode == 0


def test_missing_parameter_file_fails(tmp_path):
    stimulus = tmp_path / "run.stimulus"
    model.write_pairs(stimulus, dict(model.STIMULUS, clocks=64), "stimulus")
    result = subprocess.run([str(model.BINARY), f"+params={tmp_path / 'none.params'}",
                             f"+stimulus={stimulus}", f"+bits={tmp_path / 'bits'}"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    with pytest.raises(RuntimeError):
        model.run({}, {"clocks": 64}, tmp_path)


@pytest.mark.parametrize("damage", ["garbled", "missing", "twice"])
def test_damaged_parameter_file_fails(tmp_path, damage):
    lines = full_params_text().splitlines(keepends=True)
    line = next(index for index, text in enumerate(lines) if text.startswith("rf_ohm "))
    if damage == "garbled":
        lines[line] = "rf_ohm forty-k\n"
    elif damage == "missing":
        del lines[line]
    else:
        lines.append(lines[line])
    assert run_binary(tmp_path, "".join(lines)).returncode != 0


def test_unknown_stimulus_key_is_refused(tmp_path):
    with pytest.raises(ValueError):
        model.run(tt_params(), {"clocks": 64, "f_lo_hz": 1e5}, tmp_path)
