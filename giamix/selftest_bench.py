"""Self-test bench: the transistor self-test deck, then the model's self-test at the same corner."""

import sys

from giamix import blocks, decks, design, model

DECK = decks.ROOT / "benches" / "selftest.sp"
TIMEOUT_S = 40 * 60          # each of the three runs


def main():
    header, netlist, work_dir, vdd = decks.signoff_files()
    params = model.model_params(blocks.characterise(header, netlist, work_dir / "blocks", vdd))
    model.write_pairs(work_dir / "model.params", params, "model parameters of this corner")
    high = model.selftest(params, work_dir, lo_high=True)
    low = model.selftest(params, work_dir, lo_high=False)

    # The three transistor runs are independent, so they run side by side.
    printed = decks.run_many([("selftest_high", {"lo_case": 0}), ("selftest_low", {"lo_case": 1}),
                              ("selftest_running", {"lo_case": 2})],
                             DECK, header, netlist, work_dir / "transistors", TIMEOUT_S)
    counts = {}
    for name, figures in printed.items():
        if len(figures.get("count", [])) != 1:
            raise ValueError(f"the self-test deck of {name} printed {figures}")
        counts[name] = figures["count"][0]

    predicted_high = design.selftest_prediction(+1)
    predicted_low = design.selftest_prediction(-1)
    print(f"count_error = {counts['selftest_high'] - predicted_high:.4g}")
    print(f"count_error = {counts['selftest_low'] - predicted_low:.4g}")
    print(f"count_running_error = {counts['selftest_running'] - (predicted_high + predicted_low) / 2:.4g}")
    print(f"count_difference_error = "
          f"{(counts['selftest_high'] - counts['selftest_low']) - (predicted_high - predicted_low):.4g}")
    print(f"model_count_high = {high}")
    print(f"model_count_low = {low}")
    print(f"model_difference = {high - counts['selftest_high']:.4g}")
    print(f"model_difference = {low - counts['selftest_low']:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, RuntimeError) as error:
        print(f"selftest bench: {error}", file=sys.stderr)
        sys.exit(1)
