# Giamix

Giamix is a SKY130 impedance front end for wearable electrochemical sensors. A transimpedance
amplifier holds the working electrode (WE) at 0.9 V and reads its current. Its output reaches one
single-bit, second-order, continuous-time delta-sigma modulator by two paths at once: directly,
for DC and the low excitation frequency f_L, and through a passive double-balanced mixer clocked at
f_H + f_HD, which moves the high excitation frequency f_H down to f_HD. A digital lock-in on the
bitstream recovers the DC current, Z(f_L) and Z(f_H) from one record. The cell is excited with
square waves, and a frequency planner keeps their harmonics and mixer products off the three
measurement bins. The technique is the one of *A Squarewave-Based Multi-Frequency Impedance
Analyzer Based on the Heterodyne Architecture* (Mesri, Sampietro, Ferrari), Sections II and III.

```
 CE (board)                                                          VREFP  VREFN
   |                                                                     |
 [cell]          +---- Rin 10k --------------------------+          dac_driver <-- dout
   |             |                                       v               |
  WE --+-- tia_opamp --vt-- mixer (lon lop lobn lobp) -- Rmix 50k --> int1 --> int2 --> comparator --> dout
       |   (vcm)     |                                        Rdac1 13k    Rdac2        (clk)
       +-- Rf 40k || Cf 2p (tia_feedback) --+
       +-- test switch -- Rtest 80k -- VREFP / VREFN  (selftest_switch, test_en, test_pol)

 bias: constant-gm reference, 10 uA to tia_opamp, int1, int2, comparator
 clock_buffer: clk, and the four mixer gate drives from lo; all gates open in power-down
```

The circuits are hand-written ngspice subcircuits on the SKY130 PDK, one block a file in
`circuits/`, with the top level in `circuits/giamix.spice`. The self-test sequencer is
synthesisable SystemVerilog in `rtl/sequencer.sv`. The lock-in, the planner and the bench post
steps are Python in `giamix/`.

## Results

Every figure below is from the schematic (transistors, junction areas, estimated wire loads at the
top level) in a whole `signoff run signoff/giamix.toml` on a clean clone, the run that CI makes.
No layout or model exists yet, so no figure comes from an extracted netlist or the model. The run
leaves its record in `build/signoff/giamix/report.json`.

| row | limit | figure | worst corner | bench |
| --- | --- | --- | --- | --- |
| active_current | at most 3.0 mA | 1.40 mA | tt | active |
| powerdown_current | at most 2 uA | 0.19 uA | ff_hot | powerdown |
| powerdown_electrode_current (own) | at most 100 nA | 22 nA | ff_hot | powerdown |
| wake_tia | within 1 % | -0.028 % | ss_cold | wake |
| wake_int1 | within 1 % | -0.063 % | ff_hot | wake |
| wake_int2 | within 1 % | -0.015 % | ff_hot | wake |
| wake_latch | within 1 % | 0.47 % | ff_hot | wake |
| wake_latch_spread (own) | at most 0.3 % | 1.28 %, missed (0.46 % at tt) | ff_hot | wake |
| selftest_count, lo high and lo low | within 5 counts | -0.92 counts (six values from -0.92 to 0.72) | ss_cold | selftest |
| selftest_running_lo (own) | within 5 counts | -1.6 counts | ff_hot | selftest |
| tia_phase_margin, rs 1k to 10k | at least 55 deg | 74.6 deg | ss_cold, rs = 1k | tia_loop |
| int1 / int2 phase margin | at least 55 deg | 92.6 / 89.8 deg | ff_hot | int_loop |
| int1 / int2 common-mode phase margin | at least 45 deg | 66.4 / 63.2 deg | ff_hot | int_loop |
| bias_startup | within 1 % | 0.00 % | every corner | startup |
| function_typical | within 2 % | 0.98 % (22216 ohm) | tt only | impedance |
| function | within 2 % | 0.73 % (-0.10 % at ss_cold, 0.58 % at tt) | ff_hot | impedance |

The rows of the model, the mismatch self-test and the sequencer flow are not built yet. They stand in
`signoff/pending` with every other open item.

The impedance run at tt read a DC current of 2.007 uA (2.0 uA applied), |Z(f_L)| = 22087 ohm and
|Z(f_H)| = 22216 ohm on the 22 kOhm sample. At ss_cold and ff_hot |Z| moves with the sheet
resistance of Rf (-9.2 % and +14.0 %), which is why the absolute row is judged at tt only, while
the ratio of the two impedances stays within 0.8 %.

![Spectrum of the impedance bitstream](doc/figures/impedance_spectrum.png)

The figure is the spectrum of the measured 2048-clock record of that run (Hann window, schematic,
tt), drawn by `tools/plot_spectrum.py` with `make plots`, which generates the PNG. The f_L and
f_HD tones stand at about -29 and -46 dBFS in the grey 40 kHz band, and the noise is shaped out of
it. The lo tone and its products sit near 260 kHz.

