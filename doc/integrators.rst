Loop filter integrators
=======================

Both integrators of the modulator use the same fully differential two-stage Miller op-amp
(``int_opamp``) around their own resistor and MIM networks (``int1_network``, ``int2_network``).
The op-amp inputs go to the virtual grounds, inp to vgp and inn to vgn. The capacitor from vgp runs
to outn and the one from vgn to outp, so each integrator inverts around its own capacitors. Current
into vgp raises outp - outn.

Op-amp
------

An LVT NMOS pair drives LVT PMOS loads whose gate is the output of the CMFB amplifier. The second
stage is an LVT PMOS common-source driver on an NMOS sink. Output common mode is sensed with two
200 kOhm resistors bypassed by 0.2 pF and compared with vcm by an LVT pair, so vcm sees only a gate.
A 1.94 pF Miller capacitor with 1.5 kOhm in series sets the GBW near 30 MHz. The ib pin takes the
10 uA sink of the bias block into an LVT diode to vdd.

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - vdd, vss
     - supply (vdd_int1 or vdd_int2) and ground
   * - pd
     - high turns every current off
   * - ib
     - 10 uA sink from the bias block
   * - inp, inn
     - inputs, to vgp and vgn
   * - outp, outn
     - outputs, outp follows inp - inn
   * - vcm
     - output common-mode reference, 0.9 V

With pd high the mirror gates are clamped to their rails, the drivers are cut off by a regular-Vt
header, and the outputs float. Note that the two sense resistors still join outp and outn through
400 kOhm.

Networks
--------

.. list-table::
   :header-rows: 1

   * - Element
     - First integrator
     - Second integrator
   * - input
     - Rin 10 kOhm (vt and vcm), Rmix 50 kOhm
     - R2 89.4 kOhm
   * - DAC
     - Rdac1 13 kOhm
     - Rdac2 210.9 kOhm
   * - capacitor per side
     - C1 31.9 pF (four 8 pF plates)
     - C2 4.0 pF

We chose the networks with ``tools/dsm_states.py``, a behavioural model of the CIFB loop with NRZ
DAC, coefficients 1 and 1.5 and a loop delay of 0.03 T. It showed that the second state grows to
about 10 DAC units near full scale and that the loop nears overload when the RC product is 0.79 of
nominal, as at ff_hot. So both integrators are built with 1.2 times the unit time constant, which
moves the corners to 0.95 and 1.49. At tt the states are then 2.7 and 8.1 units for the worst
input of 0.87, and the outputs reach 0.30 V per side. The same input at ss_cold gives
0.26 V and 0.16 V. At ff_hot, with its own input of 0.72, the first integrator reaches 0.35 V per
side and the second 0.29 V. A loop delay of 0.1 T gave nearly the same states, so the 5 ns lag of
a 30 MHz op-amp adds no risk.

Results
-------

``int_loop`` runs both integrators with the bias block, the TIA, the mixer and the DAC driver,
with the comparator's preamp gate capacitance and bias receiver as the second integrator's load.
Each output is closed at DC to the opposite virtual ground through a resistor of about ten times
the network's resistance at that node, behind a 1e12 H inductor, and a copy of each DAC resistor
returns the held DAC current at DC. The network then holds the input common mode near 0.8 V with
the outputs at any level, so the input pair stays on and the dead state at 0 V is no solution
(failure note *Integrator loop testbench falling into a dead operating point*). The common-mode
loop closes inside the op-amp, so its gain is taken from the response to vcm as T = H/(1 - H).
The figures below come from ``signoff sim`` of ``int_loop`` with ``signoff/giamix.toml``
(extracted TIA core and mixer, other blocks schematic) at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - int1 / int2 phase margin (deg)
     - 94.6 / 98.3
     - 97.3 / 99.8
     - 91.2 / 95.8
   * - int1 / int2 CM phase margin (deg)
     - 69.6 / 68.7
     - 73.4 / 72.7
     - 67.2 / 65.7

The DC gain and unity-gain frequency of each op-amp are printed by the block characterisation
of the model bench (``int1_gain``, ``int1_gbw_hz`` and the same for int2) at each corner.

``dev_integrator_step`` (schematic, tt) wakes the first integrator from power-down and then toggles its DAC every
clock period. One op-amp draws 451 uA at tt. The virtual ground jumps by 70 mV at a DAC edge and
holds the same 9.7 mV ramp value at half and at the end of the period, so it settles well within
a clock period and never slews. The output ramp is 2.7 % slower than ideal because of that
virtual-ground error, and it trails the ideal ramp by about 6 ns.
