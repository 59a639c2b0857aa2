DAC edges follow the latch's decision time
==========================================

Symptom
-------

The model bench read 75.5 dB of SNDR at ss_cold against 78.1 dB at tt, and 77.2 dB at ss_cold
with the noise left out. With the clock-to-DAC delays of the block characterisation held at one
value the same parameters gave 82.4 dB, and rounding every edge to the model's step, which hides
a spread of a few hundred picoseconds, gave 80.8 dB.

Cause
-----

The DAC was driven straight from the SR latch behind the StrongARM. A small input takes longer to
regenerate, so the DAC edge moved with the size of the comparator input: 1.85 ns for 100 mV and
2.19 ns for 0.1 mV at ss_cold (0.12 ns of spread at tt). That input is the shaped quantization
noise, so the spread enters the loop as timing error on the DAC charge, which the loop does not
shape.

Fix
---

The first predriver of each DAC side became a clocked inverter with a weak keeper, open while a
copy of the clock delayed by six inverters is high. The DAC edges now follow the delayed clock,
which comes after the slowest decision of the table. The block characterisation then reads
1.632 to 1.635 ns at tt from 100 mV down to 0.1 mV, and 2.370 to 2.418 ns at ss_cold. The model
bench gives 78.3 dB at ss_cold. The delay adds 0.4 to 0.5 ns of excess loop delay at tt, which
the loop tolerates (the model reads within 0.5 dB of its earlier figure with a constant delay
from 1 to 3 ns).
