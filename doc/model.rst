Real-number model
=================

``model/giamix_model.sv`` models the whole chain in SystemVerilog with real numbers and runs in
Verilator at 32 steps a clock. The sequencer RTL (``rtl/sequencer.sv``) runs inside it, fed
from the model's own bitstream, and its test_en and test_pol switch the model's test current.
``model/model_run.sv`` is the harness that the Python side (``giamix/model.py``) drives with a
parameter file and a stimulus file. ``make model`` builds it into ``build/model/giamix_model``.

Equations
---------

Voltages are taken against vcm, and the integrators are written for their differential mode.

- TIA: a single-pole op-amp, ``dvt/dt = wt (vos + en - we) - wt vt / At``, with ``we = vt - qf``
  and ``Cf dqf/dt = -(i_we + qf / Rf)``. i_we is the current into WE from the sample (a resistor,
  or Rs in series with Rct parallel Cdl), from the test switch ``(Vref - we) / (Rtest + Rsw)``, from
  an ideal source and from the noise source in. vt stops at the ends of the op-amp's range.
- First integrator: ``C1 d(x1 + vg1)/dt = i1p - i1n`` and ``dx1/dt = w1 (vg1 - vos1) - w1 x1 / A1``.
  Rin brings vt to the p side and vcm to the n side. The mixer adds ``(vt - vg) / (Rmix + Ron)`` on
  the side that lo selects and ``-vg / (Rmix + Ron)`` on the other, and nothing during its dead
  time. Rdac1 (with the reference inverter's resistance) brings each DAC end.
- Second integrator: the same form with R2 from x1 and the DAC2 resistors as four conductances
  from each DAC end to each virtual ground, so a resistor on the wrong side shows in the loop.
- Comparator: at each rising clock edge ``bit = (-x2 > vos_c +- h/2)``, the sign of h/2 set by
  the previous bit. The DAC ends move after the clock-to-DAC delays of the table below, rising and
  falling apart, interpolated in the logarithm of the comparator input's overdrive.
- Noise: Gaussian draws from a seeded xorshift generator, held for one step, sized from the
  densities of a ``.noise`` run. Every noise figure of the model is an estimate from ``.noise``,
  because ngspice's devices are silent in transient.

Each step is integrated by classical Runge-Kutta. Every edge of the clock, lo, the square
excitations and the DAC ends that falls inside a step splits it, so each piece is integrated with
the switched inputs that hold over it. The substeps are short enough that the fastest op-amp pole
turns by less than half a radian. ``exact_edges 0`` in the stimulus instead takes the switched
inputs once at mid-step, which moves every edge to the nearest step boundary.

Parameters
----------

``giamix/blocks.py`` runs the characterisation decks ``benches/char_*.sp`` through the header
and netlist that signoff gives a command bench, so the drawn tia_opamp, tia_feedback and mixer
enter as extracted from their GDS and the other blocks as schematics (note *Block
characterisation*). The values below come from ``signoff sim signoff/giamix.toml model`` at each
corner on this machine with the earlier characterisation, which kept one ngspice process open a
fixture and stepped it from Python. The plain decks that replaced it read the same resistors,
capacitors, switches and gains to 1e-4 or better, the output ranges within 6 mV, the GBW within
0.2 % and the delays within 16 ps.

.. list-table::
   :header-rows: 1

   * - parameter
     - how it is simulated
     - tt
     - ss_cold
     - ff_hot
   * - TIA gain, GBW
     - closed by an ideal feedback of its output, operating points and one AC sweep
     - 3270, 20.1 MHz
     - 3195, 17.3 MHz
     - 2195, 23.2 MHz
   * - TIA output range
     - drive ramped rail to rail, ends where the gain falls to a tenth
     - 0.085 to 1.647 V
     - 0.079 to 1.502 V
     - 0.114 to 1.797 V
   * - Rf, Cf, Rtest
     - operating point and AC of tia_feedback
     - 40.0 kOhm, 2.09 pF, 80.0 kOhm
     - 44.2 kOhm, 2.34 pF, 88.5 kOhm
     - 35.5 kOhm, 1.85 pF, 71.0 kOhm
   * - test switch
     - 5 uA through the WE switch, both polarities
     - 145 Ohm
     - 301 Ohm
     - 103 Ohm
   * - TIA noise, current and voltage
     - ``.noise`` into the 22 kOhm sample, split by the contributions of Rf and of the op-amp, at 10 kHz
     - 0.64 pA, 18.9 nV/rtHz
     - 0.56 pA, 17.1 nV/rtHz
     - 0.75 pA, 21.5 nV/rtHz
   * - mixer Ron, dead time
     - static lo through the clock buffer; lo edges on a 20 ps grid
     - 79 Ohm, 0.46 ns
     - 259 Ohm, 0.73 ns
     - 36 Ohm, 0.34 ns
   * - Rin, Rmix, Rdac1, C1
     - operating point and AC of int1_network
     - 9.98, 49.9, 12.98 kOhm, 31.9 pF
     - 11.07, 55.0, 14.39 kOhm, 35.7 pF
     - 8.84, 44.5, 11.50 kOhm, 28.3 pF
   * - R2, Rdac2, C2
     - operating point and AC of int2_network
     - 89.3, 210.6 kOhm, 4.01 pF
     - 98.4, 232.1 kOhm, 4.49 pF
     - 79.5, 187.6 kOhm, 3.55 pF
   * - first op-amp gain, GBW, swing
     - as the TIA, differential, with its own bias current
     - 2476, 13.9 MHz, 1.39 V
     - 2261, 11.1 MHz, 1.12 V
     - 2144, 17.7 MHz, 1.49 V
   * - second op-amp gain, GBW, swing
     - the same
     - 3185, 30.6 MHz, 1.37 V
     - 2897, 23.2 MHz, 1.10 V
     - 2752, 40.3 MHz, 1.46 V
   * - comparator hysteresis
     - bisection on decisions after a large 1 and after a large 0
     - below 2 uV
     - below 2 uV
     - below 2 uV
   * - clk to DAC rising, falling, 100 mV
     - clock buffer, comparator and DAC driver, inputs alternating in sign, each level as a 1 and a 0
     - 1.236, 1.097 ns
     - 1.854, 1.711 ns
     - 0.926, 0.807 ns
   * - the same, 0.1 mV
     - the same
     - 1.351, 1.208 ns
     - 2.186, 2.037 ns
     - 1.003, 0.885 ns
   * - reference inverter resistance
     - settled DAC levels on 13 kOhm
     - 28 Ohm
     - 35 Ohm
     - 22 Ohm

The offsets are systematic only in these runs (under 0.05 mV). The mismatch self-test takes the
offsets and resistor pairs of its own DC mismatch deck instead.

The noise split needs a note. A fit of the output density to white current and voltage sources
at 10 kHz and 1 MHz gave a negative voltage density at every corner, because the op-amp's flicker
noise makes the output fall faster than two white sources allow. The current density is
therefore the feedback network's own contribution (4kT/Rf within 0.2 %), and the voltage density
is everything else apart from the sample, both read at 10 kHz. The op-amp's density is
28.8 nV/rtHz at 3 kHz, 18.9 at 10 kHz and 14 to 15 from 100 kHz to 1 MHz at tt, so the white
value at 10 kHz is about the in-band mean and somewhat above what the LO harmonics fold down.
The sample's own thermal noise is not part of the TIA noise and is left out.

Benches
-------

.. list-table::
   :header-rows: 1

   * - bench
     - what it runs
     - figures
   * - model
     - the block simulations of its corner, then three model runs: a -6 dBFS tone (0.11 V on the
       22 kOhm sample, 65 cycles in 65536 clocks, 10.16 kHz) with lo at 300.17 kHz and the noise,
       and the plan of the specification (f_L 11.92 kHz, f_H 201.457 kHz, f_HD 18.543 kHz, lo
       220 kHz) with 10 mV squares, then with sines of the squares' fundamental, both with 2 uA of
       DC, the noise and seed 1, over 262144 clocks
     - sndr_db, zh_magnitude_error_pct, zh_phase_error_deg, snr_fhd_db
   * - selftest
     - the block simulations, the model's self-test with lo high and with lo low, then the
       transistor self-test deck of the same corner
     - count_error (transistors), model_difference
   * - selftest_mismatch
     - for its own sample, the DC mismatch deck, the block simulations, then the model's self-test
       with that sample's resistor pairs, Rf, Rtest and offsets
     - count_error, rtest_rf_ratio

snr_fhd_db takes a Blackman-Harris window, because the f_HD tone sits between bins and a Hann
window's sidelobes would fill the 2 kHz band. The main lobes of the planner's products up to the
1601st order are left out of the noise, so distortion near f_HD is not counted as noise.

The latch takes longer to decide a small input, so the DAC edges move with the comparator input
by 0.12 ns at tt and 0.33 ns at ss_cold. The model takes that from the table, and it costs the
SNDR up to 5 dB at ss_cold (failure note *DAC edges follow the latch's decision time*).

The planted fault ``tests/faults/rdac2_wrong_side.patch`` wires the n-side Rdac2 to dacp. The
block characterisation then reads the DAC2 conductances as they are wired, and the model bench
reads 27 to 31 dB of SNDR at every corner. The sndr row is unmet on the clean design, so the
fault is aimed at z_magnitude, which reads -1.61 % at tt, 0.97 % at ss_cold and -3.46 % at
ff_hot under the fault: it escapes that row at ss_cold, which the pending list records.

Tests
-----

``tests/test_model.py`` runs the model at the tt parameters of ``tests/cases/model_tt.params``,
which ``make model-params`` writes from the model bench's characterisation at tt:

- a 4 uA DC current, against a zero-current run, is read within 0.2 % through the lock-in with
  the gains of the parameters;
- the 22 kOhm sample is read within 0.2 % at f_L, with the TIA's finite loop gain counted;
- the phase of the f_HD tone follows the lo delay and the phase of Zf within 5 degrees;
- three planted model bugs (Rf read twice, the DAC sign swapped, lo in the opposite phase) are
  each applied to a copy and caught by one of these checks;
- a missing parameter file, a garbled value, a missing name and a name given twice each stop the
  model.

Runs outside CI
---------------

``python3 tools/model_runs.py PARAMS --out DIR`` runs these with the parameter file that a model
bench run leaves in its run folder (``model.params``). The figures below are from the parameter
files of ``signoff sim`` runs of the model bench with the comparator's NOR2 gates, which were
taken out after the CI run (failure note *Comparator loses its decision at the falling clock
edge*). They move the delays by 80 ps and add 0.14 to 0.36 mV of hysteresis, so the SNDR figures
differ from the comparator as it stands by up to about 1 dB (the model bench of the CI run gives
77.7, 74.9 and 77.3 dB with it).

.. list-table::
   :header-rows: 1

   * - run
     - tt
     - ss_cold
     - ff_hot
   * - SNDR with the tone-run settings of the transistors (8192 clocks, 11.25 kHz, no noise);
       the transistor tone runs read 75.8 dB (tt) and 75.2 dB (ff_hot)
     - 83.1 dB, HD2 -91.1 dBc
     - 77.7 dB, HD2 -89.1 dBc
     - 81.4 dB, HD2 -90.1 dBc
   * - SNDR of the model bench's tone without noise, exact edges against edges rounded to the
       step
     - 80.7 / 79.8 dB
     - 77.9 / 80.8 dB
     - 80.6 / 81.3 dB
   * - the same with the noise
     - 77.6 / 77.7 dB
     - 75.8 / 77.9 dB
     - 76.8 / 77.8 dB
   * - self-test with lo running at 260 kHz, 16 lo phases, against 41.6
     - 40 to 43 counts
     - 41 to 42 counts
     - 40 to 42 counts
   * - +10 uA and -10 uA DC with the 22 kOhm squares of the specification's plan: largest vt,
       x1 and x2 per side over the record, SNR at f_HD in 2 kHz
     - 0.44, 0.28, 0.24 V; 54.5 and 56.6 dB
     - 0.48, 0.27, 0.34 V; 51.4 and 53.1 dB
     - 0.39, 0.35, 0.36 V; 51.9 and 54.6 dB
   * - SNDR at -60, -20 and 0 dBFS (figure *SNDR against level* of the datasheet)
     - 19.8, 62.4 (at -21), 79.2 dB
     - 13.1, 59.2 (at -21), 72.0 dB
     - 21.2, 62.8 (at -21), 81.1 dB

We read these as follows.

- The model does not reproduce the transistor tone runs within 2 dB: it reads 7.3 dB more at tt
  and 6.2 dB more at ff_hot, so the transistors have a loss mechanism that the model lacks. The
  comparison found one mechanism, the latch's input-dependent decision time, which the model now
  carries and which costs up to 5 dB at ss_cold, but at tt and ff_hot its spread is small and it
  explains under 1 dB there. The tone runs were made with the comparator as it stands. The gap stays in the pending list as tone_agreement.
- Rounding the edges to the step moves the SNDR by about 1 dB at tt and ff_hot. At ss_cold it
  hides the DAC timing spread and reads 3 dB high, which is why the edges are taken exactly.
- The lo phase moves the running self-test by two counts at most.
- At full scale on the squares the states stay well inside the op-amps' ranges (1.1 to 1.5 V
  differential) at every corner, and the SNR at f_HD loses about 3 dB.
- At small levels the ss_cold SNDR is uneven (13 to 20 dB from -60 to -51 dBFS), a sign of idle
  tones at that corner's delays and hysteresis.
