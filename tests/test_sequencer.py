import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_wake_hold_off_and_count_difference(tmp_path):
    image = tmp_path / "sequencer_wake_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image),
                    str(ROOT / "tests/sequencer_wake_tb.sv"), str(ROOT / "rtl/sequencer.sv")],
                   check=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    summary = re.search(r"sequencer_wake_tb: (\d+) failures", run.stdout)
    assert summary, run.stdout
    assert summary.group(1) == "0", run.stdout
