import math

import numpy as np
import pytest

from giamix import blocks

RF = 40e3
CF = 2e-12
SAMPLE = 22e3


# NOISE

def synthetic_noise(s_current, s_voltage):
    frequency = np.logspace(3, 7, 81)
    current_weight, voltage_weight = blocks.noise_terms(frequency, RF, CF, SAMPLE)
    return frequency, current_weight * s_current, voltage_weight * s_voltage


def test_noise_split_recovers_known_sources():
    frequency, current, voltage = synthetic_noise(4.1e-25, 3.6e-16)
    s_current, s_voltage, error = blocks.noise_split(frequency, current, voltage, RF, CF, SAMPLE)
    assert s_current == pytest.approx(4.1e-25, rel=1e-6, abs=0)
    assert s_voltage == pytest.approx(3.6e-16, rel=1e-6, abs=0)
    assert error < 0.1


def test_noise_split_keeps_the_parts_apart():
    frequency, current, voltage = synthetic_noise(4.1e-25, 3.6e-16)
    s_current, s_voltage, _ = blocks.noise_split(frequency, voltage, current, RF, CF, SAMPLE)
    assert s_current != pytest.approx(4.1e-25, rel=0.5, abs=0)
    assert s_voltage != pytest.approx(3.6e-16, rel=0.5, abs=0)


def test_noise_split_follows_a_doubled_voltage_noise():
    frequency, current, voltage = synthetic_noise(4.1e-25, 3.6e-16)
    s_current, s_voltage, _ = blocks.noise_split(frequency, current, 2 * voltage, RF, CF, SAMPLE)
    assert s_current == pytest.approx(4.1e-25, rel=1e-6, abs=0)
    assert s_voltage == pytest.approx(7.2e-16, rel=1e-6, abs=0)


def test_noise_split_reports_flicker_noise_as_fit_error():
    frequency, current, voltage = synthetic_noise(4.1e-25, 3.6e-16)
    flicker = voltage * (1 + 30e3 / frequency)
    _, s_voltage, error = blocks.noise_split(frequency, current, flicker, RF, CF, SAMPLE)
    assert s_voltage == pytest.approx(3.6e-16 * 4, rel=1e-3, abs=0)
    assert error > 20


def test_noise_split_needs_the_frequencies_in_the_sweep():
    frequency, current, voltage = synthetic_noise(4.1e-25, 3.6e-16)
    with pytest.raises(ValueError):
        blocks.noise_split(frequency[10:], current[10:], voltage[10:], RF, CF, SAMPLE)


def test_noise_split_refuses_a_negative_density():
    frequency, current, voltage = synthetic_noise(4.1e-25, 3.6e-16)
    with pytest.raises(ValueError):
        blocks.noise_split(frequency, current, -voltage, RF, CF, SAMPLE)


def test_noise_rawfile_gives_thermal_noise_of_a_divider(cases):
    vectors = blocks.read_raw(cases / "blocks_noise_raw.txt")
    thermal = math.sqrt(4 * blocks.BOLTZMANN * 300.15 * 1e3) / 2
    assert vectors["frequency"] == pytest.approx([1e3, 1e4])
    assert vectors["onoise_r1"] == pytest.approx([thermal, thermal], rel=1e-4, abs=0)
    assert vectors["onoise_spectrum"] == pytest.approx([thermal * math.sqrt(2)] * 2, rel=1e-4, abs=0)


def test_truncated_rawfile_fails(cases, tmp_path):
    with pytest.raises(ValueError):
        blocks.read_raw(cases / "blocks_noise_truncated_raw.txt")
    with pytest.raises(FileNotFoundError):
        blocks.read_raw(tmp_path / "noise.raw")


# OPEN LOOP

def write_ac_table(path, frequency, output, inputs):
    rows = [" frequency v(tia_vt) v(tia_vt) v(tia_inn) v(tia_inn)"]
    for f, out, into in zip(frequency, output, inputs):
        rows.append(f" {f:.10e} {out.real:.10e} {out.imag:.10e} {into.real:.10e} {into.imag:.10e}")
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("gain, pole", [(3000, 5e3), (800, 40e3)])
def test_single_pole_table_gives_gain_and_gbw(tmp_path, gain, pole):
    frequency = np.logspace(0, 9, 91)
    inputs = np.full(len(frequency), 0.5 + 0.0j)
    output = -inputs * gain / (1 + 1j * frequency / pole)
    write_ac_table(tmp_path / "ac.txt", frequency, output, inputs)
    table = blocks.read_table(tmp_path / "ac.txt", ["v(tia_vt)", "v(tia_inn)"])
    found_gain, unity = blocks.open_loop(table["scale"], table["v(tia_vt)"] / table["v(tia_inn)"])
    assert found_gain == pytest.approx(gain, rel=1e-3)
    assert unity == pytest.approx(math.sqrt(gain ** 2 - 1) * pole, rel=1e-3)


