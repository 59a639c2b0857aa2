#!/usr/bin/env python3
"""Each block's shortest testbench at the crossings of benches/crossings.toml."""

import argparse
import concurrent.futures
import os
import subprocess

CONFIG = "benches/crossings.toml"
BENCHES = ["startup", "tia_opamp_gain", "tia_loop", "feedback_ratio", "mixer_ron", "dev_selftest_switch",
           "int_loop", "dev_comparator", "dev_dac_driver", "dev_clock_buffer", "wake"]
CORNERS = ["slow_cold", "fast_hot_low", "ss_rc_low", "ff_rc_high"]


def run(bench, corner, out_dir):
    folder = os.path.join(out_dir, f"{bench}.{corner}")
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", folder],
                            capture_output=True, text=True)
    lines = [line for line in (result.stdout + result.stderr).splitlines() if not line.startswith("Not a sign-off")]
    return bench, corner, result.returncode, lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--bench", action="append", choices=BENCHES, help="only these testbenches")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    jobs = [(bench, corner) for bench in args.bench or BENCHES for corner in CORNERS]
    with concurrent.futures.ThreadPoolExecutor(args.workers) as pool:
        results = list(pool.map(lambda job: run(*job, args.out), jobs))
    name = "summary.txt" if not args.bench else "summary_" + "_".join(args.bench) + ".txt"
    text = "".join(f"## {bench} at {corner} (exit {code})\n" + "\n".join(lines) + "\n\n"
                   for bench, corner, code, lines in results)
    failed = sum(code != 0 for _, _, code, _ in results)
    with open(os.path.join(args.out, name), "w") as summary:
        summary.write(text)
    print(text)
    if failed:
        raise SystemExit(f"{failed} of {len(jobs)} runs failed")


if __name__ == "__main__":
    main()
