Runs outside CI
===============

These runs are too long for CI and were made once on this machine with ``signoff sim``. Each
names its make target and the configuration it ran.

Overload at ss_cold
-------------------

``make overload`` runs the impedance testbench (``signoff/giamix.toml``, extracted core) at
ss_cold with the CE offset set for +10 uA and for -10 uA of DC through the 22 kOhm sample, with
the usual +-10 mV squares at f_L and f_H and lo running. The post step reads the bitstream with
the nominal gains, so at ss_cold, where Rf is about 11 % high, the DC reading shows 11.1 uA for
the 10 uA applied. The state swings are the largest differential state over the measured
record, halved to give the swing per side.

.. list-table::
   :header-rows: 1

   * - DC current
     - dc_ua
     - x1 swing per side
     - x2 swing per side
     - ratio_error_pct
     - zh_error_pct
   * - +10 uA
     - 11.09
     - 0.301 V
     - 0.229 V
     - 0.81
     - -9.79
   * - -10 uA
     - -11.08
     - 0.289 V
     - 0.230 V
     - 1.33
     - -9.41
   * - 2 uA (CI run at ss_cold, for comparison)
     - 2.22
     - 0.184 V
     - 0.061 V
     - 1.62
     - -8.37

The loop stays stable at full scale in both signs, and the ratio of |Z| at f_H to |Z| at f_L
stays within the 2 % of the function row. The first integrator reaches the 0.3 V per side that
the plan allows. The second integrator reaches 0.23 V per side, more than twice the 0.1 V that
the review of the first landing estimated for this case, but within the op-amp's output range
(its gain over that swing is not simulated here). The absolute |Z| is off by the sheet
resistance of Rf at ss_cold, which is why the absolute row is judged at tt only.

Tone runs
---------

``make tone`` runs ``benches/tone.sp`` (``benches/dev.toml``, schematic of every block) with a
-6 dBFS sine of 5 uA (0.11 V on the 22 kOhm sample) on bin 9 of an 8192-clock record
(11.25 kHz), after 256 lead-in clocks, with lo running at 300.17 kHz. ``giamix.tone`` takes
SNDR, HD2 and HD3 in 40 kHz from a Hann window. ngspice's devices are silent in transient, so
this is quantization and distortion alone.

.. list-table::
   :header-rows: 1

   * - Run
     - SNDR
     - HD2
     - HD3
   * - first landing, tt (from the review of the first landing)
     - 76.2 dB
     - -82 dBc
     -
   * - first landing, ff_hot (same source)
     - 74.1 dB
     - -77 dBc
     -
   * - this design, tt
     - 75.8 dB
     - -84.4 dBc
     - -86.2 dBc
   * - this design, ff_hot
     - 75.2 dB
     - -79.7 dBc
     - -83.1 dBc

The separate DAC drive lifted ff_hot by 1.1 dB and lowered HD2 there by 2.7 dB. Both corners
still miss the 78 dB that the model's SNDR row asks, before any noise. The harmonics are not what
limits it: the in-band floor of both records is flat at about -98 dB a bin from 4 to 40 kHz,
where second-order shaping alone would make it rise by about 40 dB over that span. So an
unshaped error enters at the first integrator.

We tried to check whether the simulator made that floor. The same testbench with a 2048-clock
record (tone on bin 3) was run twice at tt, once as above (device bypass, default tolerances) and
once with bypass off and reltol = 1e-4, and the floor of bins 5 to 16 read -89.0 and -87.2 dB a
bin. That check does not show what it was meant to. A bin of that record is 5 kHz, so bins 5 to
16 are 25 to 80 kHz, mostly outside the 40 kHz band, and bin 5 lies in the Hann lobe of the tone.
A single noiseless run also moves by several dB with a 0.1 % change of the tone, so two runs
cannot rank the tolerances. The simulator's share is now judged clock by clock instead, from the
DAC edge times and the DAC1 charge of each clock against a run at half the step (note *Time step
of the whole-chip testbenches*). A floor check on in-band bins only (12 to 32 of an 8192-clock
record, two start phases) has not been run.

Two of the suspects were then tried with a 4096-clock record (tone on bin 5, 12.5 kHz) at tt,
each on a copy of the circuits under ``build/`` that was not kept in the project:

.. list-table::
   :header-rows: 1

   * - Variant of the circuits
     - SNDR
     - HD2
     - HD3
   * - as drawn (reference for this record)
     - 77.9 dB
     - -79.9 dBc
     - -79.4 dBc
   * - DAC driver with every device three times wider (edges about three times faster)
     - 76.9 dB
     - -80.4 dBc
     - -79.3 dBc
   * - integrator op-amps at twice the current (gm and GBW doubled)
     - 75.6 dB
     - -78.4 dBc
     - -77.7 dBc

Neither change helped, and the spread of 1 to 2 dB between runs of one circuit is as large as the
changes, so single runs of this length cannot rank small effects. The reference inverters' edge
speed and the integrators' gain and bandwidth are therefore not what limits the floor. The
comparator, whose regeneration time and so the DAC edge time depend on the size of its input,
is the suspect that remains untested. The item stays open in ``signoff/pending`` as tone_agreement.
