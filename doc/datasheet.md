# Giamix datasheet

Giamix is a SKY130 impedance front end for wearable electrochemical sensors. It holds the working
electrode at 0.9 V, reads the electrode current with a transimpedance amplifier and converts it
with one second-order continuous-time delta-sigma modulator at 10.24 MHz. The TIA output reaches
the modulator directly, for DC and the low excitation frequency f_L, and through a passive
double-balanced mixer clocked at f_H + f_HD, which moves the high excitation frequency f_H down to
f_HD. A digital lock-in on the bitstream then gives the DC current, Z(f_L) and Z(f_H) from one
record while the cell is excited with square waves. A power-down pin cuts every bias path, and a
self-test switches a known current into WE and judges the bitstream with an on-chip sequencer.

```
 CE (board)                                                          VREFP  VREFN
   |                                                                     |
 [cell]          +---- Rin 10k ---------------------------+         dac_driver <-- qd, qbd
   |             |                                        v              |
  WE --+-- tia_opamp --vt-- Rmix 50k --mixa--+        vg1p/vg1n        Rdac1 13k   Rdac2
       |   (vcm)     vcm -- Rmix 50k --mixb--+-- mixer --^  int1 --> int2 --> comparator --> dout
       +-- Rf 40k || Cf 2p (tia_feedback) --+  (lon lop lobn lobp)              (clk)
       +-- test switch -- Rtest 80k -- VREFP / VREFN  (selftest_switch, test_en, test_pol)

 sequencer (rtl/sequencer.sv): counts dout in the self-test and drives test_en, test_pol
```

Every figure below names the run that made it and says whether it comes from the model, the
schematic or the extracted layout. "Extracted core" means that tia_opamp, tia_feedback and the
mixer are simulated as extracted from their GDS (capacitance only) and every other block as its
schematic with junction areas and estimated wire loads. Corners are tt (1.8 V, 27 C), ss_cold
(1.62 V, -20 C, resistors and capacitors high) and ff_hot (1.98 V, 85 C, resistors and
capacitors low).

## Pins

| pin | direction | function |
| --- | --- | --- |
| we | analog | working electrode, TIA input, held at vcm |
| vcm | reference | 0.9 V, TIA and integrator common mode |
| vrefp, vrefn | reference | 1.3 V and 0.5 V, DAC levels and self-test current |
| clk | input | modulator clock, 10.24 MHz |
| lo | input | mixer clock at f_H + f_HD; held high or low during the self-test |
| pd | input | power-down, high cuts every bias path and opens every switch |
| test_en, test_pol | input | self-test current on, and its polarity (1 drives +5 uA into WE) |
| dout | output | bitstream, 1 for current into WE; own buffer, up to 5 pF |
| vdd_tia, vdd_int1, vdd_int2, vdd_cmp, vdd_dig | supply | TIA and bias, first and second integrator, comparator preamp, switching logic |
| vss | ground | |

The sequencer has clk, rst_n, start, bit (dout), window_lo[8:0] and window_hi[8:0] in, and
test_en, test_pol, busy, done, pass and count_diff[8:0] out. rst_n must be held low while pd is
high.

## Operating conditions

