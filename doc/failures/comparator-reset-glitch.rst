Comparator loses its decision at the falling clock edge
=======================================================

Symptom
-------

The model's block characterisation runs the comparator and the DAC driver through a sequence of
inputs to measure the clock-to-DAC delays. At tt with the mismatch draws of one sample of the
selftest_mismatch bench, the decision for +104 mV of input was right at the rising clock edge and
was lost 0.5 ns after the falling edge, so dout and both DAC ends fell back to 0 for the second
half of the period. The nominal runs at every corner, and the 2048-clock whole-chip tone run at
tt that we used to look for it, showed no such edge.

Cause
-----

When clk falls the reset pfets pull the low latch output (lat_a) up. That turns on the
cross-coupled nfet of the other side, which joins the high output (lat_b) to its inner node dn,
still near ground from the decision. lat_b fell to 0.15 V before its own reset pfet restored it,
and the inverter behind it passed the dip to the SR latch as a set pulse for the other state.
A large input leaves dn lower than a small one does, and the mismatch of that sample made the
race worse than the nominal one.

Fix
---

Each latch output now reaches the SR latch through a NOR2 with the inverted clock, so both set
inputs are held low from one gate delay after the falling edge, before the reset can disturb the
latch outputs. The delay from the rising edge is unchanged, because clkb falls long before any
decision. The same sample then gave its whole delay table, and three mismatch samples of the
selftest_mismatch bench at tt ran through.
