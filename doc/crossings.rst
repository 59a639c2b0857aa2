Crossings
=========

The CI corners are tt, ss_cold and ff_hot. Before the corners count as closed, each block's
shortest testbench was run once at the crossings that the specification's ranges allow. The
crossings are defined in ``benches/crossings.toml`` and run by ``make crossings``
(``tools/run_crossings.py``), which leaves every run and a summary under ``build/crossings``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - slow_cold
     - ss
     - 1.62 V
     - -20 C
     - typical
   * - fast_hot_low
     - ff
     - 1.62 V
     - 85 C
     - typical
   * - ss_rc_low
     - ss
     - 1.98 V
     - 85 C
     - low
   * - ff_rc_high
     - ff
     - 1.62 V
     - -20 C
     - high

Every figure below comes from one ``signoff sim`` run of ``benches/crossings.toml`` on this
machine, with the schematic of every block (that configuration has no layout keys). The whole-chip
wake testbench is included, because it is the shortest run that starts every block together.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 22 18 15 15 15 15

   * - Testbench, figure
     - Limit
     - slow_cold
     - fast_hot_low
     - ss_rc_low
     - ff_rc_high
   * - startup, bias_error_pct (1 us and 1 ms ramps)
     - within 1 %
     - 0.00001
     - 0.0000
     - 0.0000
     - -0.0004
   * - tia_opamp_gain, gain_db_min over +-10 uA
     - at least 60 dB
     - 69.0
     - 60.3
     - 68.9
     - 67.0
   * - tia_opamp_gain, offset_mv
     - (printed only)
     - -0.050
     - -0.044
     - -0.074
     - -0.002
   * - tia_loop, pm_deg, worst of rs and current
     - at least 55 deg
     - 74.2
     - 68.1
     - 69.9
     - 68.4
   * - tia_loop, pm_no_electrode_deg
     - at least 45 deg
     - 57.5
     - 55.9
     - 54.0
     - 59.5
   * - feedback_ratio, rf_kohm
     - (printed only)
     - 38.87
     - 41.66
     - 34.97
     - 44.94
   * - feedback_ratio, ratio_error_pct
     - within 0.2 %
     - 4e-11
     - 3e-11
     - -5e-12
     - 5e-12
   * - mixer_ron, ron_max_ohm
     - at most 300 ohm
     - 260.8
     - 103.0
     - 71.7
     - 106.8
   * - dev_selftest_switch, switch_ron_we_ohm
     - (printed only)
     - 298.5
     - 139.5
     - 155.7
     - 140.6
   * - int_loop, int1 / int2 pm_deg
     - at least 55 deg
     - 96.0 / 98.0
     - 93.9 / 96.6
     - 93.8 / 97.1
     - 96.5 / 98.7
   * - int_loop, int1 / int2 cm_pm_deg
     - at least 45 deg
     - 70.6 / 69.5
     - 68.9 / 67.6
     - 71.5 / 70.1
     - 71.4 / 70.5
   * - dev_comparator, decision_errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - dev_comparator, clk_to_dac_ns
     - (printed only)
     - 1.45
     - 1.05
     - 0.93
     - 1.02
   * - dev_dac_driver, ron_dac1p up / down (ohm)
     - (printed only)
     - 35.6 / 31.9
     - 20.9 / 26.7
     - 30.9 / 20.3
     - 24.4 / 9.9
   * - dev_clock_buffer, nonoverlap_lo_ns
     - above 0
     - 0.62
     - 0.43
     - 0.37
     - 0.47
   * - wake, tia / int1 / int2 / latch error_pct
     - within 1 %
     - 0.002 / 0.000 / 0.000 / 0.004
     - 0.003 / 0.003 / 0.000 / 0.003
     - 0.002 / 0.009 / 0.004 / 0.026
     - 0.000 / 0.000 / 0.000 / 0.001

Findings
--------

- Every block works at every crossing, and every row that its testbench carries is met.
- The TIA op-amp's gain is lowest at fast_hot_low: 60.3 dB at -10 uA, where vt reaches 1.30 V on
  1.62 V and the output pfet has the least headroom. It meets the op-amp's 60 dB with 0.3 dB to
  spare, so this is the case to rerun after any change of the output stage. The failure note
  *TIA op-amp gain lost at full scale* gives the design.
- int_loop at ff_rc_high first found no working operating point, because the testbench's DC
  closure allowed a state with the second integrator at 0 V. The closure now goes through
  resistors that leave the input common mode to the network, which removes that state
  (failure note *Integrator loop testbench falling into a dead operating point*). The int_loop
  figures above are from the mended testbench, run with ``signoff sim benches/crossings.toml
  int_loop --corner NAME`` on the schematics. Against the old testbench the first integrator's
  differential margin is 0.9 to 1.4 deg lower at the other three crossings, because the op-amp
  outputs no longer carry the held DAC's current, and the other margins moved by at most 0.2 deg.
- The first run of dev_clock_buffer at every crossing failed on a testbench that still used the
  comparator's old ports. It was mended and rerun; the figures above are from the rerun.
