"""Sequencer bench: the self-test sequencer inside the real-number model, one Verilator run a case."""

import argparse
import pathlib
import re
import subprocess
import sys

from giamix import model

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl/sequencer.sv"
TESTBENCH = ROOT / "tests/sequencer_model_tb.sv"
MODEL_SOURCES = (ROOT / "model/param_file.sv", ROOT / "model/giamix_model.sv")
PARAMS = ROOT / "tests/cases/model_tt.params"
TOP = "sequencer_model_tb"
BUILD_TIMEOUT_S = 600
RUN_TIMEOUT_S = 60

WIDE = (-255, 255)
SELFTEST_WINDOWS = {1: (45, 54), 0: (29, 38)}
LEVEL_NAMES = {1: "high", 0: "low"}

FAILURES = re.compile(r"^failures = (\d+)$")
CHECKS = re.compile(r"^checks = (\d+)$")
COUNT = re.compile(r"^count_diff = (-?\d+)$")


class Case:
    def __init__(self, name, timeline, lo_level, window, expect_pass, expect_count=None):
        self.name = name
        self.timeline = timeline
        self.lo_level = lo_level
        self.window = window
        self.expect_pass = expect_pass
        self.expect_count = expect_count

    def plusargs(self):
        args = [f"+case={self.timeline}", f"+lo_level={self.lo_level}",
                f"+window_lo={self.window[0]}", f"+window_hi={self.window[1]}",
                f"+expect_pass={int(self.expect_pass)}"]
        if self.expect_count is not None:
            args.append(f"+expect_count={self.expect_count}")
        return args


def read_summary(text):
    """Checks, failure lines and counts of one testbench run; raises on a missing or garbled summary."""
    checks, failures, counts, fail_lines = [], [], [], []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("FAIL "):
            fail_lines.append(line[len("FAIL "):])
        elif line.startswith("checks"):
            match = CHECKS.match(line)
            if not match:
                raise ValueError(f"garbled summary line: {line!r}")
            checks.append(int(match.group(1)))
        elif line.startswith("failures"):
            match = FAILURES.match(line)
            if not match:
                raise ValueError(f"garbled summary line: {line!r}")
            failures.append(int(match.group(1)))
        elif line.startswith("count_diff"):
            match = COUNT.match(line)
            if not match:
                raise ValueError(f"garbled count line: {line!r}")
            counts.append(int(match.group(1)))
    if len(checks) != 1 or len(failures) != 1:
        raise ValueError(f"{len(checks)} checks and {len(failures)} failures lines, one of each expected")
    if checks[0] == 0:
        raise ValueError("the run made no checks")
    if failures[0] != len(fail_lines):
        raise ValueError(f"failures = {failures[0]} with {len(fail_lines)} FAIL lines")
    return {"checks": checks[0], "failures": fail_lines, "counts": counts}


def read_params(path):
    values = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2:
            raise ValueError(f"{path}:{number}: not a name and a value: {line!r}")
        values[words[0]] = float(words[1])
    return values


