Integrator op-amp out of headroom with regular-Vt PMOS
======================================================

Symptom
-------

The first cut of the integrator op-amp used ``pfet_01v8`` for the bias diode, the first-stage
loads, the CMFB diodes and the output drivers. At tt the CMFB gate sat at 0.42 V and the
first-stage outputs at 0.61 V to 0.65 V.

Cause
-----

At these currents the regular-Vt PMOS needs a source-gate voltage of 1.2 V to 1.4 V, so the loads
and the input pair shared too little of the supply, and at 1.62 V nothing would be left.

Fix
---

Every analog PMOS is ``pfet_01v8_lvt`` with L of 1 um or more. The first stage now sits near
1.18 V at tt and the CMFB gate near 1.02 V.
