Comparator preamp bias too high
===============================

Symptom
-------

At ss_cold the delay from clk to q was 21.9 ns, while at tt it was about 1 ns.

Cause
-----

The 10 uA bias was scaled down to 2.5 uA with a 2 um pmos against an 8 um diode and then up by 16
in the nmos tail mirror. Narrow-width effects and the larger Vds of the mirror devices raised the
tail current to 56 uA. With 25 kOhm loads the preamp outputs then sat at 0.63 V at ss_cold, so the
nmos input pair of the StrongARM latch was nearly off.

Fix
---

The intermediate current was raised to 5 uA with wider devices (3.5 um pmos, 8 um nmos diode, 64 um
tail), which gives 40 uA at ss_cold in an operating-point check. The loads were cut to about
20 kOhm, which puts the preamp outputs near vdd minus 0.4 V.
