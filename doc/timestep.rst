Time step of the whole-chip testbenches
=======================================

Every whole-chip testbench runs ``tran`` with a maximum step of one clock period and lets the
truncation error control place the steps, at ngspice's default tolerances, on KLU. The clock
source in ``benches/common/supplies.spice`` has corners after each rising edge up to 2.4 ns after
the edge starts, past the slowest DAC edge at ss_cold (about 2.2 ns for the smallest inputs), and each
corner is a breakpoint. The impedance, self-test and tone testbenches, which read only dout,
use device bypass. The wake, active, powerdown and full-scale testbenches read supply currents
and run without it. The powerdown and wake testbenches also keep the default sparse solver,
because KLU failed in power-down: the wake run stopped with a time step too small at the first
clock edge, and the powerdown run at ff_hot read an electrode current of 0.56 nA against 7.29 nA
with the default solver (7.22 nA with the deck as it was before). The active and full-scale
figures on KLU agreed with the earlier ones (1.56 mA, and a WE kick of 2.70 mV against 2.63 mV).

dout is written at the simulator's own time points. ``giamix/dout.py`` reads each decision just
before the next rising clk edge, where the sequencer reads it, and again where clk falls. A bit
that differs between the two reads, or sits within 30 % of the supply from the threshold at
either, fails the run. Each testbench checks the decisions over the window that its figures
read.

Cost
----

The figures below come from runs of the impedance stimulus at ss_cold on the extracted core, run
by hand with ngspice on decks written from signoff's header and netlist, four to nine runs side
by side on this 8-core machine, with and without signoff's ``.spiceinit`` (which sets
ngbehavior=hsa and costs about a fifth more CPU). CPU time a clock moved by up to 30 % with the
load, so the time points a clock are the steadier figure.

.. list-table::
   :header-rows: 1

   * - deck
     - time points a clock
     - CPU a clock
   * - corners to 1.8 ns after the edge, bypass, sparse solver (as landed before)
     - 94 to 96
     - 0.68 to 0.69 s
   * - the same on KLU
     - 95
     - 0.54 s
   * - corners to 2.4 ns, bypass, KLU (as now), hsa
     - 103
     - 0.60 s
   * - corners every 0.25 ns to 3.5 ns, no bypass, KLU, hsa
     - 115
     - 0.85 s
   * - edge corners only, no bypass, KLU
     - 68
     - 0.44 s
   * - edge corners only, no bypass, KLU, hsa
     - 71
     - 0.52 to 0.63 s
   * - edge corners only, bypass, KLU
     - 68
     - 0.32 s
   * - edge corners only, no bypass, reltol 1e-4, KLU
     - 165
     - 1.08 s

Each breakpoint costs about four time points, because ngspice restarts the step after it at a
tenth of the shorter of the last step and the gap to the next breakpoint, with a backward-Euler
step, and then lets it double. Gear integration took 27 % more points than trapezoidal, and a
clock with smooth tanh edges and no breakpoints let the step control step over the edges
entirely, so neither is used.

The self-test deck costs about 2.2 times as much a clock as the impedance deck. Any XSPICE
instance does it: a single adc_bridge on a static node took the same deck from 9013 to 21021
time points over its first 10 us, and the sequencer's own events and bridges add nothing to
that. The sequencer must run inside the self-test, so that cost stays.

Decisions
---------

A decision is judged wrong when dout disagrees with the sign of the comparator input
(x2p - x2n, crossed at the top level) at the rising clk edge while that input is larger than a
threshold. Over clocks 64 to 398 of the impedance stimulus at ss_cold:

.. list-table::
   :header-rows: 1

   * - deck
     - wrong decisions, input over 0.3 mV
     - over 1 mV
   * - corners to 1.8 ns, bypass, sparse solver (as landed before)
     - 0 of 334
     - 0 of 332
   * - corners to 2.4 ns, bypass, KLU (as now)
     - 0 of 335
     - 0 of 331
   * - corners every 0.25 ns to 3.5 ns, no bypass, KLU
     - 5 of 333
     - 0 of 328
   * - edge corners only, no bypass, KLU
     - 15 of 335
     - 13 of 333

Without the corners after the rising edge, the step control steps over the regeneration and
decisions with 1 to 7 mV at the comparator go the wrong way, as the failure note *Modulator
stuck in a large limit cycle in simulation* found before. The loop then still runs, but the
impedance run at ss_cold read a ratio error of 2.65 % against 1.61 % for the landed deck, so the
corners stay.

Against half the step
---------------------

Two runs that are identical up to a given clock are compared clock by clock from there on, as
long as their decisions agree: the time from each rising clk edge to the dac1p crossing of the
references' middle, and the differential DAC1 charge into the first integrator over each clock
(``giamix/halfstep.py``). From that clock the second run has a breakpoint midway between each two
of the clock's corners, on a zero-volt source that drives nothing else (``benches/halfstep.sp``).
A refinement that starts right at a decision with a very small input flips it at once, and the
comparison then holds no clock, so the check starts at clock 100. Runs at ss_cold, where
regeneration is slowest:

.. list-table::
   :header-rows: 1

   * - deck against its refined copy
     - clocks with the same decisions
     - DAC edge difference, rms and largest
     - DAC1 charge difference, rms and largest
   * - corners to 2.4 ns, bypass, KLU (as now), from clock 100, ``make halfstep``
     - 75
     - 23.9 ps, 90 ps
     - 2.4 fC, 10.8 fC
   * - corners every 0.25 ns, bypass, against every 0.125 ns
     - 18
     - 19.6 ps, 77 ps
     - 2.1 fC, 9.0 fC
   * - edge corners only, no bypass, against corners every 0.25 ns added
     - over 135
     - 10.9 ps, 31 ps
     - 0.78 fC, 3.0 fC
   * - the same, reltol 3e-4
     - over 135
     - 7.6 ps, 41 ps
     - 0.72 fC, 4.9 fC
   * - the same, reltol 1e-4 with bypass
     - over 135
     - 4.5 ps, 30 ps
     - 0.45 fC, 3.7 fC
   * - the same, reltol 1e-4
     - over 135
     - 1.8 ps, 12 ps
     - 0.18 fC, 1.5 fC

The full charge of a clock is about 5.7 pC. The largest edge differences belong to the slowest
decisions, whose comparator input is smallest. They fall slowly as the step shrinks and fast as
reltol does, so the limit is the Newton and truncation tolerance on the latch nodes, on which the
small difference between the two sides rides, rather than the placement of the steps. Short
steps through the regeneration are still needed to get the sign of the decisions right, as the
table above shows.

At the default tolerances no deck reaches the picosecond against half its step. Only
reltol = 1e-4 does, at 2.4 times the points, and the impedance run would then take about
40 minutes of one core at ss_cold. The item stays open in ``signoff/pending`` as
decision_resolution, with the figures of the deck as it stands. Both runs of ``make halfstep``
got every decision right that had more than 1 mV at the comparator, over the 400 clocks from
clock 100.

In the CI run of commit c96d9e2, with eight runs side by side, each impedance run took 23.7 to
25.0 minutes (0.62 to 0.65 s a clock), each self-test command 19.5 to 20.5 minutes and each
selftest_running run 8.4 to 9.0 minutes, and ``.ci/run`` 2287 s in all. The impedance deck misses
its 0.4 s a clock and the whole run its 30 minutes (pending item ci_time).

``make halfstep`` runs ``benches/halfstep.sp`` through ``benches/timestep.toml`` at ss_cold as
the deck stands and refined from clock 100, and prints the comparison with the wrong decisions
of each run.
