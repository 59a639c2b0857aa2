"""Model bench: block simulations at this corner, then SNDR and square-against-sine runs."""

import os
import sys

from giamix import blocks, decks, lockin, model


def main():
    header, netlist, work_dir, vdd = decks.signoff_files()
    values = blocks.characterise(header, netlist, work_dir / "blocks")
    blocks.write_params(work_dir / "blocks.params", values, os.environ.get("SIGNOFF_CORNER"))
    params = model.model_params(values)
    model.write_pairs(work_dir / "model.params", params, "model parameters of this corner")

    tone = model.sndr(params, work_dir, noise=True)
    print(f"sndr_db = {tone['sndr_db']:.4g}")
    print(f"hd2_dbc = {tone['hd2_dbc']:.4g}")
    print(f"hd3_dbc = {tone['hd3_dbc']:.4g}")

    square_bits, square, swings = model.impedance_run(params, work_dir, "square")
    _, sine, _ = model.impedance_run(params, work_dir, "sine")
    f_down = model.PLAN["f_down"]
    magnitude, phase = model.z_errors(square[f_down], sine[f_down])
    print(f"zh_magnitude_error_pct = {magnitude:.4g}")
    print(f"zh_phase_error_deg = {phase:.4g}")

    levels = lockin.to_levels(square_bits[model.Z_LEAD_IN:])
    spurs = model.plan_spurs(model.PLAN, f_down, model.SNR_BAND_HZ)
    print(f"snr_fhd_db = {model.snr_near(levels, f_down, model.SNR_BAND_HZ, spurs):.4g}")
    print(f"x1_peak_v = {swings['peak_x1_v'] / 2:.4g}")
    print(f"x2_peak_v = {swings['peak_x2_v'] / 2:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, RuntimeError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
