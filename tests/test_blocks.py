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


# OP-AMP SERVO

def tanh_amplifier(centre, swing, gain, offset, sign):
    """Output and slope of an amplifier that saturates at centre +- swing, inverting for sign +1."""
    def measure(drive):
        x = -sign * gain * (drive - centre - offset) / swing
        return centre + swing * math.tanh(x), -sign * gain * (1 - math.tanh(x) ** 2)
    return measure


def servo_residual(measure, drive, target, rest, sign):
    output, _ = measure(drive)
    u = math.atanh((drive - rest) / blocks.SERVO_SPAN)
    return output - target - sign * blocks.SERVO_SPAN / blocks.SERVO_GAIN * u


def reference_drive(measure, target, rest, sign):
    """Root of the servo equation by plain bisection on the drive."""
    low, high = rest - blocks.SERVO_SPAN * (1 - 1e-15), rest + blocks.SERVO_SPAN * (1 - 1e-15)
    rising = servo_residual(measure, high, target, rest, sign) > 0
    for _ in range(200):
        middle = (low + high) / 2
        if (servo_residual(measure, middle, target, rest, sign) > 0) == rising:
            high = middle
        else:
            low = middle
    return (low + high) / 2


@pytest.mark.parametrize("sign, centre, offset, target", [
    (1, 0.9, 0.0, 1.3), (1, 0.9, 2e-5, 0.35), (1, 0.9, 5e-3, 1.3), (-1, 0.0, 0.0, 0.6), (-1, 0.0, -8e-3, -0.6)])
def test_servo_point_solves_the_servo_equation(sign, centre, offset, target):
    measure = tanh_amplifier(centre, 0.8, 3000, offset, sign)
    drive, output = blocks.servo_point(measure, target, centre, centre, sign)
    assert drive == pytest.approx(reference_drive(measure, target, centre, sign), abs=1e-10)
    assert output == pytest.approx(target, abs=1e-4)
    assert abs(servo_residual(measure, drive, target, centre, sign)) <= blocks.SERVO_TOLERANCE


@pytest.mark.parametrize("sign, centre, target, drive, output", [
    (1, 0.9, 1.85, 0.8, 1.7), (1, 0.9, -0.1, 1.0, 0.1), (-1, 0.0, 0.95, 0.1, 0.8), (-1, 0.0, -0.95, -0.1, -0.8)])
def test_servo_point_beyond_reach_sits_on_the_limit(sign, centre, target, drive, output):
    found = blocks.servo_point(tanh_amplifier(centre, 0.8, 3000, 0.0, sign), target, centre, centre, sign)
    assert found[0] == pytest.approx(drive, abs=1e-15)
    assert found[1] == pytest.approx(output, abs=1e-12)


def test_servo_point_refuses_the_wrong_polarity():
    with pytest.raises(ValueError):
        blocks.servo_point(tanh_amplifier(0.9, 0.8, 3000, 0.0, -1), 1.3, 0.9, 0.9, 1)


def test_servo_point_gives_up_on_a_step_at_the_target():
    def measure(drive):
        return (1.4 if drive < 0.8999 else 1.2), -3000.0
    with pytest.raises(ValueError):
        blocks.servo_point(measure, 1.3, 0.9, 0.9, 1)


class AmplifierSession:
    """Stand-in for an op-amp session, answering with a tanh amplifier and a one-pole AC table."""

    def __init__(self, text, folder, name, amplifier, kind, pole=5e3):
        self.folder, self.amplifier, self.kind, self.pole = folder, amplifier, kind, pole
        self.drive = None

    def __enter__(self):
        return self

    def __exit__(self, *error):
        return False

    def command(self, *lines):
        for line in lines:
            if line.startswith("alter vdrive dc = "):
                self.drive = float(line.split("=")[1])
        if "ac lin 1 1 1" in lines:
            output, slope = self.amplifier(self.drive)
            return f"amp_slope = {slope!r}\namp_gain = {abs(slope)!r}\namp_output = {output!r}\n"
        if "ac dec 10 1 1g" in lines:
            _, slope = self.amplifier(self.drive)
            frequency = np.logspace(0, 9, 91)
            response = slope / (1 + 1j * frequency / self.pole)
            names = ["v(tia_vt)", "v(tia_inn)"] if self.kind == "tia" else ["v(outp)", "v(outn)", "v(diff)"]
            parts = [response, np.ones(91)] if self.kind == "tia" else [response / 2, -response / 2, np.ones(91)]
            rows = [" frequency " + " ".join(f"{name} {name}" for name in names)]
            for index, f in enumerate(frequency):
                values = " ".join(f"{complex(part[index]).real:.15e} {complex(part[index]).imag:.15e}" for part in parts)
                rows.append(f" {f:.15e} {values}")
            with open(f"{self.folder}/amp_ac.txt", "w") as handle:
                handle.write("\n".join(rows) + "\n")
        return ""


