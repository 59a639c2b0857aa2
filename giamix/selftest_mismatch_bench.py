"""Self-test on the model with the resistor and offset draws of this sample's DC mismatch deck."""

import sys

from giamix import blocks, decks, design, model

DECK = decks.ROOT / "benches" / "dc_mismatch.sp"
DRAWS = ("rf_kohm", "ratio_error_pct", "rin_mismatch_pct", "rmix_mismatch_pct", "rdac1_mismatch_pct",
         "tia_offset_mv", "int1_offset_mv", "int2_offset_mv", "comparator_offset_mv")


def main():
    header, netlist, work_dir, vdd = decks.signoff_files()
    printed = decks.run(DECK, header, netlist, work_dir, "dc_mismatch", 300)
    draws = {}
    for name in DRAWS:
        if len(printed.get(name, [])) != 1:
            raise ValueError(f"the DC mismatch deck printed no single {name}")
        draws[name] = printed[name][0]

    nominal = blocks.characterise(header, netlist, work_dir / "blocks", depth="short")
    params = model.model_params(nominal, draws)
    model.write_pairs(work_dir / "model.params", params, "model parameters of this sample")
    high = model.selftest(params, work_dir, lo_high=True)
    low = model.selftest(params, work_dir, lo_high=False)
    print(f"count_error = {high - design.selftest_prediction(+1):.4g}")
    print(f"count_error = {low - design.selftest_prediction(-1):.4g}")
    print(f"rtest_rf_ratio = {params['rtest_ohm'] / params['rf_ohm']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, RuntimeError) as error:
        print(f"selftest_mismatch bench: {error}", file=sys.stderr)
        sys.exit(1)
