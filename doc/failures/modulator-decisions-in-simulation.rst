Modulator stuck in a large limit cycle in simulation
====================================================

Symptom
-------

The first impedance run at tt read |Z| at f_H 78 % high and |Z| at f_L 5.6 % high. The
bitstream had runs of eight to twelve equal bits, both integrators swung close to the rails, and
the spectrum carried 0.01 to 0.02 of full scale between 25 and 65 kHz. The DC current was still
right within 1 %, because the loop kept its charge balance.

Cause
-----

The comparator made wrong decisions with the preamp output 0.5 V apart. The StrongARM was shown
alone to decide right over the whole input range with a slow ramp, but with a 310 kHz sine of
0.7 V at its input it gave 3 wrong decisions in 200 at default tolerances and 6 to 10 with the
looser tolerances (reltol 3e-3, trtol 15) that had been set to shorten the runs. With the time step
held under 50 ps the wrong decisions were gone, so ngspice's step control was stepping over the
regeneration. Each wrong decision is a large error for the loop, and from the operating point,
where both integrators sit at their rails, the loop never recovered.

Fix
---

- Every whole-chip testbench runs at default tolerances.
- The testbench clock is a PWL source with seven extra corners in the 1.3 ns after each rising
  edge. They are breakpoints, so the steps stay short while the latch regenerates. The comparator
  alone then made no wrong decision above 10 mV, and the chip recovered from the rails within 45
  clocks, as a behavioural model of the same loop does.
- The impedance and selftest testbenches, which read only dout, use device bypass to save a
  quarter of their run time. With the clock breakpoints it gave no wrong decision above 10 mV.

Later
-----

The clock breakpoints and device bypass were taken out again, and every whole-chip testbench now
steps with the truncation error control alone at default tolerances. Each breakpoint restarts
the step with a backward-Euler step at a tenth of its size, and bypass skips the latch devices
while the difference between its sides is small, so both moved the DAC edges more against a run
at half the step than the plain step control did. Every testbench now fails a run in which a
decision changes between the falling clk edge and the next rising one. The note *Time step of
the whole-chip testbenches* has the figures.
