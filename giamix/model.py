"""Runs the real-number model and reads its figures."""

import math
import os
import pathlib
import subprocess

import numpy as np

from giamix import design, lockin, planner, tone

ROOT = pathlib.Path(__file__).resolve().parents[1]
BINARY = ROOT / "build" / "model" / "giamix_model"

# Parameters that the model reads for each side of the first integrator
SIDED = {"rin_ohm": ("rin_p_ohm", "rin_n_ohm"),
         "rmix_ohm": ("rmix_a_ohm", "rmix_b_ohm"),
         "rdac1_ohm": ("rdac1_p_ohm", "rdac1_n_ohm")}

DAC2 = ("dac2_pp_s", "dac2_pn_s", "dac2_np_s", "dac2_nn_s")

BENCH = {"clock_hz": design.CLOCK_HZ, "vcm_v": design.VCM,
         "vrefp_v": design.VREFP, "vrefn_v": design.VREFN}

# Stimulus of a plain run: no input, lo running, no noise, exact edges
STIMULUS = {
    "clocks": 4096, "reset_clocks": 1, "start_clock": -1, "lo_mode": 2,
    "window_lo": 0, "window_hi": 0,
    "i_dc_a": 0.0, "i_tone_a": 0.0, "f_tone_hz": 0.0,
    "sample_rs_ohm": 22e3, "sample_rct_ohm": 0.0, "sample_cdl_f": 0.0,
    "ce_dc_v": 0.0, "ce_tone_v": 0.0, "ce_tone_hz": 0.0,
    "excitation_shape": 1, "excitation_low_v": 0.0, "f_low_hz": 0.0,
    "excitation_high_v": 0.0, "f_high_hz": 0.0,
    "lo_hz": 300.17e3, "lo_phase": 0.0,
    "substeps": 2, "noise": 0, "exact_edges": 1, "delay_from_input": 1, "seed": 1,
    "peak_from_clock": 0,
}

SUMMARY = ("peak_vt_v", "peak_x1_v", "peak_x2_v", "count_diff", "done", "pass")


def model_params(blocks, mismatch=None):
    """The model's parameter set from the block values, with optional DC-bench draws.

    mismatch holds what the DC mismatch deck prints: rf_kohm, ratio_error_pct, the three
    resistor pair mismatches in percent and the offsets in mV.
    """
    params = dict(BENCH)
    for name, value in blocks.items():
        if name in SIDED:
            for side in SIDED[name]:
                params[side] = value
        else:
            params[name] = value
    # The reference inverter's own resistance is in series with each DAC2 resistor.
    for name in DAC2:
        params[name] = blocks[name] / (1 + blocks[name] * blocks["dac_ron_ohm"])
    if mismatch:
        params["rf_ohm"] = mismatch["rf_kohm"] * 1e3
        params["rtest_ohm"] = 2 * params["rf_ohm"] * (1 + mismatch["ratio_error_pct"] / 100)
        for name, key in (("rin_ohm", "rin_mismatch_pct"), ("rmix_ohm", "rmix_mismatch_pct"),
                          ("rdac1_ohm", "rdac1_mismatch_pct")):
            share = mismatch[key] / 100
            first, second = SIDED[name]
            params[first] = blocks[name] * (1 + share / 2)
            params[second] = blocks[name] * (1 - share / 2)
        # The DC deck prints offsets as x = A (vin + vos); the model takes the input that
        # gives zero output, so the integrators' signs flip.
        params["tia_offset_v"] = mismatch["tia_offset_mv"] * 1e-3
        params["int1_offset_v"] = -mismatch["int1_offset_mv"] * 1e-3
        params["int2_offset_v"] = -mismatch["int2_offset_mv"] * 1e-3
        params["comparator_offset_v"] = mismatch["comparator_offset_mv"] * 1e-3
    return params


def write_pairs(path, values, title):
    with open(path, "w") as handle:
        handle.write(f"# {title}\n")
        for name in sorted(values):
            handle.write(f"{name} {float(values[name]):.12g}\n")


