Integrator op-amp leakage in power-down
=======================================

Symptom
-------

The step testbench drew 0.3 uA per op-amp in power-down at ff_hot, a large part of the 2 uA budget
of the whole chip.

Cause
-----

The two LVT output drivers conduct about 120 nA each at 85 C even with their gates clamped to vdd.

Fix
---

A regular-Vt PMOS header that is off in power-down is placed between vdd and the driver sources.
It drops about 25 mV at 320 uA and is shared by both drivers, so it degenerates only the common
mode. One op-amp now leaks 80 nA at ff_hot in a DC check with the outputs held at 0.9 V.
