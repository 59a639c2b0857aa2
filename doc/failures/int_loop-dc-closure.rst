Integrator loop testbench falling into a dead operating point
=============================================================

Symptom
-------

With the bias block, the TIA, the mixer, the DAC driver and the whole comparator in the
int_loop testbench, the operating point failed at tt and ff_hot. At ff_hot the second
integrator's outputs, inputs and tail all sat near 0 V, and every measure of the AC runs
found nothing.

Cause
-----

The testbench closes each integrator at DC with inductors from its outputs to its inputs,
which ties the input common mode to the output common mode. With the LVT input pair off, the
CMFB has nothing to act on, so all nodes at 0 V is a second solution. Plain Newton failed on
the comparator's bias and latch nodes, and gmin and source stepping then led into that state.
Node sets on the integrator and TIA nodes helped at tt but not at ff_hot. The real integrator
has no such state, because its input common mode is held by the network resistors.

Fix
---

The comparator is replaced in this testbench by its preamp's gate capacitance (50 fF a side)
and its bias receiver diode, and node sets put the outputs, virtual grounds, TIA and op-amp
inner nodes at their working values. The testbench then converges at every corner, and the
integrators' own start-up is shown by the wake testbench, which starts the whole chip from
power-down.