The impedance bench took 1509 s of CPU time at tt and 1544 s at ff_hot (ngspice, one thread, in
`signoff sim` on this machine). That misses the budget of 15 minutes, and the open item is in
`signoff/pending`. Looser tolerances halved the time but flipped comparator decisions, so they
were dropped. A whole `signoff run` took 31 minutes of wall time on 8 cores.

## Running it

The project needs `signoff`, the sign-off command installed on this machine, together with
ngspice 45, Icarus Verilog and Python 3. The first `make` target installs numpy and pytest with
pip and builds the sequencer image that ngspice runs through d_cosim.

| command | what it does |
| --- | --- |
| `make impedance` | main job: the impedance measurement at tt, printing `dc_ua`, `zl_ohm`, `zh_ohm` and the errors |
| `make test` | the project's tests: planner, lock-in, impedance post step and a sequencer test in Icarus |
| `make signoff` | `signoff run signoff/giamix.toml`, every bench at every corner with the corners in parallel |
| `make bench BENCH=wake CORNER=ss_cold` | one sign-off bench at one corner |
| `make dev BENCH=dev_mixer CORNER=tt` | one block testbench of `benches/dev.toml`, outside sign-off |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list, and no release is cut while a row stands there.

## Pins

| pin | direction | function |
| --- | --- | --- |
| we | analog | working electrode, TIA input, held at vcm |
| vcm, vrefp, vrefn | reference | 0.9 V, 1.3 V and 0.5 V from the board |
| clk | input | modulator clock, 10.24 MHz |
| lo | input | mixer clock at f_H + f_HD, or a static level during the self-test |
| pd | input | power-down, high cuts every bias path and opens every mixer gate |
| test_en, test_pol | input | self-test current on, and its polarity (1 drives +5 uA into WE) |
| dout | output | bitstream, 1 for current into WE |
| vdd_tia, vdd_int1, vdd_int2, vdd_cmp, vdd_dig, vss | supply | 1.62 V to 1.98 V, one pin a block group |

## Operation

In normal operation lo runs and the mixer commutates the pair (vt, vcm) into the first
integrator through Rmix = 5 Rin, so the f_H path has 0.2 of the direct gain before the 2/pi of the
square-wave LO. Full scale is +-10 uA at 0.65 of the DAC range at tt.

The self-test switches an 80 kOhm res_high_po current of +-5 uA into WE. The sequencer waits
128 clocks after rst_n rises (rst_n must be low while pd is high), then counts ones for 128 clocks
with each polarity after a 16-clock gap. During the self-test lo must be held static, because the
mixer follows it: lo high predicts a count difference of 49.9 and lo low 33.3 from the drawn
resistors. Running both checks every mixer gate.

In power-down the bias reference, its start-up and every mirror are off, clk and the mixer drives
are held inside the IP with every mixer gate open, the test switches are open and the reference
inverters are in high impedance.

## Testbenches

Each sign-off bench is a plain ngspice deck in `benches/` that includes the top level, the board
supplies and references through their source resistance, and a 10.24 MHz clock through 50 ohm.

| bench | what it runs |
| --- | --- |
| active | whole chip, normal mode, 20 us, supply and reference current |
| powerdown | whole chip in power-down with the 22 kOhm sample and CE 0.2 V above vcm |
| wake | test mode from pd release, TIA output and block supply currents 10 us later against the last 32 periods |
| startup | bias reference after a 20 us supply ramp |
| tia_loop | TIA loop gain by Tian's probe into a Randles cell, rs swept |
| int_loop | both integrators, differential and common-mode loop gain |
| impedance | DC and two square waves on a 22 kOhm sample, 256 lead-in and 2048 measured clocks, lock-in post step |
| selftest | whole chip with the sequencer RTL in d_cosim, lo high, lo low, lo running |

The impedance plan uses f_L = 30 kHz and f_HD = 20 kHz, bins 6 and 4 of the 2048-clock record,
and f_H = 240 kHz with lo at 260 kHz. The planner accepts it, and every product of odd harmonics
to the 21st lies at least two bins from DC, f_L and f_HD. The post step takes the nominal gains from
the drawn values (Rf, Cf, Rin, Rmix, Rdac1, VREFP - VREFN) and never from a simulation.

The testbench clock has extra breakpoints after each rising edge, because ngspice's step control
otherwise steps over the StrongARM regeneration and flips decisions. The failure note *Modulator
stuck in a large limit cycle in simulation* gives the case.

## Documents

- `doc/design_review.rst` is the review table of the plan, with the test or run for each case.
- `doc/integrators.rst` describes the loop filter and its scaling.
- `doc/failures/` holds one short note for each design failure met so far.
- `signoff/pending` lists every unmet row and every part not built yet.
