Comparator offset in the DC mismatch testbench
==============================================

Symptom
-------

The first dc_mismatch deck found the comparator's trip point with a clocked ramp of 120
clocks. One run at tt took 4 min 20 s, about 45 min of the 8 cores for 90 runs. A DC sweep of
the input with the clock held low took 5 min 40 s, with dynamic gmin stepping failing at
every point.

Cause
-----

The transient carried every block of the deck for 12 us at 0.1 ns steps. In the DC sweep the
SR latch behind the StrongARM is bistable with the clock low, so each operating point had to
be found from scratch.

Fix
---

The offset is taken from the preamp alone: its output at zero and at +2 mV of input gives its
gain and its input-referred offset. The latch offset, divided by a preamp gain of about 6, is
left out, and the testbench says so. One run takes about 5 s.
