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
       (row selftest_running_lo), every corner. The model's self-test with lo
       running at 260 kHz over 16 lo phases reads 40 to 43 counts against
       41.6 at every corner (*Real-number model*, Runs outside CI).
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
       late periods within 0.3 %). The first landing read 0.46 % at tt and
       1.28 % at ff_hot. With the StrongARM moved to vdd_dig and the preamp
       tail cascoded (review of the first landing below) it reads 0.21 % at tt,
       0.15 % at ss_cold and 0.23 % at ff_hot.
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
     - model bench at every corner, row sndr: 77.7 dB at tt, 74.9 dB at
       ss_cold and 77.3 dB at ff_hot (CI run) against 78 dB, so the row stands in the
       pending list. The model's own comparison of exact and rounded edges is
       in *Real-number model*, Runs outside CI.
   * - 10 uA DC with lo running at ss_cold overloads the second integrator.
     - medium
     - Mixer gain 0.2 and integrator scaling for 0.87 of the range.
     - Integrator scaling chosen by the loop simulation of the integrator
       design. The transistor runs at ss_cold with +-10 uA DC are recorded
       (overload runs, below), and so is the model run at ss_cold with 10 uA
       DC and the squares (*Real-number model*, Runs outside CI).
   * - TIA phase margin at Rs = 1 kOhm and ss_cold with a GBW of 16 MHz.
     - medium
     - GBW at least 18 MHz at ss_cold, input pair in strong inversion.
     - tia_loop bench at every corner with rs = 1000, 3300 and 10000, on the
       extracted tia_opamp and tia_feedback, and at the four crossings.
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
     - The three blocks are drawn, and giamix.toml has their layout keys, so
       every bench that includes them simulates the extracted netlists.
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

Review of the first landing
---------------------------

The first transistor landing was reviewed from its netlists, testbench decks and waveforms.
Each case below was fixed in the circuit or the testbench, and the last column names the
signoff row or the run outside CI that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - At every LO edge the mixer, switching vt and vcm ahead of Rmix, shared
       its switched charge with the TIA output, and WE jumped by 10 to 115 mV.
     - high
     - Current-commutating mixer: the gates sit at the far ends of the two
       Rmix resistors and commutate their currents into the first
       integrator's virtual grounds, near 0.76 to 1.04 V. Each gate is a
       40/0.15 LVT nfet and an 80/0.35 LVT pfet, under 300 ohm at ss_cold.
     - full_scale bench, row full_scale_we_kick (at most 10 mV at every
       corner); mixer configuration, row mixer_ron on the extracted mixer.
   * - At ss_cold with -10 uA the TIA output pfet left saturation and the
       op-amp gain fell from 51 to 34 dB.
     - high
     - Cascoded input pair in moderate inversion, mirror loads matched to a
       300/1 output pfet, 480/1 sink. At least 60 dB from -10 to +10 uA.
     - tia_opamp configuration, row tia_opamp_gain on the extracted op-amp;
       full_scale bench, row full_scale_we_shift (at most 1 mV); crossings
       run outside CI. Failure note *TIA op-amp gain lost at full scale*.
   * - The DAC was driven from the output pin net, so the pin load skewed the
       NRZ edges.
     - medium
     - Matched qd and qbd buffers drive the DAC driver, and dout has its own
       buffer, balanced by a dummy predriver on qb_int.
     - active bench with 5 pF on dout prints the clk-to-DAC delays of dac1p
       and dac1n, rising and falling.
   * - The StrongARM and an uncascoded preamp tail on vdd_cmp made its current
       follow the input size.
     - medium
     - StrongARM on vdd_dig. vdd_cmp carries the bias mirror and the preamp,
       whose tail is cascoded.
     - wake bench, rows wake_latch and wake_latch_spread.
   * - The wake bench judged the TIA against its absolute level and the
       currents over one period.
     - medium
     - TIA error against vt - vcm, currents as the mean of the 32 periods that
       end 10 us after release against the last 32.
     - wake rows.
   * - int_loop used ideal bias and ideal sources, tia_loop ran only at zero
       current and always with an electrode.
     - medium
     - int_loop takes the bias block, the TIA with its feedback, the mixer and
       the DAC driver held in one state, and the comparator as load. tia_loop
       adds +-10 uA and a case with no electrode.
     - int_loop rows; tia_loop rows and row tia_no_electrode_phase_margin
       (at least 45 deg).
   * - startup loaded the bias with LVT diodes and ramped once; powerdown
       started in power-down.
     - medium
     - Receivers as drawn in each block, 1 us and 1 ms ramps; power-down
       entered from normal operation with 2 uA through the sample.
     - startup and powerdown rows.
   * - The full scale was never run.
     - high
     - full_scale bench with the 22 kOhm sample at +10 and -10 uA, lo running.
     - rows full_scale_we_kick and full_scale_we_shift.
   * - A stuck-open gate on the vcm side moves each self-test count by only
       2.7, inside its window.
     - medium
     - The difference of the lo-high and lo-low counts is checked against
       16.6.
     - selftest bench, row selftest_count_difference (within 3 counts).
   * - The clk-to-DAC delays were not known to the model.
     - low
     - The active bench prints them.
     - active bench, figures dac1p_rise_delay_ns and the three others.
   * - The impedance plan was commensurate, so high harmonics of f_L moved by
       LO harmonics landed on the bins.
     - high
     - f_L and f_HD on bins, LO off their grid (40 kHz, 10 kHz, 300.17 kHz).
       The planner checks a plan to any order below a bandwidth, with the
       21st as its default.
     - planner tests (the commensurate plan is refused at the 25th order, the
       bench plan passes at the 1601st with one bin of guard); the post step
       of the impedance bench refuses a plan that fails either check.
       Failure note *Impedance testbench plan with LO off the bin grid*.
   * - No bench ran a tone through the whole transistor chain. The first
       landing read 76.2 dB at tt and 74.1 dB at ff_hot against about 83 dB
       for the ideal loop.
     - high
     - The pin-loaded DAC drive is fixed (separate buffers). The remaining
       floor is flat in band. The check that cleared the simulator's
       tolerances judged bins mostly outside the band, so it does not show
       that; its cause is not found yet.
     - tone runs at tt and ff_hot outside CI (``make tone``): 75.8 and 75.2
       dB. Listed in the pending list as tone_agreement.
   * - signoff runs benches side by side, so a mismatch self-test that read
       the DC mismatch bench's output could start before that output exists.
     - medium
     - selftest_mismatch runs the DC mismatch deck itself, for its own sample,
       through signoff's header and netlist, then the model's self-test with
       those draws.
     - selftest_mismatch bench, row selftest_count_mismatch (30 samples at
       every corner).
   * - 10 uA DC with lo running at ss_cold was never run on transistors.
     - medium
     - No change needed: the loop stays stable.
     - overload runs outside CI (``make overload``): x1 at 0.30 V and x2 at
       0.23 V per side, ratio error 0.81 and 1.33 %.

