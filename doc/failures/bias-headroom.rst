Bias core out of headroom with regular-Vt PMOS
==============================================

Symptom
-------

The first constant-gm core used ``pfet_01v8`` mirror devices (W/L = 2/4). At tt and 1.8 V the PMOS diode
needed a source-gate voltage of 1.63 V, and the reference current barely moved when the source
resistor was changed by 20 %.

Cause
-----

The regular-Vt PMOS has a threshold near 1.0 V at long channel, so the PMOS diode and the NMOS
diode together need more than 1.62 V. The NMOS side was pushed out of saturation and the loop no
longer set its current through the resistor.

Fix
---

The mirror devices are ``pfet_01v8_lvt`` (W/L = 4/2), and the NMOS units are 4/2. The PMOS diode now
sits about 0.8 V below vdd and the current follows the resistor as expected. The receivers in the
TIA op-amp and in the startup testbench use the same LVT diode, so the bias sinks stay saturated.
