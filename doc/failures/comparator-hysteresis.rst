Comparator follows the previous bit
===================================

Symptom
-------

With +-1 mV inputs at tt, 7 of 16 decisions in the dev_comparator testbench repeated the previous
bit. Decisions after a 600 mV overdrive were right.

Cause
-----

The StrongARM outputs drove the NAND2 inputs of the SR latch directly. The input nfet of the NAND
that holds a 1 has its source node floating near vdd minus Vth, so its channel is nearly empty,
while the other one is fully on. The output that feeds the stronger channel is loaded more and falls
later, which favours the stored bit by more than the 7 mV that 1 mV gives at the latch input.

Fix
---

Each latch output now drives one small inverter, whose output is low at the start of every
decision. The inverters set a NOR2 SR latch. The testbench then reads no wrong decision at tt and
ss_cold.
