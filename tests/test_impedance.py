import math

import numpy as np
import pytest

from giamix import design, dout, impedance
from modulator import bitstream

PLAN = {"f_low": 40e3, "f_high": 290.17e3, "f_down": 10e3, "excitation": 0.01,
        "sample": 22e3, "lead_in": 256, "record": 2048}
DC_CURRENT = 2e-6


def bits_for(z_low, z_high, dc=DC_CURRENT):
    """Bitstream of the nominal chain for a sample of z_low at f_L and z_high at f_H."""
    count = PLAN["lead_in"] + PLAN["record"]
    time = (np.arange(count) - PLAN["lead_in"]) / design.CLOCK_HZ
    fundamental = 4 / math.pi * PLAN["excitation"]
    signal = (dc * design.direct_gain(0.0)
              + fundamental / z_low * design.direct_gain(PLAN["f_low"]) * np.cos(2 * np.pi * PLAN["f_low"] * time)
              + fundamental / z_high * design.mixer_gain(PLAN["f_high"]) * np.sin(2 * np.pi * PLAN["f_down"] * time))
    return bitstream(signal)


def test_known_sample_is_measured():
    result = impedance.measure(bits_for(22e3, 22e3), PLAN)
    assert result["zl_ohm"] == pytest.approx(22e3, rel=5e-3)
    assert result["zh_ohm"] == pytest.approx(22e3, rel=5e-3)
    assert result["dc_ua"] == pytest.approx(2.0, rel=5e-3)


@pytest.mark.parametrize("low, high", [(22e3, 44e3), (44e3, 22e3)])
def test_unequal_impedances_in_both_orders(low, high):
    result = impedance.measure(bits_for(low, high, dc=-DC_CURRENT), PLAN)
    assert result["zl_ohm"] == pytest.approx(low, rel=5e-3)
    assert result["zh_ohm"] == pytest.approx(high, rel=5e-3)
    assert result["dc_ua"] == pytest.approx(-2.0, rel=5e-3)


def write_dout(path, bits, vdd=1.8):
    """Step waveform with each bit settled 2.5 ns after its rising clk edge."""
    rows = [(0.0, bits[0] * vdd)]
    for index, bit in enumerate(bits):
        edge = dout.RISE_START + index * dout.PERIOD + 2.5e-9
        rows += [(edge, rows[-1][1]), (edge + 0.3e-9, bit * vdd)]
    rows.append((dout.RISE_START + len(bits) * dout.PERIOD + 1e-9, bits[-1] * vdd))
    path.write_text("".join(f" {time:.12e}  {volts:.6e}\n" for time, volts in rows))


def test_dout_file_round_trip(tmp_path):
    bits = bits_for(22e3, 22e3)
    write_dout(tmp_path / "dout.txt", bits)
    assert np.array_equal(dout.read_bits(tmp_path / "dout.txt", 1.8), bits)


def test_missing_dout_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        dout.read_bits(tmp_path / "dout.txt", 1.8)


# uneven_dout.txt holds points too far apart to give a settled level at each read.
@pytest.mark.parametrize("case", ["garbled_dout.txt", "uneven_dout.txt", "three_column_dout.txt", "empty.txt"])
def test_garbled_dout_fails(case, cases):
    with pytest.raises(ValueError):
        dout.read_bits(cases / case, 1.8)


def test_plan_is_read_from_the_deck(cases):
    plan = impedance.read_plan(cases / "plan_deck.sp")
    assert plan["f_low"] == 40000 and plan["f_high"] == 290170 and plan["record"] == 2048


def test_deck_without_plan_fails(cases):
    with pytest.raises(ValueError):
        impedance.read_plan(cases / "garbled_dout.txt")
