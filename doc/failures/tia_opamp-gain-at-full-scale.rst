TIA op-amp gain lost at full scale
==================================

Symptom
-------

With -10 uA into WE at ss_cold, vt sits at 1.34 V on a 1.62 V supply. The first-landing op-amp
gave 49.8 dB at mid-scale and 33.0 dB there (``benches/dev_tia_gain.sp``, schematic), because
the 26.7/1 output pfet had a saturation voltage of 0.44 V and only 0.28 V across it.

Cause
-----

Two things were wrong at once. The output pfet was too narrow for 0.26 V of headroom, and
n1 sat at 0.45 V, which left the input pair almost in triode, so the first stage had little
gain even where the output stage was fine.

We first widened the output pfet (300/1) and moved the input pair to L = 4. That gave 62 to 64
dB at tt and ss_cold but 51 dB at ff_hot, where the mirror load ran 0.14 V off balance with
the output device and its own drain came within 0.16 V of saturation. Larger loads brought
ff_hot to 61 dB, still without margin for the 1.62 V, 85 C crossing.

Fix
---

- The input pair is cascoded. The cascode gates sit a 25 kOhm drop above a replica diode on
  the tail, so the pair keeps about 0.25 V at every corner while n1 still has room for the
  output pfet's gate at 1.62 V.
- The pair runs in moderate inversion (48/4), with Cc raised to 2 pF to keep the GBW.
- The mirror loads (120/3) run at the current density of the output pfet, so n1 and nd agree
  within a few mV and the input offset is under 0.1 mV.
- The output sink is 480/1, mirrored from a 32/1 diode.

``benches/dev_tia_gain.sp`` on the schematic then reads at least 67.9 dB at ss_cold, 68.9 dB at
tt, 65.0 dB at ff_hot and 62.5 dB at ff with 1.62 V, over -10 to +10 uA. GBW at ss_cold is
18.5 MHz and the tia_loop phase margin is at least 67.8 deg.
