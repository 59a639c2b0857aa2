import pathlib
import shutil
import subprocess

import pytest

from giamix import sequencer_bench

ROOT = pathlib.Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests/faults/sequencer_start_in_wake.patch"


def test_clean_summary(cases):
    summary = sequencer_bench.read_summary((cases / "sequencer_tb_clean.log").read_text())
    assert summary == {"checks": 7, "failures": [], "counts": [50]}


def test_failed_summary(cases):
    summary = sequencer_bench.read_summary((cases / "sequencer_tb_failed.log").read_text())
    assert summary["checks"] == 7
    assert summary["counts"] == [48]
    assert summary["failures"][0] == "test_en: test_en 1 after clock 3, 0 expected"
    assert len(summary["failures"]) == 5


@pytest.mark.parametrize("old, new", [
    ("failures = 0\n", ""),                          # no summary
    ("checks = 7\n", ""),
    ("failures = 0\n", "failures = none\n"),         # garbled
    ("failures = 0\n", "failures = -1\n"),
    ("checks = 7\n", "checks = 0\n"),                # nothing checked
    ("count_diff = 50\n", "count_diff = 5O\n"),
    ("failures = 0\n", "failures = 0\nfailures = 0\n"),
])
def test_broken_summary_fails(cases, old, new):
    text = (cases / "sequencer_tb_clean.log").read_text()
    assert old in text
    with pytest.raises(ValueError):
        sequencer_bench.read_summary(text.replace(old, new, 1))


def test_failure_count_must_match_its_lines(cases):
    text = (cases / "sequencer_tb_failed.log").read_text()
    with pytest.raises(ValueError):
        sequencer_bench.read_summary(text.replace("failures = 5", "failures = 4"))
    with pytest.raises(ValueError):
        sequencer_bench.read_summary(text.replace("FAIL done: done 1 after clock 291, 0 expected\n", ""))


def test_missing_testbench_fails(tmp_path, capsys):
    assert sequencer_bench.main([str(tmp_path), "--testbench", str(tmp_path / "none.sv")]) == 1
    assert capsys.readouterr().out == ""


def test_garbled_rtl_fails(tmp_path, capsys):
    rtl = tmp_path / "sequencer.sv"
    text = (ROOT / "rtl/sequencer.sv").read_text()
    rtl.write_text(text[: len(text) // 2])
    assert sequencer_bench.main([str(tmp_path / "run"), "--rtl", str(rtl)]) == 1
    assert capsys.readouterr().out == ""


def test_testbench_without_summary_fails(tmp_path, capsys):
    testbench = tmp_path / "sequencer_model_tb.sv"
    text = (ROOT / "tests/sequencer_model_tb.sv").read_text()
    summary = '$display("failures = %0d", failed.num());'
    assert summary in text
    testbench.write_text(text.replace(summary, ""))
    assert sequencer_bench.main([str(tmp_path / "run"), "--testbench", str(testbench)]) == 1
    assert capsys.readouterr().out == ""


def test_clean_rtl_passes(tmp_path, capsys):
    assert sequencer_bench.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out == "failures = 0\n"


def test_start_in_wake_fails(tmp_path, capsys):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl/sequencer.sv", copy / "rtl")
    subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(FAULT)], check=True, capture_output=True)
    assert sequencer_bench.main([str(tmp_path / "run"), "--rtl", str(copy / "rtl/sequencer.sv")]) == 0
    lines = capsys.readouterr().out.splitlines()
    count = int(lines[-1].removeprefix("failures = "))
    assert count > 0
    assert len(lines) == count + 1
    assert all(line.startswith(("FAIL held_in_wake: ", "FAIL pulsed_in_wake: ")) for line in lines[:-1])