def build(work, rtl, testbench):
    sources = [MODEL_SOURCES[0], pathlib.Path(rtl), MODEL_SOURCES[1], pathlib.Path(testbench)]
    for source in sources:
        if not source.is_file():
            raise FileNotFoundError(f"{source}: no such source")
    command = ["verilator", "--binary", "--timing", "-O3", "--top-module", TOP, "-Wno-fatal",
               "-Mdir", str(work / "obj"), "-j", "2", "-CFLAGS", "-O2", "-MAKEFLAGS", "OPT_FAST=-O2",
               "-o", TOP] + [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True, timeout=BUILD_TIMEOUT_S)
    (work / "build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"verilator failed:\n{result.stderr[-2000:]}")
    return work / "obj" / TOP


def run_case(binary, work, case, params_path, stimulus_path):
    command = [str(binary), f"+params={params_path}", f"+stimulus={stimulus_path}"] + case.plusargs()
    result = subprocess.run(command, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    (work / f"{case.name}.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"case {case.name} exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    try:
        return read_summary(result.stdout)
    except ValueError as error:
        raise RuntimeError(f"case {case.name}: {error}") from error


# CASES
def reference_cases():
    return [Case(f"reference_{LEVEL_NAMES[level]}", "single", level, WIDE, True) for level in (1, 0)]


def count_cases(level, count):
    """Both bounds at the count pass, one count beyond either fails, and so does the negated count."""
    name = LEVEL_NAMES[level]
    return [Case(f"low_bound_at_count_{name}", "single", level, (count, WIDE[1]), True, count),
            Case(f"low_bound_above_count_{name}", "single", level, (count + 1, WIDE[1]), False, count),
            Case(f"high_bound_at_count_{name}", "single", level, (WIDE[0], count), True, count),
            Case(f"high_bound_below_count_{name}", "single", level, (WIDE[0], count - 1), False, count),
            Case(f"negated_count_{name}", "single", level, (-count, -count), False, count)]


def fixed_cases(counts):
    high = counts.get(1)
    cases = []
    for level, name in LEVEL_NAMES.items():
        count = counts.get(level)
        cases.append(Case(f"selftest_window_{name}", "single", level, SELFTEST_WINDOWS[level], True, count))
        cases.append(Case(f"other_window_{name}", "single", level, SELFTEST_WINDOWS[1 - level], False, count))
    cases.append(Case("negative_window", "single", 1, (WIDE[0], -1), False, high))
    cases.append(Case("held_in_wake", "held_in_wake", 1, WIDE, True))
    cases.append(Case("pulsed_in_wake", "pulsed_in_wake", 1, SELFTEST_WINDOWS[1], True, high))
    cases.append(Case("held_in_test", "held_in_test", 1, SELFTEST_WINDOWS[1], True, high))
    cases.append(Case("pulsed_in_test", "pulsed_in_test", 1, SELFTEST_WINDOWS[1], True, high))
    cases.append(Case("rerun", "rerun", 0, WIDE, True, counts.get(0)))
    return cases


def run(work, rtl=RTL, testbench=TESTBENCH):
    """Failure lines of every case; raises when the bench can't run."""
    work = pathlib.Path(work)
    work.mkdir(parents=True, exist_ok=True)
    params_path = work / "model.params"
    stimulus_path = work / "model.stimulus"
    model.write_pairs(params_path, model.model_params(read_params(PARAMS)), "model parameters at tt")
    model.write_pairs(stimulus_path, dict(model.STIMULUS, sample_rs_ohm=0.0, noise=0),
                      "no electrode, noise off")
    binary = build(work, rtl, testbench)

    failures, checks, counts = [], 0, {}
    for case in reference_cases():
        result = run_case(binary, work, case, params_path, stimulus_path)
        failures += [f"FAIL {case.name}: {line}" for line in result["failures"]]
        checks += result["checks"]
        if result["counts"]:
            counts[case.lo_level] = result["counts"][0]

    # Windows set from a count need the reference run's count. Without it they count as failed.
    cases = []
    for level, name in LEVEL_NAMES.items():
        if level in counts:
            cases += count_cases(level, counts[level])
        else:
            failures.append(f"FAIL reference_{name}: no count, so the windows set from it were not run")
    cases += fixed_cases(counts)

    for case in cases:
        result = run_case(binary, work, case, params_path, stimulus_path)
        failures += [f"FAIL {case.name}: {line}" for line in result["failures"]]
        checks += result["checks"]
    print(f"{len(reference_cases()) + len(cases)} cases, {checks} checks", file=sys.stderr)
    for level, count in sorted(counts.items(), reverse=True):
        print(f"reference count with lo {LEVEL_NAMES[level]}: {count}", file=sys.stderr)
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="folder for the build, the model files and the logs")
    parser.add_argument("--rtl", default=RTL)
    parser.add_argument("--testbench", default=TESTBENCH)
    args = parser.parse_args(argv)
    try:
        failures = run(args.work, args.rtl, args.testbench)
    except (RuntimeError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"sequencer bench: {error}", file=sys.stderr)
        return 1
    for line in failures:
        print(line)
    print(f"failures = {len(failures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
