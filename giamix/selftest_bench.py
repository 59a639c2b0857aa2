"""Self-test bench: the transistor self-test deck, then the model's self-test at the same corner."""

import sys

from giamix import blocks, decks, design, dout, model

DECK = decks.ROOT / "benches" / "selftest.sp"
TIMEOUT_S = 22 * 60          # each transistor run


def transistor_counts(cases, header, netlist, work_dir, vdd):
    """Count of each (name, lo_case) self-test run, after the dout check of each."""
    printed = decks.run_many([(name, {"lo_case": case}) for name, case in cases],
                             DECK, header, netlist, work_dir, TIMEOUT_S, own_folders=True)
    counts = {}
    for name, _ in cases:
        figures = printed[name]
        if len(figures.get("count", [])) != 1:
            raise ValueError(f"the self-test deck of {name} printed {figures}")
        folder = work_dir / name
        dout.read_bits(folder / "dout.txt", vdd, *dout.window_of(folder / f"{name}.sp"))
        counts[name] = figures["count"][0]
    return counts


def main():
    header, netlist, work_dir, vdd = decks.signoff_files()
    params = model.model_params(blocks.characterise(header, netlist, work_dir / "blocks"))
    model.write_pairs(work_dir / "model.params", params, "model parameters of this corner")
    high = model.selftest(params, work_dir, lo_high=True)
    low = model.selftest(params, work_dir, lo_high=False)

    counts = transistor_counts([("selftest_high", 0), ("selftest_low", 1)], header, netlist,
                               work_dir / "transistors", vdd)
    predicted_high = design.selftest_prediction(+1)
    predicted_low = design.selftest_prediction(-1)
    print(f"count_error = {counts['selftest_high'] - predicted_high:.4g}")
    print(f"count_error = {counts['selftest_low'] - predicted_low:.4g}")
    print(f"count_difference_error = "
          f"{(counts['selftest_high'] - counts['selftest_low']) - (predicted_high - predicted_low):.4g}")
    print(f"model_count_high = {high}")
    print(f"model_count_low = {low}")
    print(f"model_difference = {high - counts['selftest_high']:.4g}")
    print(f"model_difference = {low - counts['selftest_low']:.4g}")


def main_running():
    """lo running at 260 kHz: the count against the mean of the lo-high and lo-low predictions."""
    header, netlist, work_dir, vdd = decks.signoff_files()
    counts = transistor_counts([("selftest_running", 2)], header, netlist, work_dir / "transistors", vdd)
    predicted = (design.selftest_prediction(+1) + design.selftest_prediction(-1)) / 2
    print(f"count_error = {counts['selftest_running'] - predicted:.4g}")


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["running"]:
            main_running()
        elif sys.argv[1:]:
            raise ValueError(f"unknown arguments {sys.argv[1:]}")
        else:
            main()
    except (OSError, ValueError, KeyError, RuntimeError) as error:
        print(f"selftest bench: {error}", file=sys.stderr)
        sys.exit(1)