@pytest.mark.parametrize("kind, centre, sign", [("tia", 0.9, 1), ("int", 0.0, -1)])
def test_amplifier_ranges_follow_the_gain_curve(tmp_path, monkeypatch, kind, centre, sign):
    swing, gain, offset = 0.83, 3000.0, 3e-5
    amplifier = tanh_amplifier(centre, swing, gain, offset, sign)
    monkeypatch.setattr(blocks, "Session", lambda text, folder, name: AmplifierSession(
        text, folder, name, amplifier, kind))
    result = blocks.amplifier(str(tmp_path), "amp", "", kind)
    assert result["offset"] == pytest.approx(offset, abs=1e-10)
    assert result["gain"] == pytest.approx(gain, rel=1e-6)
    assert result["gbw"] == pytest.approx(gain * 5e3, rel=1e-3)

    # The gain falls as 1 - x^2 toward the rails, and each range ends inside the swing.
    spec = blocks.AMPLIFIERS[kind]
    for side, key in (("up", "high"), ("down", "low")):
        levels, gains = [centre], [gain]
        for level in map(blocks.level_value, spec[side]):
            levels.append(level)
            gains.append(gain * (1 - ((level - centre) / swing) ** 2))
            if gains[-1] < 0.1 * gain:
                break
        expected = blocks.range_end(levels, gains, levels[-1], 0.1 * gain)
        assert result[key] == pytest.approx(expected, abs=2e-5)
    assert result["high"] - centre == pytest.approx(centre - result["low"], abs=1e-4)


def test_amplifier_without_a_floor_crossing_fails(tmp_path, monkeypatch):
    amplifier = tanh_amplifier(0.9, 5.0, 3000.0, 0.0, 1)
    monkeypatch.setattr(blocks, "Session", lambda text, folder, name: AmplifierSession(
        text, folder, name, amplifier, "tia"))
    with pytest.raises(ValueError):
        blocks.amplifier(str(tmp_path), "amp", "", "tia")



def test_amplifier_with_a_missing_print_fails(tmp_path, monkeypatch):
    class Silent(AmplifierSession):
        def command(self, *lines):
            return super().command(*lines).replace("amp_output", "amp_outpt")

    amplifier = tanh_amplifier(0.9, 0.83, 3000.0, 0.0, 1)
    monkeypatch.setattr(blocks, "Session", lambda text, folder, name: Silent(text, folder, name, amplifier, "tia"))
    with pytest.raises(ValueError):
        blocks.amplifier(str(tmp_path), "amp", "", "tia")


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


class ComparatorSession:
    """Stand-in for the comparator session: a comparator with hysteresis, clock by clock."""

    def __init__(self, folder, after_one, after_zero, vdd=1.8, stuck=None):
        self.folder, self.after_one, self.after_zero, self.vdd, self.stuck = folder, after_one, after_zero, vdd, stuck
        self.values = []

    def command(self, *lines):
        for line in lines:
            if line.startswith("wrdata decision_"):
                self.write(line.split()[1])
        return ""

    def write(self, name):
        edges = blocks.clock_edges(len(self.values))
        previous, rows = False, [" time v(dout)", " 0 0"]
        for edge, value in zip(edges, self.values):
            bit = value > (self.after_one if previous else self.after_zero)
            if self.stuck is not None:
                bit = self.stuck
            rows += [f" {edge + 3e-9:.12e} {self.vdd * previous}", f" {edge + 4e-9:.12e} {self.vdd * bit}"]
            previous = bit
        rows.append(f" {edges[-1] + blocks.CLOCK_PERIOD:.12e} {self.vdd * previous}")
        with open(f"{self.folder}/{name}", "w") as handle:
            handle.write("\n".join(rows) + "\n")


def send_input(session, source, points):
    if source == "vdiff":
        session.values = [float(points[0].split()[1])] + [float(point.split()[1]) for point in points[2::2]]


@pytest.mark.parametrize("after_one, after_zero", [(41.3e-6, -27.9e-6), (-3.2e-3, 1.7e-3)])
def test_decision_runs_find_both_thresholds(tmp_path, monkeypatch, after_one, after_zero):
    monkeypatch.setattr(blocks, "set_pwl", send_input)
    session = ComparatorSession(tmp_path, after_one, after_zero)
    figures, one, zero = blocks.comparator_figures(session, str(tmp_path), 1.8)
    assert one == pytest.approx(after_one, abs=1e-6)
    assert zero == pytest.approx(after_zero, abs=1e-6)
    assert figures["comparator_hysteresis_v"] == pytest.approx(after_one - after_zero, abs=2e-6)
    assert figures["comparator_offset_v"] == pytest.approx((after_one + after_zero) / 2, abs=1e-6)
    assert len(list(tmp_path.glob("decision_*.txt"))) == 15


