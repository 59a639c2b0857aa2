Block characterisation
======================

The real-number model reads its block parameters from ngspice runs at the corner of the bench that
runs it. The runs are seven plain decks in ``benches/``, each with its own fixture and a control
section that prints every figure as ``name = value``. ``giamix/blocks.py`` runs them one after
another through signoff's header and netlist (``giamix/decks.py``), so the drawn tia_opamp,
tia_feedback and mixer enter as extracted and the other blocks as schematics. It reads the
printed figures into the parameter set that ``giamix/model.py`` takes, under the names of
``blocks.PARAMETER_NAMES``, and then checks them. Decks share no results and write no result
files, and every command bench runs the decks it needs itself.

Decks
-----

.. list-table::
   :header-rows: 1

   * - deck
     - fixture and method
     - figures
   * - char_tia.sp
     - TIA op-amp with its bias block, feedback network and loads, closed by an ideal feedback of
       its output. One transient ramps the drive over 10 ms (400 even points), so the output walks
       from rail to rail. Two operating points and an AC sweep (200 points a decade) at the centre
       give gain, unity-gain frequency and offset.
     - tia_gain, tia_gbw_hz, tia_offset_v, tia_out_high_v, tia_out_low_v
   * - char_int1.sp, char_int2.sp
     - each integrator op-amp with its own network and the next stage's load, as the TIA deck
       (500 even points)
     - intN_gain, intN_gbw_hz, intN_offset_v, intN_out_high_v, intN_out_low_v
   * - char_static.sp
     - Operating points of the feedback and integrator networks, of the self-test switch at both
       polarities and of the second DAC coupling. DC sweeps of the mixer with static clocks, and
       one AC point at 1 MHz for the capacitors.
     - rf_ohm, rtest_ohm, test switch resistances, rin_ohm, rmix_ohm, rdac1_ohm, r2_ohm (each
       also per side), dac2_pp_s to dac2_nn_s, rdac2_ohm, mixer_ron_ohm at lo high and low,
       cf_f, c1_f, c2_f
   * - char_noise.sp
     - .noise of the TIA closed on 22 kOhm, and of a second feedback network on an ideal
       amplifier for the network's own noise
     - the seven tia_noise figures
   * - char_lo.sp
     - clock buffer into the mixer gates, lo rising at 100 ns and falling at 300 ns, with
       breakpoints every lo_grid_step for 6 ns after each edge
     - lo_dead_time_s, lo_delay_s
   * - char_comparator.sp
     - bias, clock buffer, comparator and DAC driver on 13 kOhm and 210.9 kOhm loads at 10.24 MHz,
       with breakpoints every grid_step from 0.3 ns after each clk pin edge through the
       regeneration. A bisection of both thresholds in step, one four-clock transient a pass,
       then one 16-clock transient for the delay table.
     - comparator_offset_v, comparator_hysteresis_v and its resolution, dac_ron_ohm, the 14
       table delays and the four 100 mV delays

The output range ends where the incremental gain along the ramp falls to a tenth of the gain at
the centre, at the crossing nearest the centre on each side. intN_swing_v is the smaller of the
two ends. The TIA's current noise is the network's noise on the ideal amplifier weighted by
|Zf|^2, because .noise names the network's resistors by the view (schematic or extracted) and the
deck cannot sum them by name. Its voltage noise is what is left of the TIA's output noise after
the sample and the network, weighted by |1 + Zf/Zs|^2, both at 10 kHz.

The closed loop multiplies an input offset by 100 to 200 at the output, so the ramp spans about
twice the rails. A span of only the rails left one end unreached on 9 of 90 mismatch samples
(``signoff sim`` of selftest_mismatch at every corner), and in the CI run of commit c96d9e2, with
the wider span, every sample's op-amp decks measured both ends.

A threshold pass holds a 100 mV input of each sign before the try that follows it, so each try
decides after a known decision. Both brackets start 60 mV wide and 0.7 mV off centre, so that no
pass tries exactly zero, where a comparator without mismatch has its threshold and either
decision can come out. After 16 passes each bracket is 0.92 uV wide. The delay run then
tries 0.1, 0.3, 1, 3, 10, 30 and 100 mV beyond the bracket of the decision before, first as a 1
after a 0 and then as a 0 after that 1, so every clock moves the DAC and no try can go the wrong
way. A delay runs from the clk pin crossing half the supply to the DAC end crossing the middle
of its settled levels.

A run fails, and the bench with it, when ngspice exits with an error, when a measure fails, when
the log holds an error line or a vector warning, when a figure is missing or printed twice with
two values, or when a preset decision, a try of the delay run or a settled DAC level comes out
wrong. ``blocks.check_physical`` then refuses values that no working block could give.

