import re
import shutil

import pytest

from giamix import blocks, decks

HALF_CLOCK = 0.5 / 10.24e6


def tt_params(cases):
    return blocks.read_params_file(cases / "blocks_params_tt.txt", blocks.PARAMETER_NAMES)


def tt_figures(cases):
    """Every figure the decks print at tt, from the parameter file of a tt run."""
    params = tt_params(cases)
    figures = dict(params)
    for stage, swing in (("int1", params["int1_swing_v"]), ("int2", params["int2_swing_v"])):
        figures[f"{stage}_out_high_v"] = swing
        figures[f"{stage}_out_low_v"] = -swing
    for name, (positive, negative) in blocks.SIDES.items():
        figures[positive] = figures[negative] = params[name]
    return figures


# PRINTED FIGURES

def test_lo_log_gives_its_figures(cases):
    printed = decks.figures((cases / "blocks_lo.log").read_text())
    values = blocks.read_figures(printed, blocks.FIGURES["char_lo"], "char_lo")
    assert values == {"lo_dead_time_s": 4.644499999999e-10, "lo_delay_s": 1.086775e-09}


@pytest.mark.parametrize("case", ["blocks_lo_nan.log", "blocks_lo_twice.log", "empty.txt"])
def test_missing_or_doubtful_figure_fails(cases, case):
    printed = decks.figures((cases / case).read_text())
    with pytest.raises(ValueError):
        blocks.read_figures(printed, blocks.FIGURES["char_lo"], "char_lo")


def test_garbled_figure_fails(cases):
    with pytest.raises(ValueError):
        blocks.read_figures(decks.figures((cases / "blocks_lo_garbled.log").read_text()),
                            blocks.FIGURES["char_lo"], "char_lo")


def test_figure_repeated_alike_is_read():
    printed = decks.figures("tia_gain     =  3.270022e+03\ntia_gain = 3.270022000000e+03\n")
    assert blocks.read_figures(printed, ["tia_gain"], "char_tia") == {"tia_gain": 3270.022}


def test_error_lines_are_caught():
    log = ("Warning: Dynamic gmin stepping failed\nError: no such vector v(x)\n"
           "doAnalyses: TRAN:  Timestep too small\ntia_noise_fit_error_pct = 56.03\n"
           " meas tran late find v(b) at=2u failed!\n"
           "Warning from checkvalid: vector tia_gain is not available or has zero length.\n")
    assert blocks.log_errors(log) == ["Error: no such vector v(x)", "doAnalyses: TRAN:  Timestep too small",
                                      "meas tran late find v(b) at=2u failed!",
                                      "Warning from checkvalid: vector tia_gain is not available or has zero length."]


def test_clean_log_has_no_errors(cases):
    assert blocks.log_errors((cases / "blocks_lo.log").read_text()) == []


# DECK RUNS