def run(params, stimulus, work_dir, name="run", binary=None):
    """Runs the model once; returns the bits and the summary that it prints."""
    work_dir = pathlib.Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    unknown = set(stimulus) - set(STIMULUS)
    if unknown:
        raise ValueError(f"unknown stimulus keys: {', '.join(sorted(unknown))}")
    full = dict(STIMULUS, **stimulus)
    params_path = work_dir / f"{name}.params"
    stimulus_path = work_dir / f"{name}.stimulus"
    bits_path = work_dir / f"{name}.bits"
    write_pairs(params_path, params, "model parameters")
    write_pairs(stimulus_path, full, "model stimulus")
    binary = pathlib.Path(binary or os.environ.get("GIAMIX_MODEL", BINARY))
    if not binary.exists():
        raise FileNotFoundError(f"{binary}: model not built (make model)")
    result = subprocess.run([str(binary), f"+params={params_path}", f"+stimulus={stimulus_path}",
                             f"+bits={bits_path}"], capture_output=True, text=True)
    (work_dir / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"model run {name} failed: {(result.stdout + result.stderr).strip()[-400:]}")
    summary = read_summary(result.stdout)
    bits = read_bits(bits_path, int(full["clocks"]))
    return bits, summary


def read_summary(text):
    summary = {}
    for line in text.splitlines():
        if " = " in line:
            key, value = line.split(" = ", 1)
            if key in SUMMARY:
                summary[key] = float(value)
    missing = [key for key in SUMMARY if key not in summary]
    if missing:
        raise ValueError(f"model printed no {', '.join(missing)}")
    return summary


def read_bits(path, clocks):
    with open(path) as handle:
        tokens = handle.read().split()
    if len(tokens) != clocks or any(token not in ("0", "1") for token in tokens):
        raise ValueError(f"{path}: {len(tokens)} bits or a token that is not a bit, {clocks} expected")
    return np.array([int(token) for token in tokens], dtype=np.int8)


# SNDR
SNDR_RECORD = 65536
SNDR_LEAD_IN = 512
SNDR_BIN = 65                 # odd bin, 10.16 kHz
SNDR_BAND_HZ = 40e3
TONE_CE_V = 0.11              # 5 uA on 22 kOhm, -6 dBFS of +-10 uA


def sndr(params, work_dir, noise=True, seed=1, exact=True, amplitude=TONE_CE_V,
         record=SNDR_RECORD, tone_bin=SNDR_BIN, lo_hz=300.17e3, name="sndr"):
    """SNDR, HD2 and HD3 of a CE sine through the 22 kOhm sample, lo running."""
    stimulus = {"clocks": SNDR_LEAD_IN + record, "peak_from_clock": SNDR_LEAD_IN, "ce_tone_v": amplitude,
                "ce_tone_hz": tone_bin * design.CLOCK_HZ / record, "lo_hz": lo_hz,
                "noise": int(noise), "seed": seed, "exact_edges": int(exact)}
    bits, summary = run(params, stimulus, work_dir, name)
    levels = lockin.to_levels(bits[SNDR_LEAD_IN:])
    band_bins = int(SNDR_BAND_HZ * record / design.CLOCK_HZ)
    result = tone.figures(levels, tone_bin, band_bins)
    result.update(summary)
    return result


# IMPEDANCE, SQUARE AGAINST SINE
PLAN = {"f_low": 11.92e3, "f_high": 201.457e3, "f_down": 18.543e3}
Z_RECORD = 262144            # 39 Hz bins, so the 2 kHz band around f_HD holds 50
Z_LEAD_IN = 512
EXCITATION_V = 0.01
SNR_BAND_HZ = 2e3
SPUR_ORDER = 1601             # square-wave products this high still reach the f_HD band
DC_OFFSET_V = 0.044           # 2 uA of DC through the sample, as in the transistor bench


def impedance_run(params, work_dir, shape, noise=True, seed=1, plan=PLAN, sample=22e3,
                  record=Z_RECORD, name=None):
    """Tones at DC, f_L and f_HD of one run. A sine has the square's fundamental."""
    amplitude = EXCITATION_V if shape == "square" else 4 / math.pi * EXCITATION_V
    stimulus = {"clocks": Z_LEAD_IN + record, "peak_from_clock": Z_LEAD_IN, "sample_rs_ohm": sample,
                "ce_dc_v": DC_OFFSET_V,
                "excitation_shape": 1 if shape == "square" else 2,
                "excitation_low_v": amplitude, "f_low_hz": plan["f_low"],
                "excitation_high_v": amplitude, "f_high_hz": plan["f_high"],
                "lo_hz": plan["f_high"] + plan["f_down"], "noise": int(noise), "seed": seed}
    bits, summary = run(params, stimulus, work_dir, name or shape)
    tones = lockin.measure(bits, design.CLOCK_HZ, Z_LEAD_IN, record,
                           [0.0, plan["f_low"], plan["f_down"]])
    return bits, tones, summary


