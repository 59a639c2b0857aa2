DAC driver leakage in power-down
================================

Symptom
-------

The first DAC driver drew 0.63 uA from vdd_dig in power-down at ff_hot in the dev_dac_driver
testbench, while the reference pins drew well under 1 nA.

Cause
-----

The gate logic used pfet_01v8 at L = 0.15 um. At ff_hot such a pfet conducts about 50 nA per um of
width with its gate at the source, and the NOR2 pfets held off by pd, 20 um wide, carry the full
supply. At L = 0.18 um the same device leaks about 2.5 nA/um and at L = 0.25 um about 2.6 pA/um.

Fix
---

Every logic pfet is drawn at L = 0.25 um with its width raised by about a quarter. The testbench now
reads 4 nA from vdd_dig in power-down at ff_hot. The comparator and the clock buffer use the same
rule from the start.