Review of the third landing
---------------------------

The landing of the model, the logic flow and the datasheet was read from its netlists, decks and
model, and from a clean clone's CI run on a slower 8-core host. The cases below came out of it.
The last column says what now covers each case, or that it is still open and where it is listed.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - On a slower host the landed CI ran out of its time limits: the self-test command ran three
       whole-chip decks at once at 2 to 5 ns steps, wake and full scale stepped at 1 to 2 ns, and
       the impedance runs started after the 90 mismatch samples.
     - high
     - Every whole-chip deck steps up to a clock period. The self-test command runs lo high and
       then lo low, and lo running is its own bench (selftest_running). The characterisation is
       seven plain decks, with a short set for the mismatch samples. The locked rows stand
       longest first, and the project's rows follow in the same order.
     - CI run of this landing: 2287 s in all, impedance runs 23.7 to 25.0 minutes and
       self-test commands 19.5 to 20.5 minutes, both over their aims (pending item ci_time).
       Figures of each deck in the note *Time step of the whole-chip testbenches*.
   * - The check that cleared the simulator's tolerances of the tone floor judged bins 5 to 16 of
       a 2048-clock record, mostly outside the band.
     - high
     - The note *Runs outside CI* (Tone runs) says what that check did not show. The simulator's
       share is judged clock by clock against half the step instead.
     - ``make halfstep``. A floor check on in-band bins of 8192-clock records has not been run.
   * - The clock's breakpoints ended 1.8 ns after the edge while DAC edges at ss_cold come up to
       2.2 ns after it.
     - medium
     - Two more corners, at 2.1 and 2.4 ns. Without corners, 13 of 333 decisions with more than
       1 mV at the comparator went the wrong way at ss_cold.
     - ``make halfstep`` prints the wrong decisions and the clock-by-clock differences against a
       run at half the step. The DAC edges still differ by tens of ps at default tolerances
       (pending item decision_resolution).
   * - The StrongARM's reset can flip a stored decision under mismatch, and the testbenches read
       dout before such a flip reaches it.
     - high
     - dout is read just before the next rising edge, and a decision that changes after the
       falling edge fails the run in every whole-chip testbench. The comparator itself is not
       changed yet.
     - ``giamix.dout`` in every whole-chip testbench and in the self-test command. The comparator
       is still open (pending row selftest_count_mismatch).
   * - The model's delay table lookup assumed a factor of 3 between entries.
     - medium
     - Not changed yet.
     - open
   * - tia_feedback's own row was met by construction, and 90 fF of extracted Cf was unexplained.
     - medium
     - Two rows: the Rf Cf pole with the extracted Cf, and Rtest against twice Rf at the
       self-test's own voltages through both test switches. Of the 90 fF, 88.4 fF comes from the
       kit's MIM device in Magic's extraction and 1.4 fF from the wiring (README, Drawn core).
     - tia_feedback configuration at three corners.
   * - The TIA op-amp's input noise is about four times its share of the noise budget.
     - high
     - Not changed yet.
     - open (pending row sndr)
   * - Single noiseless tone runs cannot rank effects of 1 to 2 dB.
     - high
     - Not changed yet.
     - open (pending item tone_agreement)
   * - The impedance deck had no cost target of its own.
     - high
     - The deck is judged against 0.4 s of CPU a clock at ss_cold with eight runs side by side.
     - CI run of this landing: 0.62 to 0.65 s a clock, over the 0.4 s aimed at (pending item
       ci_time).
   * - Met on the model alone, the SNDR row would describe a better chip than the one drawn.
     - high
     - Not changed yet.
     - open (pending rows sndr and tone_agreement)
   * - A retiming stage that launches late lands past the clock's last breakpoint.
     - medium
     - Not built yet. The clock's corners now reach 2.4 ns.
     - open
   * - A retiming stage on the falling edge adds half a period of loop delay.
     - medium
     - Not built yet.
     - open
   * - A mismatch sample that characterises only what mismatch moves has nowhere honest to take
       its other parameters from.
     - medium
     - Each sample runs its own DC deck and the short characterisation decks of its corner. On
       the nominal ss_cold header the short set prints the same values as the full set for
       every deck but the comparator's and the lo deck's (lo within 0.1 %, delays from 10 mV up
       within 0.3 %).
     - selftest_mismatch (16 s of CPU a sample at ss_cold, note *Block characterisation*). In the
       CI run 88 of 90 samples gave counts of -1.92 to +1.08; 2 stopped in the comparator deck.