def test_open_loop_needs_a_unity_crossing():
    frequency = np.logspace(0, 3, 31)
    with pytest.raises(ValueError):
        blocks.open_loop(frequency, 1000 / (1 + 1j * frequency / 1e6))
    with pytest.raises(ValueError):
        blocks.open_loop(frequency, 0.5 / (1 + 1j * frequency))


@pytest.mark.parametrize("case", ["blocks_table_garbled.txt", "blocks_table_short_row.txt", "empty.txt"])
def test_garbled_table_fails(cases, case):
    with pytest.raises(ValueError):
        blocks.read_table(cases / case, ["v(tia_vt)", "v(tia_inn)"])


def test_table_with_other_columns_fails(tmp_path):
    frequency = np.logspace(0, 1, 3)
    write_ac_table(tmp_path / "ac.txt", frequency, frequency + 0j, frequency + 0j)
    with pytest.raises(ValueError):
        blocks.read_table(tmp_path / "ac.txt", ["v(outp)", "v(outn)"])
    with pytest.raises(ValueError):
        blocks.read_table(tmp_path / "ac.txt", ["v(tia_vt)"])
    with pytest.raises(FileNotFoundError):
        blocks.read_table(tmp_path / "missing.txt", ["v(tia_vt)"])


# OUTPUT RANGE

def test_range_end_interpolates_log_gain_upward():
    end = blocks.range_end([0.9, 1.0, 1.1, 1.2], [1000, 900, 200, 20], 1.2, 100)
    assert end == pytest.approx(1.1 + 0.1 * math.log(2) / math.log(10))


def test_range_end_uses_the_output_reached_downward():
    end = blocks.range_end([0.9, 0.8, 0.7], [1000, 300, 3], 0.72, 100)
    assert end == pytest.approx(0.8 - 0.08 * math.log(3) / math.log(100))


def test_range_end_needs_a_bracket():
    with pytest.raises(ValueError):
        blocks.range_end([0.9, 1.0, 1.1], [1000, 900, 200], 1.1, 100)
    with pytest.raises(ValueError):
        blocks.range_end([0.9, 1.0, 1.1], [1000, 50, 20], 1.1, 100)


# LO EDGES

def edge(t, at, rising, width=0.1e-9, high=1.8):
    """A linear edge through half supply at time at."""
    ramp = np.clip((t - at) / width + 0.5, 0, 1)
    return high * (ramp if rising else 1 - ramp)


def lo_waveforms(rise, fall):
    """Pin and gates for one rising and one falling lo edge; rise and fall give the gate times."""
    t = np.arange(0, 4e-6, 10e-12)
    lo = edge(t, 1e-6, True, 2e-9) - edge(t, 3e-6, True, 2e-9) + 1.8 * (t > 4e-6)
    lobn_off, lobp_off, lon_on, lop_on = rise
    lon_off, lop_off, lobn_on, lobp_on = fall
    lon = edge(t, lon_on, True) * (t < 2e-6) + edge(t, lon_off, False) * (t >= 2e-6)
    lop = edge(t, lop_on, False) * (t < 2e-6) + edge(t, lop_off, True) * (t >= 2e-6)
    lobn = edge(t, lobn_off, False) * (t < 2e-6) + edge(t, lobn_on, True) * (t >= 2e-6)
    lobp = edge(t, lobp_off, True) * (t < 2e-6) + edge(t, lobp_on, False) * (t >= 2e-6)
    return t, lo, lon, lop, lobn, lobp


RISE = (1.0010e-6, 1.0011e-6, 1.0015e-6, 1.0014e-6)
FALL = (3.0020e-6, 3.0022e-6, 3.0030e-6, 3.0028e-6)


def test_dead_time_and_delay_of_both_edges():
    t, lo, lon, lop, lobn, lobp = lo_waveforms(RISE, FALL)
    dead, delay = blocks.lo_edge_timing(t, lo, lon, lop, lobn, lobp, 0.9, 1e-6, True, 100e-9)
    assert dead == pytest.approx(0.3e-9, abs=2e-12)
    assert delay == pytest.approx(1.25e-9, abs=2e-12)
    dead, delay = blocks.lo_edge_timing(t, lo, lon, lop, lobn, lobp, 0.9, 3e-6, False, 100e-9)
    assert dead == pytest.approx(0.6e-9, abs=2e-12)
    assert delay == pytest.approx(2.5e-9, abs=2e-12)


def test_overlap_gives_a_negative_dead_time():
    overlap = (1.0015e-6, 1.0016e-6, 1.0012e-6, 1.0013e-6)
    t, lo, lon, lop, lobn, lobp = lo_waveforms(overlap, FALL)
    dead, _ = blocks.lo_edge_timing(t, lo, lon, lop, lobn, lobp, 0.9, 1e-6, True, 100e-9)
    assert dead == pytest.approx(-0.4e-9, abs=2e-12)