def z_errors(square_tone, sine_tone):
    """|Z| error in percent and phase error in degrees of the square run against the sine run.

    Both tones are the currents at f_HD for the same excitation fundamental, so Z goes as
    their inverse.
    """
    if square_tone == 0 or sine_tone == 0:
        raise ValueError("no tone at f_HD")
    ratio = sine_tone / square_tone
    phase = math.degrees(math.atan2(ratio.imag, ratio.real))
    return (abs(ratio) - 1) * 100, phase


def blackman_harris(count):
    """Periodic four-term Blackman-Harris window: sidelobes below -92 dB, main lobe of 4 bins."""
    phase = 2 * np.pi * np.arange(count) / count
    return 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase)


def snr_near(levels, frequency, band_hz, spurs=(), clock_hz=design.CLOCK_HZ, lobe=5):
    """SNR of a tone at frequency in band_hz around it.

    The f_HD tone sits between bins, and a Hann window's sidelobes would then fill the band, so
    the spectrum takes a Blackman-Harris window. The tone is the power in its main lobe (lobe
    bins either side of the nearest bin). The noise
    is the mean of the other bins of the band, scaled to its width, leaving out the main lobes of
    the known spurs, so that distortion products near the tone are not taken as noise.
    """
    count = len(levels)
    bin_hz = clock_hz / count
    centre = int(round(frequency / bin_hz))
    half = int(band_hz / 2 / bin_hz)
    if half <= lobe + 1 or centre - half < 1 or centre + half >= count // 2:
        raise ValueError(f"band of {band_hz} Hz around {frequency} Hz does not fit the record")
    window = blackman_harris(count)
    power = np.abs(np.fft.rfft((levels - np.mean(levels)) * window)) ** 2
    signal = power[centre - lobe:centre + lobe + 1].sum()
    noise_bins = np.arange(centre - half, centre + half + 1)
    keep = np.abs(noise_bins - centre) > lobe
    for spur in spurs:
        keep &= np.abs(noise_bins - spur / bin_hz) > lobe
    if keep.sum() < 2:
        raise ValueError("no noise bins left in the band")
    noise = power[noise_bins[keep]].mean() * band_hz / bin_hz
    return 10 * np.log10(signal / noise)


def plan_spurs(plan, near, band_hz, highest=SPUR_ORDER):
    """Planner products within band_hz of near, apart from the wanted tone itself."""
    names, frequencies = planner.product_table(planner.Plan(plan["f_low"], plan["f_high"], plan["f_down"]),
                                               highest, max_frequency=design.CLOCK_HZ / 2)
    return [frequency for name, frequency in zip(names, frequencies)
            if abs(frequency - near) < band_hz and name != "|1*LO-1*f_H|"]


# SELF-TEST
# start comes after the sequencer's 128-clock wake hold-off
SELFTEST_START = 140
SELFTEST_CLOCKS = SELFTEST_START + 2 * (16 + 128) + 8


def selftest(params, work_dir, lo_high, name=None, lo_running=False, lo_hz=260e3, lo_phase=0.0):
    """Count difference of one model self-test with lo held high or low, or running; no electrode."""
    stimulus = {"clocks": SELFTEST_CLOCKS, "start_clock": SELFTEST_START,
                "lo_mode": 2 if lo_running else (1 if lo_high else 0), "lo_hz": lo_hz, "lo_phase": lo_phase,
                "window_lo": -255, "window_hi": 255, "sample_rs_ohm": 0.0}
    _, summary = run(params, stimulus, work_dir, name or ("selftest_high" if lo_high else "selftest_low"))
    if summary["done"] != 1:
        raise RuntimeError("model self-test did not finish")
    return int(summary["count_diff"])
