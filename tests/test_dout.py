import numpy as np
import pytest

from giamix import dout

VDD = 1.8
PERIOD = dout.PERIOD


def waveform(bits, delay=2.5e-9, edge=0.3e-9, flips=()):
    """Piecewise-linear dout: bit k settles delay after rising edge k; flips holds (clock, start, end)."""
    points = [(0.0, bits[0] * VDD)]
    level = bits[0]
    for k, bit in enumerate(bits):
        rise = dout.RISE_START + k * PERIOD
        if bit != level:
            points += [(rise + delay, level * VDD), (rise + delay + edge, bit * VDD)]
            level = bit
        for clock, start, end in flips:
            if clock == k:
                points += [(rise + start, bit * VDD), (rise + start + edge, (1 - bit) * VDD),
                           (rise + end, (1 - bit) * VDD), (rise + end + edge, bit * VDD)]
    points.append((dout.RISE_START + len(bits) * PERIOD + 1e-9, level * VDD))
    points.sort()
    time, volts = np.array(points).T
    return time, volts


def write(path, time, volts):
    path.write_text("".join(f" {t:.12e}  {v:.6e}\n" for t, v in zip(time, volts)))


BITS = [0, 1, 1, 0, 1, 0, 0, 0, 1, 1]


def test_bits_are_read_before_the_next_rising_edge():
    bits, lost = dout.decisions(*waveform(BITS), VDD)
    assert list(bits) == BITS
    assert len(lost) == 0


def test_a_late_decision_is_still_read_but_one_after_the_edge_is_not():
    # A bit that settles 40 ns after its edge is read; one that settles after the next edge is lost.
    bits, lost = dout.decisions(*waveform(BITS, delay=40e-9), VDD)
    assert list(bits) == BITS and len(lost) == 0
    bits, lost = dout.decisions(*waveform(BITS, delay=60e-9), VDD)
    assert len(lost) > 0


def test_flip_after_the_falling_edge_is_a_lost_decision():
    # The stored bit flips 52 ns after the rising edge, after clk falls, until the next edge.
    time, volts = waveform(BITS, flips=[(4, 52e-9, 98.5e-9)])
    bits, lost = dout.decisions(time, volts, VDD)
    assert list(lost) == [4]


def test_glitch_before_the_falling_edge_is_not_lost():
    # A dip that recovers before clk falls does not change the bit that is read.
    time, volts = waveform(BITS, flips=[(4, 10e-9, 20e-9)])
    bits, lost = dout.decisions(time, volts, VDD)
    assert list(bits) == BITS and len(lost) == 0


@pytest.mark.parametrize("level", [0.45, 0.55])
def test_unsettled_level_is_lost(level):
    time, volts = waveform(BITS)
    volts = np.where((time > dout.RISE_START + 3 * PERIOD + 5e-9) & (time < dout.RISE_START + 4 * PERIOD),
                     level * VDD, volts)
    time = np.append(time, [dout.RISE_START + 3 * PERIOD + 5.1e-9, dout.RISE_START + 4 * PERIOD - 1e-12])
    order = np.argsort(time, kind="stable")
    bits, lost = dout.decisions(time[order], np.append(volts, [level * VDD] * 2)[order], VDD)
    assert 3 in lost


def test_read_bits_round_trip_and_failure(tmp_path):
    write(tmp_path / "dout.txt", *waveform(BITS))
    assert list(dout.read_bits(tmp_path / "dout.txt", VDD)) == BITS
    write(tmp_path / "dout.txt", *waveform(BITS, flips=[(2, 60e-9, 98.5e-9)]))
    with pytest.raises(dout.LostDecision):
        dout.read_bits(tmp_path / "dout.txt", VDD)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        dout.read_waveform(tmp_path / "dout.txt")


@pytest.mark.parametrize("text", ["", " 0 0\n", " 0 0\n 1e-9 x\n", " 0 0 0\n 1e-9 0 0\n",
                                  " 1e-9 0\n 0 0\n", " 0 0\n 1e-9 nan\n"])
def test_garbled_waveform_fails(tmp_path, text):
    (tmp_path / "dout.txt").write_text(text)
    with pytest.raises(ValueError):
        dout.read_waveform(tmp_path / "dout.txt")


def test_main_checks_every_waveform_of_the_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    write(tmp_path / "dout_positive.txt", *waveform(BITS))
    write(tmp_path / "dout_negative.txt", *waveform(BITS[::-1]))
    dout.main(str(tmp_path))
    assert "decisions_read = 20" in capsys.readouterr().out
    write(tmp_path / "dout_negative.txt", *waveform(BITS, flips=[(1, 55e-9, 98.5e-9)]))
    with pytest.raises(dout.LostDecision):
        dout.main(str(tmp_path))


def test_main_without_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(FileNotFoundError):
        dout.main(str(tmp_path))


def test_window_leaves_out_clocks_outside_it():
    time, volts = waveform(BITS, flips=[(1, 55e-9, 98.5e-9)])
    start = dout.RISE_START + 2 * PERIOD
    bits, lost = dout.decisions(time, volts, VDD, start=start)
    assert list(bits) == BITS[2:] and len(lost) == 0
    bits, lost = dout.decisions(time, volts, VDD, stop=dout.RISE_START + 5 * PERIOD)
    assert list(bits[2:]) == BITS[2:5] and list(lost) == [1]


def test_window_is_read_from_the_deck(tmp_path, monkeypatch):
    deck = tmp_path / "run.sp"
    deck.write_text("title\n.param tpd=10u decisions_to=9.9e-6\n.param decisions_from=2e-6\n")
    assert dout.window_of(deck) == (2e-6, 9.9e-6)
    deck.write_text("title\n.param decisions_to=9.9u\n")
    with pytest.raises(ValueError):
        dout.window_of(deck)
    deck.write_text("title\n.param tpd=10u\n")
    assert dout.window_of(deck) == (0.0, None)


def test_lead_in_is_read_but_not_judged(tmp_path):
    write(tmp_path / "dout.txt", *waveform(BITS, flips=[(1, 55e-9, 98.5e-9)]))
    bits = dout.read_bits(tmp_path / "dout.txt", VDD, check_from=2)
    assert len(bits) == len(BITS) and list(bits[2:]) == BITS[2:]
    with pytest.raises(dout.LostDecision):
        dout.read_bits(tmp_path / "dout.txt", VDD, check_from=1)
