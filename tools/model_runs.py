"""Model runs outside CI: self-test over the lo phase, overload, edge timing and SNDR against level."""

import argparse
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from giamix import design, lockin, model  # noqa: E402

TONE_RUN = {"record": 8192, "tone_bin": 9, "lo_hz": 300.17e3}   # the transistor tone runs


def read_params(path):
    values = {}
    for line in pathlib.Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, value = line.split()
            values[name] = float(value)
    return values


def lo_phase_sweep(params, work_dir, steps=16):
    predicted = (design.selftest_prediction(+1) + design.selftest_prediction(-1)) / 2
    counts = [model.selftest(params, work_dir, False, f"lo_phase_{index}", lo_running=True,
                             lo_phase=index / steps) for index in range(steps)]
    print(f"self-test with lo running at 260 kHz over {steps} lo phases: counts {min(counts)} to "
          f"{max(counts)}, errors {min(counts) - predicted:+.2f} to {max(counts) - predicted:+.2f} "
          f"against {predicted:.1f}")
    return counts


def overload(params, work_dir):
    stimulus = {"clocks": model.Z_LEAD_IN + model.Z_RECORD, "peak_from_clock": model.Z_LEAD_IN,
                "i_dc_a": 10e-6, "ce_dc_v": 0.0,
                "excitation_low_v": model.EXCITATION_V, "f_low_hz": model.PLAN["f_low"],
                "excitation_high_v": model.EXCITATION_V, "f_high_hz": model.PLAN["f_high"],
                "lo_hz": model.PLAN["f_high"] + model.PLAN["f_down"], "noise": 1}
    for sign in (+1, -1):
        stimulus["i_dc_a"] = sign * 10e-6
        bits, summary = model.run(params, stimulus, work_dir, f"overload_{sign:+d}")
        levels = lockin.to_levels(bits[model.Z_LEAD_IN:])
        f_down = model.PLAN["f_down"]
        snr = model.snr_near(levels, f_down, model.SNR_BAND_HZ, model.plan_spurs(model.PLAN, f_down, 3e3))
        print(f"10 uA DC ({sign:+d}) with the 22 kOhm squares: vt {summary['peak_vt_v']:.3f} V, "
              f"x1 {summary['peak_x1_v'] / 2:.3f} V and x2 {summary['peak_x2_v'] / 2:.3f} V per side, "
              f"SNR at f_HD {snr:.1f} dB in 2 kHz")


def edges(params, work_dir):
    for noise in (False, True):
        exact = model.sndr(params, work_dir, noise=noise, exact=True, name="edges_exact")
        rounded = model.sndr(params, work_dir, noise=noise, exact=False, name="edges_rounded")
        print(f"SNDR {'with' if noise else 'without'} noise: exact edges {exact['sndr_db']:.1f} dB, "
              f"edges rounded to the step {rounded['sndr_db']:.1f} dB")


def level_sweep(params, work_dir, out_csv):
    rows = []
    for level_db in range(-60, 1, 3):
        amplitude = model.TONE_CE_V * 2 * 10 ** (level_db / 20)
        result = model.sndr(params, work_dir, noise=True, amplitude=amplitude, name="level")
        rows.append((level_db, result["sndr_db"], result["peak_x1_v"] / 2, result["peak_x2_v"] / 2))
        print(f"{level_db:+4d} dBFS: SNDR {result['sndr_db']:6.1f} dB, x1 {rows[-1][2]:.3f} V, "
              f"x2 {rows[-1][3]:.3f} V per side")
    np.savetxt(out_csv, rows, delimiter=",", header="level_dbfs,sndr_db,x1_peak_v,x2_peak_v", comments="")


def z_sweep(params, work_dir, out_csv):
    """|Z| at f_L and f_H against the sample, with the gains of the parameters themselves.

    The excitation is cut below 10 mV where 10 mV would pass more than 2 uA, and the DC offset is
    left out, so that the small samples stay inside full scale.
    """
    rows = []
    f_low, f_high, f_down = model.PLAN["f_low"], model.PLAN["f_high"], model.PLAN["f_down"]
    lo = f_high + f_down
    dac = (params["vrefp_v"] - params["vrefn_v"]) / (params["rdac1_p_ohm"] + params["dac_ron_ohm"])
    for sample in (1e3, 2.2e3, 4.7e3, 10e3, 22e3, 47e3, 100e3, 220e3):
        amplitude = min(model.EXCITATION_V, 2e-6 * sample)
        stimulus = {"clocks": model.Z_LEAD_IN + 65536, "sample_rs_ohm": sample,
                    "excitation_low_v": amplitude, "f_low_hz": f_low,
                    "excitation_high_v": amplitude, "f_high_hz": f_high, "lo_hz": lo, "noise": 1}
        bits, _ = model.run(params, stimulus, work_dir, "z_sweep")
        tones = lockin.measure(bits, params["clock_hz"], model.Z_LEAD_IN, 65536, [f_low, f_down])
        fundamental = 4 / math.pi * amplitude

        def zf(frequency):
            return abs(params["rf_ohm"] / (1 + 2j * math.pi * frequency * params["rf_ohm"] * params["cf_f"]))

        direct = zf(f_low) / params["rin_p_ohm"] / dac
        mixer = (2 / math.pi * math.cos(math.pi * lo * params["lo_dead_time_s"]) * zf(f_high)
                 / (params["rmix_a_ohm"] + params["mixer_ron_ohm"]) / dac)
        z_low = fundamental / (abs(tones[f_low]) / direct)
        z_high = fundamental / (abs(tones[f_down]) / mixer)
        rows.append((sample, (z_low / sample - 1) * 100, (z_high / sample - 1) * 100))
        print(f"{sample:8.0f} ohm: |Z(f_L)| error {rows[-1][1]:+.2f} %, |Z(f_H)| error {rows[-1][2]:+.2f} %")
    np.savetxt(out_csv, rows, delimiter=",", header="sample_ohm,zl_error_pct,zh_error_pct", comments="")


def tone_runs(params, work_dir):
    result = model.sndr(params, work_dir, noise=False, name="tone_run", **TONE_RUN)
    print(f"transistor tone-run settings, no noise: SNDR {result['sndr_db']:.1f} dB, "
          f"HD2 {result['hd2_dbc']:.1f} dBc, HD3 {result['hd3_dbc']:.1f} dBc")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="model parameter file written by the model bench")
    parser.add_argument("--out", default="build/model_runs")
    parser.add_argument("--runs", default="tone,edges,lo_phase,overload,z_sweep,levels")
    args = parser.parse_args()
    params = read_params(args.params)
    work_dir = pathlib.Path(args.out)
    work_dir.mkdir(parents=True, exist_ok=True)
    runs = args.runs.split(",")
    print(f"parameters: {args.params}")
    if "tone" in runs:
        tone_runs(params, work_dir)
    if "edges" in runs:
        edges(params, work_dir)
    if "lo_phase" in runs:
        lo_phase_sweep(params, work_dir)
    if "overload" in runs:
        overload(params, work_dir)
    if "z_sweep" in runs:
        z_sweep(params, work_dir, work_dir / "z_sweep.csv")
    if "levels" in runs:
        level_sweep(params, work_dir, work_dir / "sndr_levels.csv")


if __name__ == "__main__":
    main()
