"""Figures of the sequencer's OpenROAD run: routing violations and slack at the slow and fast corners."""

import pathlib
import re
import sys

ROUTE_LOG = "logs/sky130hd/sequencer/base/5_2_route.log"
ROUTE_REPORT = "reports/sky130hd/sequencer/base/5_route_drc.rpt"
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", re.MULTILINE)
SLACK = re.compile(r"^(setup|hold)_slack_ns = (-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$")
CORNERS = ("slow", "fast")


def route_violations(work):
    """Violations left after the last detailed routing iteration."""
    log = work / ROUTE_LOG
    report = work / ROUTE_REPORT
    if not log.is_file():
        raise ValueError(f"{log}: no detailed routing log")
    if not report.is_file():
        raise ValueError(f"{report}: no detailed routing report")
    text = log.read_text()
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise ValueError(f"{log}: no violation count")
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise ValueError(f"{log}: detailed routing did not complete")
    count = int(counts[-1])
    if count == 0 and report.stat().st_size > 0:
        raise ValueError(f"{report}: lists violations where the log counts none")
    return count


def slacks(path):
    """Setup and hold slack in ns from the figure file of the timing script."""
    if not path.is_file():
        raise ValueError(f"{path}: no timing figures")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = SLACK.match(line.strip())
        if not match:
            raise ValueError(f"{path}:{number}: not a slack line: {line!r}")
        if match.group(1) in values:
            raise ValueError(f"{path}:{number}: {match.group(1)} slack given twice")
        values[match.group(1)] = float(match.group(2))
    if set(values) != {"setup", "hold"}:
        raise ValueError(f"{path}: setup and hold slack expected, found {sorted(values)}")
    return values


def figures(work):
    work = pathlib.Path(work)
    result = {"route_violations": route_violations(work)}
    for corner in CORNERS:
        values = slacks(work / f"timing_{corner}.txt")
        result[f"setup_slack_{corner}_ns"] = values["setup"]
        result[f"hold_slack_{corner}_ns"] = values["hold"]
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m giamix.sequencer_flow WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        result = figures(argv[0])
    except (ValueError, OSError) as error:
        print(f"sequencer_flow: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
