import pytest

from giamix import sequencer_flow

CLEAN = {"slow": "setup_slack_ns = 64.1468\nhold_slack_ns = 0.1237\n",
         "fast": "setup_slack_ns = 73.9898\nhold_slack_ns = 0.0725\n"}


def make_work(tmp_path, cases, log=None, report="", timing=CLEAN):
    log_path = tmp_path / sequencer_flow.ROUTE_LOG
    report_path = tmp_path / sequencer_flow.ROUTE_REPORT
    log_path.parent.mkdir(parents=True)
    report_path.parent.mkdir(parents=True)
    log_path.write_text((cases / "sequencer_route.log").read_text() if log is None else log)
    if report is not None:
        report_path.write_text(report)
    for corner, text in timing.items():
        (tmp_path / f"timing_{corner}.txt").write_text(text)
    return tmp_path


def test_clean_run(tmp_path, cases, capsys):
    work = make_work(tmp_path, cases)
    assert sequencer_flow.main([str(work)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 0",
        "setup_slack_slow_ns = 64.1468",
        "hold_slack_slow_ns = 0.1237",
        "setup_slack_fast_ns = 73.9898",
        "hold_slack_fast_ns = 0.0725",
    ]


def test_last_iteration_counts(tmp_path, cases):
    # The log's counts run 32, 4, 8 and then 3, so neither the first nor the largest may be taken.
    log = (cases / "sequencer_route.log").read_text().replace("Number of violations = 0.", "Number of violations = 3.")
    work = make_work(tmp_path, cases, log=log, report="violation type: Short\n")
    assert sequencer_flow.figures(work)["route_violations"] == 3


def test_negative_slack_keeps_its_sign(tmp_path, cases):
    timing = {"slow": "hold_slack_ns = -0.0412\nsetup_slack_ns = 12.5\n",
              "fast": "setup_slack_ns = -1.5e-1\nhold_slack_ns = 0.3\n"}
    result = sequencer_flow.figures(make_work(tmp_path, cases, timing=timing))
    assert result["hold_slack_slow_ns"] == pytest.approx(-0.0412)
    assert result["setup_slack_slow_ns"] == pytest.approx(12.5)
    assert result["setup_slack_fast_ns"] == pytest.approx(-0.15)
    assert result["hold_slack_fast_ns"] == pytest.approx(0.3)


@pytest.mark.parametrize("change", ["no report", "report with zero count", "no count", "unfinished", "no log"])
def test_broken_routing_record_fails(tmp_path, cases, change):
    log = (cases / "sequencer_route.log").read_text()
    report = ""
    if change == "no report":
        report = None
    elif change == "report with zero count":
        report = "violation type: Short\n"
    elif change == "no count":
        log = "\n".join(line for line in log.splitlines() if "DRT-0199" not in line)
    elif change == "unfinished":
        log = log.replace("Complete detail routing.", "")
    work = make_work(tmp_path, cases, log=log, report=report)
    if change == "no log":
        (work / sequencer_flow.ROUTE_LOG).unlink()
    with pytest.raises(ValueError):
        sequencer_flow.figures(work)


@pytest.mark.parametrize("text", [
    "setup_slack_ns = 64.1\n",
    "setup_slack_ns = 64.1\nhold_slack_ns = nan\n",
    "setup_slack_ns = 64.1 ns\nhold_slack_ns = 0.1\n",
    "setup_slack_ns = 64.1\nhold_slack_ns = 0.1\nhold_slack_ns = 0.2\n",
    "",
])
def test_garbled_timing_figures_fail(tmp_path, cases, capsys, text):
    work = make_work(tmp_path, cases, timing={"slow": CLEAN["slow"], "fast": text})
    assert sequencer_flow.main([str(work)]) == 1
    assert capsys.readouterr().out == ""


def test_missing_corner_fails(tmp_path, cases):
    work = make_work(tmp_path, cases, timing={"slow": CLEAN["slow"]})
    with pytest.raises(ValueError, match="timing_fast"):
        sequencer_flow.figures(work)
