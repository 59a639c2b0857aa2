Comparator loses its decision at the falling clock edge
=======================================================

Symptom
-------

The model's block characterisation runs the comparator and the DAC driver through a sequence of
inputs to measure the clock-to-DAC delays. At tt with the mismatch draws of one sample of the
selftest_mismatch bench, the decision for +104 mV of input was right at the rising clock edge and
was lost 0.5 ns after the falling edge, so dout and both DAC ends fell back to 0 for the second
half of the period. The nominal runs at every corner, and a 2048-clock whole-chip tone run at tt
that we searched for such edges, showed none.

Cause
-----

When clk falls the reset pfets pull the low latch output (lat_a) up. That turns on the
cross-coupled nfet of the other side, which joins the high output (lat_b) to its inner node dn,
still near ground from the decision. lat_b fell to 0.15 V before its own reset pfet restored it,
and the inverter behind it passed the dip to the SR latch as a set pulse for the other state.
A large input leaves dn lower than a small one does, and mismatch makes the race worse.

Attempts, not kept
------------------

- Each latch output was passed to the SR latch through a NOR2 with the inverted clock, so that
  both set inputs were held low from one gate delay after the falling edge. In the CI run with
  that change 7 of the 90 mismatch samples still lost a decision in the characterisation, the
  comparator kept 0.14 mV (tt) to 0.36 mV (ff_hot) of memory between decisions, and the function
  row read 2.04 % at ss_cold against its 2 % (1.62 % before). The gates were taken out.
- Three times stronger inner-node resets with half-width output resets, tried on top of the
  gates, left millivolts of memory and made 7 of 12 samples at ff_hot decide wrongly.

The comparator is back to its plain inverters, and the mismatch self-test row stays in the
pending list. A reset that holds the cross-coupled nfets off until the inner nodes are high (a
delayed reset of the outputs, or reset nfets that short dp to lat_a) is the next step.
