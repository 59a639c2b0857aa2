"""Self-test bench: the transistor self-test deck, then the model's self-test at the same corner."""

import sys

from giamix import blocks, decks, design, model

DECK = decks.ROOT / "benches" / "selftest.sp"
TIMEOUT_S = 40 * 60


def main():
    header, netlist, work_dir, vdd = decks.signoff_files()
    params = model.model_params(blocks.characterise(header, netlist, work_dir / "blocks", vdd))
    model.write_pairs(work_dir / "model.params", params, "model parameters of this corner")
    high = model.selftest(params, work_dir, lo_high=True)
    low = model.selftest(params, work_dir, lo_high=False)

    printed = decks.run(DECK, header, netlist, work_dir, "selftest", TIMEOUT_S)
    errors = printed.get("count_error", [])
    if len(errors) != 2 or len(printed.get("count_running_error", [])) != 1 \
            or len(printed.get("count_difference_error", [])) != 1:
        raise ValueError(f"the self-test deck printed {printed}")

    # The deck prints the lo-high error first, then the lo-low one.
    predicted_high = design.selftest_prediction(+1)
    predicted_low = design.selftest_prediction(-1)
    transistor_high = errors[0] + predicted_high
    transistor_low = errors[1] + predicted_low
    for value in errors:
        print(f"count_error = {value:.4g}")
    print(f"count_running_error = {printed['count_running_error'][0]:.4g}")
    print(f"count_difference_error = {printed['count_difference_error'][0]:.4g}")
    print(f"model_count_high = {high}")
    print(f"model_count_low = {low}")
    print(f"model_difference = {high - transistor_high:.4g}")
    print(f"model_difference = {low - transistor_low:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, RuntimeError) as error:
        print(f"selftest bench: {error}", file=sys.stderr)
        sys.exit(1)
