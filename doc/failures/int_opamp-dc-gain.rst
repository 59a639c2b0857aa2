Integrator op-amp DC gain at the limit
======================================

Symptom
-------

With LVT PMOS devices the op-amp still reached only 60 dB of DC gain at tt in the loop testbench,
which leaves no margin against the 60 dB limit at the corners.

Cause
-----

The first stage gave 35 dB and the output stage 25 dB. Both were limited by the output conductance
of the L = 0.5 um input pair and drivers.

Fix
---

The input pair and the drivers are L = 1 um at doubled width, and the first-stage loads are
L = 2 um. The DC gain is now 68 dB to 72 dB at every corner, and the differential phase margin
stays above 89 degrees.
