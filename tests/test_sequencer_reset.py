import pathlib
import shutil
import subprocess

import pytest

from giamix import sequencer_reset

ROOT = pathlib.Path(__file__).resolve().parents[1]


def patched_rtl(tmp_path, patch):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl/sequencer.sv", copy / "rtl")
    subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(patch)], check=True, capture_output=True)
    return copy / "rtl/sequencer.sv"


def test_clean_rtl_has_no_unknown_output(tmp_path, capsys):
    assert sequencer_reset.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out == "unknown_outputs = 0\n"


# Each bit is counted once however long it stays unknown.
@pytest.mark.parametrize("patch, count", [("sequencer_count_diff_not_reset.patch", 9),
                                          ("sequencer_pass_not_reset.patch", 1)])
def test_register_left_out_of_reset_is_counted(tmp_path, cases, capsys, patch, count):
    rtl = patched_rtl(tmp_path, cases / patch)
    assert sequencer_reset.main([str(tmp_path / "run"), "--rtl", str(rtl)]) == 0
    assert capsys.readouterr().out == f"unknown_outputs = {count}\n"


def test_self_test_that_never_ends_fails(tmp_path, capsys):
    # A timer left out of reset keeps every output known but holds the sequencer in WAKE.
    rtl = tmp_path / "sequencer.sv"
    text = (ROOT / "rtl/sequencer.sv").read_text()
    assert "      timer      <= '0;\n" in text
    rtl.write_text(text.replace("      timer      <= '0;\n", "", 1))
    assert sequencer_reset.main([str(tmp_path / "run"), "--rtl", str(rtl)]) == 1
    assert capsys.readouterr().out == ""


def test_garbled_rtl_fails(tmp_path, capsys):
    rtl = tmp_path / "sequencer.sv"
    text = (ROOT / "rtl/sequencer.sv").read_text()
    rtl.write_text(text[: len(text) // 2])
    assert sequencer_reset.main([str(tmp_path / "run"), "--rtl", str(rtl)]) == 1
    assert capsys.readouterr().out == ""


def test_missing_rtl_fails(tmp_path, capsys):
    assert sequencer_reset.main([str(tmp_path / "run"), "--rtl", str(tmp_path / "none.sv")]) == 1
    assert capsys.readouterr().out == ""


def test_missing_summary_fails(tmp_path, capsys):
    testbench = tmp_path / "sequencer_reset_tb.sv"
    text = (ROOT / "tests/sequencer_reset_tb.sv").read_text()
    summary = '#5 $display("unknown_outputs = %0d", $countones(unknown));'
    assert summary in text
    testbench.write_text(text.replace(summary, "#5;"))
    assert sequencer_reset.main([str(tmp_path / "run"), "--testbench", str(testbench)]) == 1
    assert capsys.readouterr().out == ""