@pytest.mark.parametrize("stuck", [True, False])
def test_decision_run_with_a_stuck_comparator_fails(tmp_path, monkeypatch, stuck):
    monkeypatch.setattr(blocks, "set_pwl", send_input)
    session = ComparatorSession(tmp_path, 0.0, 0.0, stuck=stuck)
    with pytest.raises(ValueError):
        blocks.decide(session, str(tmp_path), 1.8, [0.0, 0.0], 0)


def test_decision_run_without_a_table_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "set_pwl", send_input)
    session = ComparatorSession(tmp_path, 0.0, 0.0)
    session.command = lambda *lines: ""
    with pytest.raises(FileNotFoundError):
        blocks.decide(session, str(tmp_path), 1.8, [0.0, 0.0], 0)


# NGSPICE SESSIONS

DIVIDER = """* divider
v1 a 0 dc 1
r1 a b 1k
r2 b 0 3k
vp p 0 pwl(0 0 1 0)
rp p 0 1k
.control
set num_threads=1
set numdgt=15
.endc
.end
"""


def test_session_keeps_one_circuit_between_commands(tmp_path):
    with blocks.Session(DIVIDER, str(tmp_path), "divider") as session:
        first = blocks.printed_values(session.command("op", "print v(b)"), ["v(b)"])
        second = blocks.printed_values(session.command("alter v1 dc = 2", "op", "print v(b)"), ["v(b)"])
    assert first["v(b)"] == pytest.approx(0.75, rel=1e-12)
    assert second["v(b)"] == pytest.approx(1.5, rel=1e-12)
    assert "v(b) = 1.5" in (tmp_path / "divider.log").read_text()


def test_session_fails_on_an_error_line(tmp_path):
    with pytest.raises(blocks.SimulationError):
        with blocks.Session(DIVIDER, str(tmp_path), "divider") as session:
            session.command("op", "print v(nowhere)")


def test_session_on_a_broken_deck_fails(tmp_path):
    with pytest.raises(blocks.SimulationError):
        blocks.Session(DIVIDER.replace("* divider\n", "* divider\n.include missing.spice\n"), str(tmp_path), "broken")


def test_session_command_that_overruns_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "NGSPICE_MINUTES", 0.5 / 60)
    with pytest.raises(blocks.SimulationError):
        with blocks.Session(DIVIDER, str(tmp_path), "divider") as session:
            session.command("shell sleep 3")


def test_long_pwl_goes_in_whole(tmp_path):
    # 450 points take three chunks, and each value after a time is negative, as "1e-09 -0.1" once
    # was read as a difference.
    points = [f"{index * 1e-9:.6e} {-0.001 * (index % 7) - 0.1:.9e}" for index in range(450)]
    with blocks.Session(DIVIDER, str(tmp_path), "divider") as session:
        blocks.set_pwl(session, "vp", points)
        log = session.command("let held = @vp[pwl]", "print held[1] held[899] length(held)")
    values = blocks.printed_values(log, ["held[1]", "held[899]", "length(held)"])
    assert values == {"held[1]": -0.1, "held[899]": -0.101, "length(held)": 900}


def test_pwl_check_weights_each_value_by_its_place():
    assert blocks.pwl_check(["0 1", "2 3"]) == pytest.approx((0 * 0 + 1 * 1 + 2 * 2 + 3 * 3) / 4)
    assert blocks.pwl_check(["0 3", "2 1"]) != blocks.pwl_check(["0 1", "2 3"])


def test_refused_alter_is_an_error(tmp_path):
    points = " ".join(f"{index * 1e-9:.6e} 0" for index in range(500))
    with pytest.raises(blocks.SimulationError):
        with blocks.Session(DIVIDER, str(tmp_path), "divider") as session:
            session.command(f"alter vp pwl = [ {points} ]")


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
           "doAnalyses: TRAN:  Timestep too small\ntia_gain = 3000\nalter: too many args.\n"
           "Warning from checkvalid: vector amp_gain is not available or has zero length.\n")
    assert blocks.log_errors(log) == ["Error: no such vector v(x)", "doAnalyses: TRAN:  Timestep too small",
                                      "alter: too many args.",
                                      "Warning from checkvalid: vector amp_gain is not available or has zero length."]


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
