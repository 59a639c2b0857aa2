TIA op-amp tail out of saturation at ff_hot
===========================================

Symptom
-------

After the input pair was cut to W/L = 6/2 to hold it in strong inversion at ss_cold, the tail
device at ff_hot had 0.127 V across it against a saturation voltage of 0.139 V, and carried 79 uA
instead of the mirrored 92 uA.

Cause
-----

The input common mode is fixed at 0.9 V, so the tail only gets what the pair's gate-source voltage
leaves over. At ff_hot the constant-gm reference raises the current by half, which raises both the
pair overdrive and the tail saturation voltage.

Fix
---

The pair is now 8/2, and the bias diode, tail and output sink use L = 0.5 at the same widths. The
tail keeps at least 0.06 V of margin at ss_cold and ff_hot, and the pair still has about 0.15 V of
overdrive at ss_cold. GBW is 20.8 MHz at ss_cold (``benches/tia_loop.sp``).
