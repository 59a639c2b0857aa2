Logic leakage in power-down at ff_hot
=====================================

Symptom
-------

With pd asserted, the self-test switch drew 0.34 uA from vdd_dig at ff_hot, above the 0.2 uA
allowed for it. The power-down inverters in the bias and TIA op-amp added 0.05 uA and 0.08 uA.

Cause
-----

A ``pfet_01v8`` at L = 0.15 um leaks about 57 nA per um of width at ff_hot with its gate at the
source. Each inverter and NOR in the decoder has one such device off with the full supply across it.

Fix
---

Every logic and clamp PMOS now has L = 0.5 um, which cuts its off current by more than five
decades. The whole group (bias, TIA op-amp, feedback network and switch) measures 0.032 uA in
power-down at ff_hot, most of it in the TIA op-amp.
