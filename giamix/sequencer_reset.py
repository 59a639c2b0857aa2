"""Icarus reset test of the sequencer: counts output bits that are ever X or Z."""

import argparse
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl/sequencer.sv"
TESTBENCH = ROOT / "tests/sequencer_reset_tb.sv"
SUMMARY = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)


def run(work, rtl=RTL, testbench=TESTBENCH):
    """Number of unknown output bits; raises when the build, the run or the summary fails."""
    work = pathlib.Path(work)
    work.mkdir(parents=True, exist_ok=True)
    image = work / "sequencer_reset_tb.vvp"
    log = work / "sequencer_reset.log"

    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(testbench), str(rtl)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        log.write_text(build.stdout + build.stderr)
        raise RuntimeError(f"iverilog failed:\n{build.stderr}")

    # vvp exits with 1 on $fatal, which the testbench calls when the self-test does not complete.
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"vvp exited with {result.returncode}:\n{result.stdout}{result.stderr}")

    summary = SUMMARY.findall(result.stdout)
    if len(summary) != 1:
        raise RuntimeError(f"{len(summary)} summary lines in the run, 1 expected:\n{result.stdout}")
    return int(summary[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="folder for the compiled image and the log")
    parser.add_argument("--rtl", default=RTL)
    parser.add_argument("--testbench", default=TESTBENCH)
    args = parser.parse_args(argv)
    try:
        count = run(args.work, args.rtl, args.testbench)
    except (RuntimeError, OSError, subprocess.TimeoutExpired) as error:
        print(f"sequencer_reset: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