def test_swapped_pairs_fail():
    t, lo, lon, lop, lobn, lobp = lo_waveforms(RISE, FALL)
    with pytest.raises(ValueError):
        blocks.lo_edge_timing(t, lo, lobn, lobp, lon, lop, 0.9, 1e-6, True, 100e-9)
    with pytest.raises(ValueError):
        blocks.lo_edge_timing(t, lo, lon, lop, lobn, lobp, 0.9, 1e-6, False, 100e-9)


def test_first_crossing_picks_the_direction():
    t, _, lon, _, _, _ = lo_waveforms(RISE, FALL)
    assert blocks.first_crossing(t, lon, 0.9, True, 0, 4e-6) == pytest.approx(RISE[2], abs=1e-12)
    assert blocks.first_crossing(t, lon, 0.9, False, 0, 4e-6) == pytest.approx(FALL[0], abs=1e-12)
    with pytest.raises(ValueError):
        blocks.first_crossing(t, lon, 0.9, True, 2e-6, 4e-6)


# COMPARATOR THRESHOLDS

@pytest.mark.parametrize("after_one, after_zero", [(30e-6, -20e-6), (-20e-6, 30e-6)])
def test_bisection_finds_both_thresholds(after_one, after_zero):
    calls = []

    def decide(values):
        calls.append(values)
        return [values[0] > after_one, values[1] > after_zero]

    brackets = blocks.bisect_thresholds(decide, [(-1e-3, 1e-3), (-1e-3, 1e-3)], 2e-6)
    for (low, high), threshold in zip(brackets, (after_one, after_zero)):
        assert low <= threshold <= high
        assert high - low <= 2e-6
    assert len(calls) == 10
    figures = blocks.threshold_figures(*brackets)
    assert figures["comparator_offset_v"] == pytest.approx(5e-6, abs=2e-6)
    assert figures["comparator_hysteresis_v"] == pytest.approx(after_one - after_zero, abs=2e-6)
    assert figures["comparator_hysteresis_resolution_v"] <= 2e-6


@pytest.mark.parametrize("after_one, after_zero", [(4.3e-3, -7.1e-3), (-7.1e-3, 4.3e-3)])
def test_search_with_several_inputs_a_run(after_one, after_zero):
    calls = []

    def decide(values):
        calls.append(values)
        assert len(values) == 14
        return [value > after_one for value in values[:7]] + [value > after_zero for value in values[7:]]

    brackets = blocks.bisect_thresholds(decide, [(-30e-3, 30e-3), (-30e-3, 30e-3)], 2e-6, points=7)
    for (low, high), threshold in zip(brackets, (after_one, after_zero)):
        assert low <= threshold <= high
        assert high - low <= 2e-6
    assert len(calls) == 5


def test_bisection_fails_outside_its_bracket():
    with pytest.raises(ValueError):
        blocks.bisect_thresholds(lambda values: [value > 2e-3 for value in values],
                                 [(-1e-3, 1e-3), (-1e-3, 1e-3)], 2e-6)


def test_bisection_needs_one_decision_for_each_search():
    with pytest.raises(ValueError):
        blocks.bisect_thresholds(lambda values: [True], [(-1e-3, 1e-3), (-1e-3, 1e-3)], 2e-6)


# NGSPICE OUTPUT

def test_printed_values_are_read_exactly():
    log = "Note: Dynamic gmin stepping completed\nrf_first = 4.0007356432e+04\namp_offset = -2.742005770e-05\n"
    values = blocks.printed_values(log, ["rf_first", "amp_offset"])
    assert values == {"rf_first": 40007.356432, "amp_offset": -2.74200577e-05}


@pytest.mark.parametrize("log", ["other = 1\n", "rf_first = 4.0e+04\nrf_first = 5.0e+04\n", "rf_first = nan\n"])
def test_missing_or_garbled_printed_value_fails(log):
    with pytest.raises(ValueError):
        blocks.printed_values(log, ["rf_first"])


def test_error_lines_are_caught():
    log = ("Warning: Dynamic gmin stepping failed\nError: no such vector v(x)\n"
           "doAnalyses: TRAN:  Timestep too small\ntia_gain = 3000\n")
    assert blocks.log_errors(log) == ["Error: no such vector v(x)", "doAnalyses: TRAN:  Timestep too small"]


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


def test_missing_parameter_fails(cases):
    with pytest.raises(ValueError):
        blocks.read_params_file(cases / "blocks_params.txt", ["rf_ohm", "rtest_ohm"])


def test_writer_refuses_a_non_finite_value(tmp_path):
    with pytest.raises(ValueError):
        blocks.write_params(tmp_path / "params.txt", {"tia_gain": float("inf")}, "tt")


def test_every_parameter_has_a_name():
    names = blocks.PARAMETER_NAMES
    assert len(names) == len(set(names))
    assert "dac_rise_delay_0p1mv_s" in names and "dac_fall_delay_100mv_s" in names
    assert blocks.level_name(0.3e-3) == "0p3mv" and blocks.level_name(30e-3) == "30mv"
