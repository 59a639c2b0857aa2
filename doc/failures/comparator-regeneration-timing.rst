DAC edges follow the latch's decision time
==========================================

Symptom
-------

The model bench read 76.1 dB of SNDR at ss_cold against 78.5 dB at tt, and 77.2 dB at ss_cold
with the noise left out. With the clock-to-DAC delays of the block characterisation held at one
value the same parameters gave 82.4 dB, and rounding every edge to the model's step, which hides
a spread of a few hundred picoseconds, gave 80.8 dB.

Cause
-----

The DAC is driven straight from the SR latch behind the StrongARM. A small input takes longer to
regenerate, so the DAC edge moves with the size of the comparator input: 1.85 ns for 100 mV and
2.19 ns for 0.1 mV at ss_cold, 0.12 ns of spread at tt. That input is the shaped quantization
noise, so the spread enters the loop as timing error on the DAC charge, which the loop does not
shape.

Attempt, not kept
-----------------

The first predriver of each DAC side was made a clocked inverter with a weak keeper, open while
a copy of the clock delayed by six inverters was high, so that the DAC edges followed the
delayed clock. The block characterisation then read 1.632 to 1.635 ns at tt from 100 mV down to
0.1 mV and 2.370 to 2.418 ns at ss_cold, and the model bench 78.3 dB at ss_cold. The whole-chip
transients became half as slow again: the 20 us active testbench took 367 s of one core against
242 s before, and the impedance testbench passed 40 minutes at each corner, which put CI far past
its time. The change was taken out again. A retiming stage that costs ngspice fewer time steps
(for example a flip-flop on the falling clock edge, with the loop's excess delay compensated) is
the next step, and the SNDR row stays open in the pending list until then.