| parameter | min | typ | max | unit |
| --- | --- | --- | --- | --- |
| supply, every vdd pin | 1.62 | 1.8 | 1.98 | V |
| temperature | -20 | 27 | 85 | C |
| vcm | | 0.9 | | V |
| vrefp, vrefn | | 1.3, 0.5 | | V |
| reference source impedance (benches) | | 10 | | ohm, with 100 nF |
| clk | | 10.24 | | MHz |
| electrode current, full scale | -10 | | 10 | uA |
| lo, f_H + f_HD | | 220 (specification's plan), 300.17 (impedance bench) | | kHz |

## Modes

| mode | pins | behaviour |
| --- | --- | --- |
| normal | pd low, test_en low, lo running | WE held at vcm, bitstream on dout |
| self-test | pd low, test_en driven by the sequencer, lo held high or low | +-5 uA from Rtest into WE, count difference judged against the window pins |
| power-down | pd high | bias off, clk and mixer drives held inside, every mixer gate and test switch open, reference inverters in high impedance |

## Electrical characteristics

The transistor and model figures are from the CI run of this landing (commit c96d9e2) on this
machine, except the TIA open-loop gain, which is tia_opamp's own configuration in the same run,
and the |Z(f_H)| error against |Z|, from the runs outside CI named in its row. Min and max are over
the three corners, typ is tt. The CI run's report (`build/signoff/giamix/report.json`) holds
the figures of the current netlists.

| parameter | conditions | min | typ | max | unit | source |
| --- | --- | --- | --- | --- | --- | --- |
| supply current | normal mode, clocks running, supply and reference pins | | 1.56 | | mA | active, extracted core, tt only |
| power-down current | pd high, 1.98 V, 85 C | | | 0.19 | uA | powerdown, extracted core, ff_hot |
| electrode current in power-down | 22 kOhm sample, CE 0.2 V above vcm | | | 7.3 | nA | powerdown, extracted core, ff_hot |
| wake, TIA signal error | 10 us after pd falls, test mode | | 0.0025 | | % | wake, extracted core, worst corner |
| wake, integrator and latch current error | 10 us after pd falls, 32-period means | | | 0.020 | % | wake, extracted core |
| TIA phase margin | Randles cell, Rs 1 to 10 kOhm, 0 and +-10 uA | 67.1 | | | deg | tia_loop, extracted TIA |
| TIA phase margin, no electrode | Rtest only at WE | 50.8 | | | deg | tia_loop, extracted TIA |
| TIA open-loop gain | over +-10 uA of output | 64.9 | | | dB | tia_opamp, extracted op-amp |
| integrator phase margins | differential, common mode | 91.2, 65.7 | | | deg | int_loop, extracted core |
| WE kick at lo edges | +-10 uA DC, 22 kOhm, lo running | | | 2.70 | mV | full_scale, extracted core |
| WE shift over full scale | +10 against -10 uA | | | 0.086 | mV | full_scale, extracted core |
| \|Z(f_H)\| error, 22 kOhm | nominal gains, bench plan | | 0.81 | | % | impedance, extracted core, tt only |
| \|Z(f_H)\| / \|Z(f_L)\| error, 22 kOhm | bench plan | 0.36 | 1.01 | 1.85 | % | impedance, extracted core |
| self-test count error | lo high and lo low, against 49.92 and 33.28 | -0.92 | | 0.72 | counts | selftest, extracted core |
| model minus transistor self-test counts | lo high and lo low | -2 | | 2 | counts | selftest, model and extracted core, CI run |
| self-test count error, mismatch samples | DC mismatch draws of each sample | -1.92 | | 1.08 | counts | selftest_mismatch, model, 88 of 90 samples of the CI run; 2 stop in the comparator deck (pending list) |
| SNDR in 40 kHz | -6 dBFS, 10.16 kHz, lo running, TIA noise | 76.3 | 77.9 | | dB | model bench in the CI run, 76.3 at ss_cold, 77.3 at ff_hot; below the specification's 78 dB |
| \|Z(f_H)\| square against sine | specification's plan, 22 kOhm, 10 mV | -0.041 | 0.019 | 0.019 | % | model bench |
| phase of Z(f_H) square against sine | the same | -0.0018 | -0.0017 | 0.0075 | deg | model bench |
| SNR at f_HD in 2 kHz | the same | 49.9 | 56.0 | | dB | model bench, 49.9 at ss_cold, 54.8 at ff_hot |
| \|Z(f_H)\| error against \|Z\| | 1 kOhm, 10 kOhm, 100 kOhm samples | | 13.1, 0.73, 0.38 | 20.0, 1.05, 0.38 | % | model, tools/model_runs.py (figure below) |
| sequencer | setup slack, slow and fast, 5 % derate | 64.1, 74.0 | | | ns | sequencer_flow, routed sky130hd |
| sequencer | hold slack, slow and fast, 5 % derate | 0.124, 0.073 | | | ns | sequencer_flow, routed sky130hd |

Full scale is +-10 uA. The absolute |Z| follows the sheet resistance of Rf (-8.4 % at ss_cold,
+13.7 % at ff_hot in the impedance bench) unless the gain is calibrated, which the self-test's
ratio-only count does not do. The error at f_H grows below about 5 kOhm, because the TIA's loop
gain at 201 kHz is about 100 and the error goes as (1 + Zf/Z)/A.

## Self-test and wake timing

After pd falls the bias, the TIA output and the integrator and latch supply currents settle
within 1 % by 10 us. The sequencer holds off start for 128 clocks (12.5 us) after rst_n rises,
then counts ones of dout for 128 clocks with the test current into WE (test_pol 1) after a
16-clock gap, swaps the polarity, waits 16 clocks and counts 128 more. One test takes
1 + 2 x (16 + 128) = 289 clocks (28.2 us) after start. The count difference is judged against the
window pins, signed.

| lo during the test | predicted count difference | window used in the benches |
| --- | --- | --- |
| held high | 49.92 | 45 to 54 |
| held low | 33.28 | 29 to 38 |
| difference of the two | 16.64 | 13.6 to 19.6 (own row, +-3) |

The predictions come from the drawn resistor ratios alone,
128 Rf Rdac1 (1/Rin +- 1/Rmix) / (2 Rtest). With lo running the difference averages the two
(41.6), and the model reads 40 to 43 counts over 16 lo phases at every corner.

## Frequency planning

The planner (`giamix/planner.py`) refuses a plan in which any odd harmonic of f_L, f_H or lo, or
any product n lo +- m f of odd orders, falls within 200 Hz of DC, f_L or f_HD, to the 21st order
by default. A capacitive electrode passes high harmonics of the square excitation almost
undamped, so a plan should also pass a check to the order that the TIA's bandwidth allows (the
impedance bench's plan passes to the 1601st below half the clock with one bin of guard), and its
ratios should avoid small integers: f_HD = 3 f_L, for example, is refused. In a bin-aligned record
only f_L and f_HD need to sit on bins, so lo can be chosen off their grid.

## Plots

![SNDR against level](figures/sndr_levels.png)

![|Z| error at f_H against |Z|](figures/z_error.png)

![Self-test count error over mismatch samples](figures/selftest_mismatch.png)

![TIA loop gain](figures/tia_loop.png)

![Spectrum of the impedance bitstream](figures/impedance_spectrum.png)

| tia_opamp | tia_feedback | mixer |
| --- | --- | --- |
| ![tia_opamp](figures/layout_tia_opamp.png) | ![tia_feedback](figures/layout_tia_feedback.png) | ![mixer](figures/layout_mixer.png) |

Each plot is drawn by a script in `tools/` from a recorded run, named on the plot:
`tools/plot_datasheet.py` (SNDR, |Z| error, self-test spread, TIA loop), `tools/plot_spectrum.py`
and `tools/plot_layout.py`. `make datasheet-plots` redraws them.