Depths
------

The model and selftest benches take the full set. selftest_mismatch takes the short set, which
differs only in the comparator and lo decks. The self-test count of the model moves by a count
when C1 alone moves by 0.1 % (48 and 34 counts at tt become 48 and 35), so a coarser threshold
search and step grid lose nothing that the count can see. At ss_cold without mismatch both sets
give the model the same counts (49 and 33). The selftest bench takes the full set because its
model counts are judged against the transistor self-test at the same corner, with the parameters
of the model bench.

.. list-table::
   :header-rows: 1

   * - setting
     - full
     - short
   * - threshold passes (bracket width)
     - 16 (0.92 uV)
     - 3 (7.5 mV)
   * - comparator step grid
     - 50 ps
     - 100 ps
   * - lo step grid
     - 20 ps
     - 40 ps

In the short set the small table entries mean the size plus up to the bracket width, so they read
as larger inputs than their names (at ss_cold 1.73 ns for 0.1 mV against 2.02 ns in the full
set). The entries from 10 mV up agree within 0.3 %, the lo figures within 0.1 %, and every
figure of the other five decks is the same number in both sets. The short comparator offset
(-3.05 mV at ss_cold, 7.5 mV resolution) never reaches the model, because selftest_mismatch
takes each sample's offsets from its DC mismatch deck.

On three ss_cold samples against the model bench at ss_cold, the capacitors stayed within
0.02 %, r2_ohm and the second DAC coupling within 0.12 %, and the TIA current noise within
0.2 %. Mismatch moves the rest, most of all through the bias block: up to 10 % in the TIA gain
and 20 % in the unity-gain frequencies.

Cost
----

All times are ngspice CPU as ``blocks.characterise`` reports it on stderr, on this host with
other sessions running, where the same deck can take 30 % longer from one run to the next.

.. list-table::
   :header-rows: 1

   * - run
     - tt
     - ss_cold
     - ff_hot
   * - full set, model bench
     - 23.4 s
     - 25.2 s
     - 22.5 s
   * - short set, one selftest_mismatch sample
     -
     - 11.7 to 12.6 s
     -

The comparator deck takes 16.5 to 18.8 s of the full set and 6.8 to 7.3 s of the short one. A
whole selftest_mismatch sample, with its DC mismatch deck and two model self-tests, took 15.6 s of
CPU (three samples in 46.8 s). The Python characterisation that these decks replaced took about 57
to 70 s at a corner, and the whole model bench went from 75 to 89 s of CPU to 39 to 43 s.

Accuracy
--------

- Halving the comparator grid to 25 ps moved the delay table by at most 4 ps at tt and 11 ps at
  ss_cold, out of 115 and 330 ps of spread over the input sizes. Extending the grid from 2.85 to
  3.45 ns after the edge moved no delay at ss_cold, so it covers every DAC edge.
- Four times as many ramp points moved the range ends by at most 0.3 mV at ss_cold.
- A sweep of 1000 points a decade moved the unity-gain frequencies by under 0.01 %.
- Against the Python characterisation, every resistor, capacitor, switch and mixer value came out
  equal to six digits or better, and the gains and the TIA offset agree to 1e-4. The unity-gain
  frequencies read 0.02 to 0.16 % higher, because the old log-log interpolation on 10 points a
  decade read low. The delays differ by at most 16 ps at ss_cold, which is the grid's own
  error. tia_out_low_v reads 2 to 3 mV lower at tt and ff_hot and 6 mV lower at ss_cold, because
  the old search interpolated between targets 50 mV apart. The network's current noise reads
  0.1 % higher, since its ideal amplifier loses no loop gain at 10 kHz, and the nominal
  hysteresis reads within 2 uV of zero in both.
- The model's tone figures are not a measure of these changes. At tt one model run's sndr_db
  moves by 0.7 dB and snr_fhd_db by 4 dB when C1 moves by 0.01 %, and by 0.25 dB and 2.6 dB when
  the same parameters are rounded to the nine digits of blocks.params.

Runs
----

The figures in this note come from ``signoff sim signoff/giamix.toml model --corner X`` at tt,
ss_cold and ff_hot with the decks as they stand and with the Python characterisation before them,
from ``signoff sim signoff/giamix.toml selftest_mismatch --corner ss_cold --samples 3``, and from
single deck runs on the header and netlist of those runs for the grid, ramp and sweep checks. The
ss_cold grid check ran with an earlier form of the threshold search (eight tries a pass), whose
brackets end within 1 uV of the present ones.