@pytest.fixture
def kit(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* no kit\n")
    netlist.write_text("* no cells\n")
    return header, netlist


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_deck_run_reads_a_known_divider(cases, kit, tmp_path):
    values = blocks.run_deck(cases / "blocks_divider.sp", ["midpoint", "quarter"], *kit, tmp_path / "run")
    assert values["midpoint"] == pytest.approx(0.125, rel=1e-9)
    assert values["quarter"] == pytest.approx(0.25, rel=1e-9)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_deck_with_a_failed_measure_fails(cases, kit, tmp_path):
    with pytest.raises(blocks.SimulationError):
        blocks.run_deck(cases / "blocks_divider_late_meas.sp", ["midpoint"], *kit, tmp_path / "run")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_deck_without_a_name_fails(cases, kit, tmp_path):
    with pytest.raises(ValueError):
        blocks.run_deck(cases / "blocks_divider.sp", ["midpoint", "third"], *kit, tmp_path / "run")


def fake_run(figures, calls, broken=None, error_line=None):
    """Stand-in for decks.run that prints the tt figures of each deck into its log."""
    def run(path, header, netlist, work_dir, name, timeout_s, params=None):
        calls.append((name, dict(params or {})))
        values = {key: [figures[key]] for key in blocks.FIGURES[name] if key != broken}
        lines = [f"{key} = {value[0]!r}" for key, value in values.items()]
        if error_line and name == "char_comparator":
            lines.append(error_line)
        (work_dir / f"{name}.log").write_text("\n".join(lines) + "\n")
        return values
    return run


def test_characterise_gives_every_parameter(cases, kit, tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(decks, "run", fake_run(tt_figures(cases), calls))
    params = blocks.characterise(*kit, tmp_path / "run")
    assert params == tt_params(cases)
    assert [name for name, _ in calls] == list(blocks.DEPTHS["full"])
    assert all(not params for _, params in calls)


def test_short_characterisation_coarsens_the_comparator_and_lo_grids(cases, kit, tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(decks, "run", fake_run(tt_figures(cases), calls))
    blocks.characterise(*kit, tmp_path / "run", depth="short")
    settings = dict(calls)
    assert settings["char_comparator"] == {"threshold_passes": 3, "grid_step": "100p"}
    assert settings["char_lo"] == {"lo_grid_step": "40p"}
    assert all(not settings[deck] for deck in settings if deck not in ("char_comparator", "char_lo"))


def test_characterise_with_a_missing_figure_fails(cases, kit, tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "run", fake_run(tt_figures(cases), [], broken="dac_fall_delay_0p3mv_s"))
    with pytest.raises(ValueError, match="dac_fall_delay_0p3mv_s"):
        blocks.characterise(*kit, tmp_path / "run")


def test_characterise_with_an_error_line_fails(cases, kit, tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "run", fake_run(tt_figures(cases), [],
                                              error_line="Error: a comparator decision or DAC edge went wrong"))
    with pytest.raises(blocks.SimulationError):
        blocks.characterise(*kit, tmp_path / "run")


def test_unknown_depth_fails(kit, tmp_path):
    with pytest.raises(ValueError):
        blocks.characterise(*kit, tmp_path / "run", depth="quick")


# DECK FILES

@pytest.mark.parametrize("deck", list(blocks.FIGURES))
def test_deck_prints_every_figure_it_owes(deck):
    text = (decks.ROOT / "benches" / f"{deck}.sp").read_text()
    printed = {word for line in text.splitlines() if line.strip().startswith("print ")
               for word in line.split()[1:]}
    assert set(blocks.FIGURES[deck]) <= printed
    assert re.search(r"^set num_threads=1$", text, re.M)


@pytest.mark.parametrize("depth", list(blocks.DEPTHS))
def test_depth_settings_name_parameters_of_their_decks(depth):
    for deck, settings in blocks.DEPTHS[depth].items():
        text = (decks.ROOT / "benches" / f"{deck}.sp").read_text()
        for name in settings:
            assert re.search(rf"^\.param {name}=", text, re.M), f"{deck} has no .param {name}"


def test_decks_cover_every_parameter():
    printed = {name for names in blocks.FIGURES.values() for name in names}
    derived = {"int1_swing_v", "int2_swing_v"}
    assert set(blocks.PARAMETER_NAMES) - derived <= printed


# PARAMETERS

@pytest.mark.parametrize("high, low, swing", [(1.39, -1.36, 1.36), (1.30, -1.37, 1.30)])
def test_swing_is_the_smaller_side(cases, high, low, swing):
    figures = tt_figures(cases)
    figures["int1_out_high_v"], figures["int1_out_low_v"] = high, low
    assert blocks.parameters(figures)["int1_swing_v"] == swing


def test_missing_parameter_fails(cases):
    figures = tt_figures(cases)
    del figures["lo_delay_s"]
    with pytest.raises(ValueError, match="lo_delay_s"):
        blocks.parameters(figures)


@pytest.mark.parametrize("positive, negative", [(10.0e3, 9.4e3), (9.4e3, 10.0e3)])
def test_uneven_network_sides_fail(cases, positive, negative):
    figures = tt_figures(cases)
    figures["rmix_p_ohm"], figures["rmix_n_ohm"] = positive, negative
    with pytest.raises(ValueError, match="rmix"):
        blocks.check_sides(figures)


def test_sides_within_five_percent_pass(cases):
    figures = tt_figures(cases)
    figures["rdac1_p_ohm"], figures["rdac1_n_ohm"] = 13.0e3, 12.5e3
    blocks.check_sides(figures)


def test_tt_parameters_are_physical(cases):
    blocks.check_physical(tt_params(cases))


@pytest.mark.parametrize("name, value, message", [
    ("rf_ohm", 20e3, "rf_ohm"), ("c1_f", 64e-12, "c1_f"), ("int2_gain", 5.0, "int2_gain"),
    ("mixer_ron_ohm", -79.0, "mixer_ron_ohm"), ("dac_rise_delay_1mv_s", HALF_CLOCK, "dac_rise_delay_1mv_s"),
    ("dac_fall_delay_n_s", -1e-9, "dac_fall_delay_n_s"), ("tia_noise_rf_thermal_ratio", 0.5, "rf_thermal"),
    ("tia_noise_sample_thermal_ratio", 2.0, "sample_thermal"), ("tia_out_low_v", 1.0, "TIA output range"),
    ("tia_out_high_v", 0.8, "TIA output range")])
def test_impossible_value_fails(cases, name, value, message):
    params = tt_params(cases)
    params[name] = value
    with pytest.raises(ValueError, match=message):
        blocks.check_physical(params)


# PARAMETER FILES

def test_parameter_file_round_trip(tmp_path):
    params = {"tia_gain": 3270.03709, "cf_f": 2.08914554e-12, "rf_ohm": 40007.3564}
    blocks.write_params(tmp_path / "params.txt", params, "tt")
    lines = (tmp_path / "params.txt").read_text().splitlines()
    assert lines[0] == "# block parameters, tt, written by giamix.blocks"
    assert [line.split()[0] for line in lines[1:]] == ["cf_f", "rf_ohm", "tia_gain"]
    assert blocks.read_params_file(tmp_path / "params.txt", params) == params


def test_parameter_file_with_comments(cases):
    params = blocks.read_params_file(cases / "blocks_params.txt", ["rf_ohm", "tia_gain", "cf_f"])
    assert params == {"rf_ohm": 40007.3564, "tia_gain": 3270.03709, "cf_f": 2.08914554e-12}


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        blocks.read_params_file(tmp_path / "params.txt")


@pytest.mark.parametrize("case", ["blocks_params_garbled.txt", "blocks_params_duplicate.txt",
                                  "blocks_params_not_finite.txt"])
def test_bad_parameter_file_fails(cases, case):
    with pytest.raises(ValueError):
        blocks.read_params_file(cases / case)


def test_parameter_missing_from_file_fails(cases):
    with pytest.raises(ValueError):
        blocks.read_params_file(cases / "blocks_params.txt", ["rf_ohm", "rtest_ohm"])


def test_writer_refuses_a_non_finite_value(tmp_path):
    with pytest.raises(ValueError):
        blocks.write_params(tmp_path / "params.txt", {"tia_gain": float("inf")}, "tt")


def test_every_parameter_has_a_name():
    names = blocks.PARAMETER_NAMES
    assert len(names) == len(set(names)) == 66
    assert "dac_rise_delay_0p1mv_s" in names and "dac_fall_delay_100mv_s" in names
