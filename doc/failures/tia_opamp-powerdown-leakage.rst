Electrode current in power-down through the TIA output
======================================================

Symptom
-------

After the TIA output pfet grew to 300/1 (LVT), the powerdown bench at ff_hot read 248 nA
through the electrode against the 100 nA of our own row, and 276 nA from vdd_tia.

Cause
-----

An LVT pfet with its gate at vdd leaks about 1.2 nA/um at ff_hot (a plain operating point of
one device, schematic). The 300 um device pushes that current into vt, and it leaves through
Rf and the sample. A standard-threshold pfet of L = 0.15 is no cure: it leaks about 44 nA/um
there, while the same device at L = 0.25 leaks under 1 pA/um.

Fix
---

A standard-threshold pfet header (400/0.25) in series with the output pfet's source, off in
power-down. It drops about 10 mV at full current and costs under 1 dB of gain. The powerdown
bench at ff_hot then reads 19.5 nA through the electrode and 0.18 uA in all (schematic).
