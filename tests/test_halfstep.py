import numpy as np
import pytest

from giamix import design, dout, halfstep

VDD = 1.8
PERIOD = dout.PERIOD
BITS = [1, 0, 0, 1, 1, 0, 1, 0, 1, 1, 0, 0]


def run(delays, bits=BITS, vg_offset=0.0, step=20e-12):
    """Waveforms of a run whose DAC ends follow each bit after its own delay."""
    time = np.arange(0, dout.RISE_START + (len(bits) + 1) * PERIOD, step)
    level = np.full(time.shape, float(bits[0]))
    for k, (bit, delay) in enumerate(zip(bits, delays)):
        level[time >= dout.RISE_START + k * PERIOD + delay] = bit
    dac1p = design.VREFN + level * (design.VREFP - design.VREFN)
    dac1n = design.VREFP + design.VREFN - dac1p
    vg = np.full(time.shape, 0.9)
    # x2p - x2n is -10 mV through the clocks that decide a 1 and +10 mV through the others
    state = np.zeros(time.shape)
    for k, bit in enumerate(bits):
        edge = dout.RISE_START + k * PERIOD
        state[(time > edge - PERIOD / 2) & (time <= edge + PERIOD / 2)] = -0.01 if bit else 0.01
    return time, {"dout": level * VDD, "dac1p": dac1p, "dac1n": dac1n, "vg1p": vg + vg_offset, "vg1n": vg,
                  "x2p": 0.9 + state / 2, "x2n": 0.9 - state / 2}


def test_equal_runs_give_no_error():
    figures = halfstep.compare(run([2e-9] * 12), run([2e-9] * 12), 1, VDD)
    assert figures["edge_error_rms_ps"] == pytest.approx(0, abs=1e-6)
    assert figures["charge_error_rms_fc"] == pytest.approx(0, abs=1e-3)
    assert figures["edge_delay_mean_ns"] == pytest.approx(2.0, abs=0.02)


@pytest.mark.parametrize("shift", [+40e-12, -40e-12])
def test_shifted_edge_is_measured_with_its_sign(shift):
    late = [2e-9] * 12
    late[5] += shift
    figures = halfstep.compare(run(late), run([2e-9] * 12), 1, VDD)
    assert figures["edge_error_max_ps"] == pytest.approx(40, abs=2)
    # One edge of 0.8 V differential steps moves the charge by 2 * 0.8 V / Rdac1 times the shift.
    charge = 2 * (design.VREFP - design.VREFN) / design.RDAC1 * 40e-12 * 1e15
    assert figures["charge_error_max_fc"] == pytest.approx(charge, rel=0.1)


def test_virtual_ground_error_moves_the_charge():
    figures = halfstep.compare(run([2e-9] * 12, vg_offset=1e-3), run([2e-9] * 12), 1, VDD)
    assert figures["charge_error_rms_fc"] == pytest.approx(1e-3 / design.RDAC1 * PERIOD * 1e15, rel=0.01)


def test_comparison_stops_where_the_decisions_differ():
    other = list(BITS)
    other[8] = 1 - other[8]
    figures = halfstep.compare(run([2e-9] * 12), run([2e-9] * 12, bits=other), 1, VDD)
    assert figures["clocks_compared"] == 7


def test_no_agreeing_clock_fails():
    other = [1 - bit for bit in BITS]
    with pytest.raises(ValueError):
        halfstep.compare(run([2e-9] * 12), run([2e-9] * 12, bits=other), 1, VDD)


def write(path, time, values):
    columns = []
    for name in halfstep.COLUMNS:
        columns += [time, values[name]]
    np.savetxt(path, np.column_stack(columns))


def test_file_round_trip_and_bad_files(tmp_path):
    time, values = run([2e-9] * 12)
    write(tmp_path / "run.txt", time, values)
    read_time, read_values = halfstep.read_run(tmp_path / "run.txt")
    assert np.allclose(read_time, time) and np.allclose(read_values["dac1n"], values["dac1n"])
    with pytest.raises(FileNotFoundError):
        halfstep.read_run(tmp_path / "missing.txt")
    (tmp_path / "short.txt").write_text("0 1 0 1\n1e-9 1 1e-9 1\n")
    with pytest.raises(ValueError):
        halfstep.read_run(tmp_path / "short.txt")
    (tmp_path / "text.txt").write_text("0 1 0 1 0 1 0 1 0 x\n")
    with pytest.raises(ValueError):
        halfstep.read_run(tmp_path / "text.txt")


def test_wrong_decision_is_counted_and_a_right_one_is_not():
    time, values = run([2e-9] * 12)
    assert halfstep.wrong_decisions(time, values, VDD, 0, 12) == 0
    edge = dout.RISE_START + 5 * PERIOD
    flipped = dict(values)
    window = (time > edge - PERIOD / 2) & (time <= edge + PERIOD / 2)
    flipped["x2p"] = np.where(window, 2 * 0.9 - values["x2p"], values["x2p"])
    flipped["x2n"] = np.where(window, 2 * 0.9 - values["x2n"], values["x2n"])
    assert halfstep.wrong_decisions(time, flipped, VDD, 0, 12) == 1
    # an input inside the margin is not judged
    small = dict(values)
    small["x2p"] = 0.9 + (values["x2p"] - 0.9) * 0.05
    small["x2n"] = 0.9 + (values["x2n"] - 0.9) * 0.05
    assert halfstep.wrong_decisions(time, small, VDD, 0, 12) == 0
