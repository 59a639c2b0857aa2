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
A large input leaves dn lower than a small one does, and the mismatch of that sample made the
race worse than the nominal one.

Fix, partly effective
---------------------

Each latch output now reaches the SR latch through a NOR2 with the inverted clock, so both set
inputs are held low from one gate delay after the falling edge. The delay from the rising edge
grows by about 80 ps. The tt sample then gave its whole delay table, and 20 of 21 mismatch
samples that we ran (3 at tt, 2 at ss_cold, 16 at ff_hot) ran through.

- In sample 11 at ff_hot the race is still lost: a -0.1 V input decided 0 and flipped back to 1
  at the falling edge, because the dip comes before clkb has risen. That sample's
  characterisation stops, so the mismatch self-test row stays in the pending list.
- Three times stronger inner-node resets with half-width output resets were tried to make dp and
  dn rise first. The latch then kept millivolts of memory between decisions and 7 of 12 samples
  at ff_hot, and the nominal ff_hot run, decided wrongly, so that change was taken out.
- The NOR2 gates leave the comparator 0.14 mV (tt) to 0.34 mV (ff_hot) of memory between
  decisions, which the characterisation measures as hysteresis and the model takes in.

A reset that holds the cross-coupled nfets off until the inner nodes are high (a delayed reset
of the outputs, or reset nfets that short dp to lat_a) is the next step.
