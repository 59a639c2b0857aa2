Design review
=============

The plan was reviewed before design work by readers who had no part in it and
who had only the requirements and the plan. A second reading of the plan later
added four cases. Each case below was worked by hand or with small behavioural
models, and none of them with a circuit simulation at the time. The last column
names the test or signoff run that now covers the case, or says that the part
is not built yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - Self-test with lo static: the mixer adds or removes 0.3 of the direct
       gain, so the count difference misses the prediction by 12.5 counts.
     - high
     - The prediction includes the mixer path (Rmix = 5 Rin): 49.9 counts with
       lo high. The mixer follows the static lo pin in test mode, so the test
       is run with lo high and with lo low (33.3 counts).
     - selftest bench: lo high and lo low (rows selftest_count) and lo running
       (row selftest_running_lo), every corner. The model sweep over LO phase
       is not built yet.
   * - Power-down with the electrode attached: a closed mixer pair joins VCM
       to Vt and, through Rf, to WE, so the sample draws current.
     - high
     - pd opens all four mixer gates.
     - powerdown bench at ff_hot with the 22 kOhm sample and CE 0.2 V above
       VCM, reading every supply and reference pin (rows powerdown_current and
       powerdown_electrode_current).
   * - One clock period of vdd_cmp is judged, and the SR latch and buffer that
       switch only on a bit change sit on it.
     - high
     - vdd_cmp feeds only the preamp and the StrongARM latch. The final value
       is the mean of the last 32 periods.
     - wake bench, rows wake_latch and wake_latch_spread (the charge of the 32
       late periods within 0.3 %). The wake bench on the schematic reads 0.46 % at
       tt and 1.28 % at ff_hot, listed as a miss. In a plain ngspice run of the comparator schematic alone at
       tt, not kept as a testbench, a 0.3 V peak-to-peak differential
       sine at its input moved the charge per period by 3.3 %, so the charge
       still follows the input, though no longer the decision. Its cause
       inside the comparator is not found yet.
   * - A rectangular demodulation of 2048 clocks leaks shaped quantization
       noise into the f_HD bin (10 % rms error).
     - high
     - Sinc3 decimation (M = 32) and a Hann window. The bench plan keeps every
       planner product two bins from DC, f_L and f_HD.
     - lock-in tests on a synthetic second-order bitstream at 0.0072 of the
       range (window within 0.2 %, rectangular sum outside), planner test with
       a product one bin from f_HD.
   * - SNDR was budgeted at tt only, lo edges rounded to the model grid, and a
       tone at fs/1024.
     - high
     - First-integrator network halved, edges at exact times in the model,
       tone on an odd bin, budget at ff_hot.
     - Not built yet: the model and its SNDR bench.
   * - 10 uA DC with lo running at ss_cold overloads the second integrator.
     - medium
     - Mixer gain 0.2 and integrator scaling for 0.87 of the range.
     - Integrator scaling chosen by the loop simulation of the integrator
       design. The model run and the transistor run at ss_cold with 10 uA DC
       are not done yet.
   * - TIA phase margin at Rs = 1 kOhm and ss_cold with a GBW of 16 MHz.
     - medium
     - GBW at least 18 MHz at ss_cold, input pair in strong inversion.
     - tia_loop bench at every corner with rs = 1000, 3300 and 10000 on the
       schematic. The extracted core is not drawn yet.
   * - The sequencer could start counting before the front end has woken.
     - medium
     - WAKE state ignores start for 128 clocks after rst_n rises, and rst_n is
       low while pd is high. The wake bench drives test_en and test_pol from
       fixed sources.
     - Icarus test of the sequencer with start one clock after reset; the
       selftest bench raises start one clock after pd is released.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The wake, self-test and TIA phase margin rows must hold with the
       extracted core, but the benches include the schematic leaves.
     - high
     - Once the core is drawn, the wake, selftest and tia_loop benches take
       the extracted tia_opamp, tia_feedback and mixer of the same build and
       fail if one is missing.
     - Not built yet: the layout. Listed in the pending list.
   * - In power-down lo and lob are both low, so with one drive per gate every
       PMOS device conducts and joins VCM to WE through Rf.
     - high
     - Each mixer gate has its own NMOS and PMOS drive. In power-down every
       NMOS gate is held low and every PMOS gate high.
     - powerdown bench, row powerdown_electrode_current (electrode current in
       power-down at ff_hot).
   * - The planner rule compared only plain harmonics, so a harmonic of f_L
       that the mixer moves onto f_HD (17 x 11.85 kHz, 7 Hz away) passed.
     - high
     - The planner checks m f_L, m f_H, n LO and the products n LO +- m f for
       both excitations, odd m and n to 21.
     - planner test with f_L = 11.85 kHz, which must be rejected.
   * - The self-test never closed the two lob mixer gates, so a lob gate stuck
       open passed the test and doubled the f_H reading.
     - high
     - In test mode the mixer follows the static lo pin, and the self-test is
       run once with lo high (49.9 counts) and once with lo low (33.3 counts).
     - selftest bench, two count_error figures at every corner.
