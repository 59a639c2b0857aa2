WE switch on-resistance at ss_cold
==================================

Symptom
-------

The first WE-side transmission gate (LVT NMOS 10/0.15, LVT PMOS 16/0.35) measured 1190 ohm at
ss_cold, three times the 400 ohm limit (0.5 % of Rtest).

Cause
-----

Both terminals sit at 0.9 V. With a 1.62 V gate and its body at vss, the LVT NMOS sees only 0.72 V of
gate drive against a threshold raised by body effect, so it is nearly off. The PMOS carries almost
all of the current.

Fix
---

The PMOS was widened to 72 um and the NMOS reduced to 6 um, which only helps at the fast corners
and adds leakage. The gate now measures 299 ohm at ss_cold, 145 ohm at tt and 102 ohm at ff_hot
(``benches/dev_selftest_switch.sp``).
