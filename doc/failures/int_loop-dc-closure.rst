Integrator loop testbench falling into a dead operating point
=============================================================

Symptom
-------

With the bias block, the TIA, the mixer, the DAC driver and the whole comparator in the
int_loop testbench, the operating point failed at tt and ff_hot. At ff_hot the second
integrator's outputs, inputs and tail all sat near 0 V, and every measure of the AC runs
found nothing. A first fix (the comparator replaced by its preamp load, node sets on the
integrator and TIA nodes) converged at the three CI corners, but the same state came back at
the ff_rc_high crossing (ff, 1.62 V, -20 C, resistors and capacitors high). There the second
integrator settled with its outputs at 6 mV and its tail at 0 V.

Cause
-----

The testbench closed each integrator at DC with inductors from its outputs to its inputs,
which ties the input common mode to the output common mode. With the LVT input pair off, the
CMFB has nothing to act on, and the output sink in triode can absorb the 14 uA or so that the
second integrator's resistors deliver at 0 V, so all nodes near 0 V is a second solution.
Plain Newton failed at ff_rc_high, and gmin stepping then led into that state. Node sets only
steer the solver, so they cannot remove the second solution. The real integrator has no such state, because its input common mode is held by the
network resistors.

A passive DC path from the outputs to the inputs always couples the two common modes as
strongly as it closes the differential loop, so the closure cannot simply be made
differential. It can, however, be made weak enough that the network keeps control of the input
common mode.

Fix
---

Each integrator is now closed at DC through a resistor from each output to the opposite
virtual ground, in series with a 1e12 H inductor that opens it at every frequency read. The
resistor is about ten times the network's own resistance at the virtual ground (40 kOhm for
the first integrator, 500 kOhm for the second). With the outputs at 0 V the network still holds
the input common mode near 0.8 V, resistors high included, so the input pair conducts and the
CMFB pulls the outputs back to VCM. The dead state is therefore not a solution of the new
testbench. Started from node sets at that state, the solver ended in the working point at
ff_rc_high and ff_hot.

The DAC driver is held in one state, so each DAC resistor carries 0.4 V. The old short closure
passed that current (about 30 uA a side at tt) through the first integrator's outputs, and the
resistive closure would turn it into a large output offset. A copy of each DAC resistor, behind
its own 1e12 H inductor, returns the current from the opposite DAC end at DC. The copies use the
network's own res_high_po geometry, so they track it at every corner. The op-amp outputs now sit
at their common mode and carry no DC load, as on average in the chip, and the first integrator's
input common mode is 0.900 V at tt instead of following the outputs.

Node sets remain only as start values (loop nodes at VCM, the op-amps' inner nodes, the DAC
logic at its held state). Without them plain Newton fails on the DAC logic at ff_rc_high and on
the op-amps' inner nodes at slow_cold and ss_rc_low. Every analysis then needs gmin stepping,
which reaches the same point but costs about three times the CPU time.

The AC loops are the same as before. The differential margin of the first integrator fell by
0.8 to 1.8 deg at every corner, and every other margin moved by 0.2 deg or less. The change
comes from the DAC current that the old closure put through the outputs. At tt the p-side
driver, which the half-circuit reading of Tian's probe uses, ran at 224 uA and the n side at
162 uA, and both now run at 194 uA. The old closure with only the current return added gave
94.7 deg at tt, against 95.9 deg before and 94.6 deg with the whole fix (the tt deck written by
``signoff sim signoff/giamix.toml int_loop --corner tt``, with the current return added).

The table gives the CI corners from ``signoff sim signoff/giamix.toml int_loop --corner X``,
which simulates the extracted TIA op-amp, feedback and mixer and the schematics of the other
blocks. The crossings are given in *Crossings* (section Results).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - int1 / int2 pm_deg, before
     - 95.9 / 98.4
     - 99.1 / 100.0
     - 92.0 / 95.9
   * - int1 / int2 pm_deg, after
     - 94.6 / 98.3
     - 97.3 / 99.8
     - 91.2 / 95.8
   * - int1 / int2 cm_pm_deg, before
     - 69.6 / 68.7
     - 73.3 / 72.7
     - 67.3 / 65.8
   * - int1 / int2 cm_pm_deg, after
     - 69.6 / 68.7
     - 73.4 / 72.7
     - 67.2 / 65.7

The integrators' own start-up from power-down is shown by the wake testbench.
