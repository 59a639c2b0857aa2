Integrator loop testbench
=========================

Symptom
-------

Three problems came from the testbenches and not from the blocks:

- Tian's probe at the op-amp outputs gave a common-mode loop gain below -30 dB at every frequency.
- At ss_cold the operating point of the second integrator had both outputs near 0.08 V.
- The transient of the step testbench stopped at its first time step.

Cause
-----

The CMFB sense resistors sit inside the op-amp, on the driver side of the probe, so the probe never
broke the common-mode loop. The 1 GH inductors that close the integrators at DC also tie the input
common mode to the output, which makes an off input pair a valid DC solution. In a transient the
same inductors make the first time step fail.

Fix
---

The common-mode loop gain is taken from the closed-loop response to each op-amp's own vcm
reference, T = H/(1 - H), which holds because the sense divider has unity gain. The outputs are
preset to 0.9 V with a nodeset. The step testbench has no inductors and starts in power-down, where
the operating point is defined. In the chip the input common mode is set by the resistors, which
do not allow the low state, but the wake-up of the whole front end should confirm it.
