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
 [cell]          +---- Rin 10k ---------------------------+         dac_driver <-- qd, qbd
   |             |                                        v              |
  WE --+-- tia_opamp --vt-- Rmix 50k --mixa--+        vg1p/vg1n        Rdac1 13k   Rdac2
       |   (vcm)     vcm -- Rmix 50k --mixb--+-- mixer --^  int1 --> int2 --> comparator --> dout
       +-- Rf 40k || Cf 2p (tia_feedback) --+  (lon lop lobn lobp)              (clk)
       +-- test switch -- Rtest 80k -- VREFP / VREFN  (selftest_switch, test_en, test_pol)

 bias: constant-gm reference, 10 uA to tia_opamp, int1, int2, comparator
 clock_buffer: clk, and the four mixer gate drives from lo; all gates open in power-down
```

The mixer commutates the currents of the two Rmix resistors at their far ends into the first
integrator's virtual grounds, so its gates sit near 0.9 V with a few mV across them and the TIA
output sees only resistors. The circuits are hand-written ngspice subcircuits on the SKY130 PDK,
one block a file in `circuits/`, with the top level in `circuits/giamix.spice`. The TIA op-amp,
its feedback network and the mixer are drawn by `layout/draw.py` with gdstk, from devices that
Magic's own SKY130 device procedures generate. The self-test sequencer is synthesisable
SystemVerilog in `rtl/sequencer.sv`. The lock-in, the planner and the post steps are Python in
`giamix/`.

## Results

The figures below come from the CI run of this landing (`.ci/run` on a clean clone with an empty
HOME on this 8-core machine, commit c96d9e2), which ran `signoff run` on every configuration.
Every bench that includes the top level simulates tia_opamp, tia_feedback and mixer as
extracted from their GDS (capacitance only) and the other blocks as schematics with junction
areas and estimated wire loads. Benches that do not include the top level say so in the source
column. The CI run leaves its own record in `build/signoff/giamix/report.json`.

| row | limit | figure | worst corner | source |
| --- | --- | --- | --- | --- |
| function_typical | within 2 % | 0.81 % | tt only | impedance, extracted core |
| function | within 2 % | 1.85 % (1.01 % at tt, 0.36 % at ff_hot) | ss_cold | impedance, extracted core |
| selftest_count, lo high and lo low | within 5 counts | -0.92 counts | ff_hot | selftest, extracted core |
| selftest_count_mismatch, 30 samples a corner | within 5 counts | 88 of 90 samples measured; 2 stop in the comparator deck (pending) | every corner | selftest_mismatch, model with DC-deck draws |
| model_agreement | within 4 counts | -2 to +2 counts | tt, ff_hot | selftest, model against extracted core |
| sndr | at least 78 dB | 76.3 dB (77.9 at tt, 77.3 at ff_hot; pending) | ss_cold | model bench, TIA noise from .noise |
| z_magnitude | within 1 % | -0.041 % | ss_cold | model bench |
| z_phase | within 1 deg | 0.0075 deg | ff_hot | model bench |
| snr_fhd (stretch) | at least 55 dB | 49.9 dB (56.0 at tt, 54.8 at ff_hot) | ss_cold | model bench |
| wake_tia | within 1 % | 0.0025 % | ss_cold | wake, extracted core |
| wake_int1 | within 1 % | 0.0080 % | ff_hot | wake, extracted core |
| wake_int2 | within 1 % | 0.0033 % | ff_hot | wake, extracted core |
| wake_latch | within 1 % | -0.020 % | ff_hot | wake, extracted core |
| tia_phase_margin, rs 1k to 10k, 0 and +-10 uA | at least 55 deg | 67.1 deg | ff_hot | tia_loop, extracted tia_opamp and tia_feedback |
| int1 / int2 phase margin | at least 55 deg | 91.2 / 95.8 deg | ff_hot | int_loop, extracted TIA core and mixer |
| int1 / int2 common-mode phase margin | at least 45 deg | 67.2 / 65.7 deg | ff_hot | int_loop, extracted TIA core and mixer |
| bias_startup, 1 us and 1 ms ramps | within 1 % | 0.0004 % | tt | startup, schematic (bias alone) |
| active_current | at most 3.0 mA | 1.56 mA | tt only | active, extracted core |
| powerdown_current | at most 2 uA | 0.19 uA | ff_hot only | powerdown, extracted core |
| logic_bench | 0 failures | 0 | | sequencer, Verilator around the model |
| logic_reset | 0 unknown outputs | 0 | | sequencer_reset, Icarus |
| logic_route | 0 violations | 0 | | sequencer_flow, sky130hd |
| logic setup slack, slow / fast | at least 0 ns | 64.1 / 74.0 ns | | sequencer_flow, 5 % derate |
| logic hold slack, slow / fast | at least 0 ns | 0.124 / 0.073 ns | | sequencer_flow, 5 % derate |
| selftest_count_difference (own) | within 3 counts | -0.64 counts | ss_cold, ff_hot | selftest, extracted core |
| selftest_running_lo (own) | within 5 counts | -0.6 counts | tt, ss_cold | selftest_running, extracted core |
| full_scale_we_kick (own) | at most 10 mV | 2.70 mV | ff_hot | full_scale, extracted core |
| full_scale_we_shift (own) | at most 1 mV | 0.086 mV | tt | full_scale, extracted core |
| wake_latch_spread (own) | at most 0.3 % | 0.24 % | ff_hot | wake, extracted core |
| feedback_ratio_mismatch (own), 30 samples | within 1 % | -0.54 % | every corner | dc_mismatch, extracted tia_feedback |
| tia_no_electrode_phase_margin (own) | at least 45 deg | 50.8 deg | ff_hot | tia_loop, extracted tia_opamp and tia_feedback |
| powerdown_electrode_current (own) | at most 100 nA | 7.3 nA | ff_hot only | powerdown, extracted core |

The run ended SIGNOFF OPEN for the front end, with only the sndr and selftest_count_mismatch rows
failing, both on `signoff/pending`, and SIGNOFF PASS for tia_opamp, tia_feedback and mixer. The
three planted faults were caught. `signoff/pending` also lists the clock-by-clock resolution of
the DAC edges, the CI time, the model's disagreement with the transistor tone runs and the Rdac2
fault's escape at ss_cold.

Against the previous landing, the function row moved from 1.62 to 1.85 % at ss_cold and from
0.74 to 1.01 % at tt, and function_typical from 0.59 to 0.81 %. The impedance deck now runs on
KLU with two more clock corners. On the same circuits the previous deck read 1.61 % at ss_cold,
so |Z(f_H)| carries a few tenths of a percent of simulator spread on a 2048-clock record. Two
variants without the clock corners read 1.21 % (with device bypass) and 2.65 % (without), and the
second was shown to get 13 of 333 decisions with more than 1 mV at the comparator wrong (note
*Time step of the whole-chip testbenches*). The model bench figures moved by up to 1.4 dB with
the new characterisation decks. The SNDR figure alone moves by 0.7 dB at tt when C1 moves by
0.01 %, and by 0.25 dB when the same parameters are only rounded to nine digits (note *Block
characterisation*).

The impedance run at tt read a DC current of 2.006 uA (2.0 uA applied) on the 22 kOhm sample,
with the plan of the Testbenches section, |Z(f_L)| = 21958 ohm and |Z(f_H)| = 22179 ohm. At
ss_cold and ff_hot |Z| moves with the sheet resistance of Rf, which is why the absolute row is
judged at tt only. Over the measured record the first integrator's state stays within 0.20 V per
side and the second's within 0.08 V at tt.

In that CI run each impedance run took 23.7 to 25.0 minutes (0.62 to 0.65 s a clock with eight
runs side by side), each self-test command 19.5 to 20.5 minutes, each selftest_running run 8.4
to 9.0 minutes and each full-scale run 5.6 to 6.3 minutes. `.ci/run` printed a wall time of
2287 s (38 minutes), over the 30 minutes that CI aims at. The cost of each deck is in the note
*Time step of the whole-chip testbenches*.

![Spectrum of the impedance bitstream](doc/figures/impedance_spectrum.png)

The figure is the spectrum of the measured 2048-clock record of the tt impedance run of that CI
run (Hann window, extracted core), drawn by `tools/plot_spectrum.py`. The f_L and f_HD tones stand
in the grey 40 kHz band and the shaped noise rises above it. `make plots` draws the same figure
from the tt run of the last whole `signoff run`.

### Drawn core

| block | size | DRC | LVS | own row, worst extracted figure |
| --- | --- | --- | --- | --- |
| tia_opamp | 149.3 x 60.2 um | 0 errors (KLayout and Magic) | match, 26 devices | open-loop gain over +-10 uA, at least 60 dB: 64.9 dB at ff_hot |
| tia_feedback | 42.3 x 96.7 um | 0 errors | match, 10 devices | Rf Cf pole, 1.41 to 2.7 MHz: 1.539 MHz at ss_cold; Rtest / (2 Rf) through the test switches, within +-1 %: +0.64 % at ss_cold |
| mixer | 54.0 x 29.7 um | 0 errors | match, 8 devices | largest gate on-resistance, at most 300 ohm: 266.9 ohm at ss_cold |

The figures are from `signoff run` of each block's configuration on this machine, on the
extracted layout.

tia_feedback has two rows. The first is the pole of Rf with Cf, taken from the extracted
network's admittance between we and vt.

| corner | Rf | Cf | pole |
| --- | --- | --- | --- |
| tt | 40.01 kOhm | 2.089 pF | 1.904 MHz |
| ss_cold | 44.24 kOhm | 2.338 pF | 1.539 MHz |
| ff_hot | 35.52 kOhm | 1.854 pF | 2.417 MHz |

The drawn values give 1.99 MHz. The impedance post step takes its nominal gains from the drawn
Rf and Cf, so the low limit keeps the pole's share of the |Z(f_H)| / |Z(f_L)| error at 201.457 kHz
within 0.5 %, a quarter of the function row. Cf also flattens the TIA's noise gain and so sets
its phase margin. In `signoff sim` runs of the tia_loop deck with a capacitor added across the
extracted Cf (extracted tia_opamp and tia_feedback, schematic bias and selftest_switch), the
margin at Rs = 1 kOhm and ss_cold fell to 55 deg at a pole of 2.80 MHz, and the high limit of
2.7 MHz stays below that. A larger Cf costs less margin (60.4 deg at ff_hot and Rs = 10 kOhm
with 1 pF added).

The second row is Rtest against twice Rf at the self-test's own voltages, with an ideal
amplifier holding we at vcm, Rtest fed from vrefp or vrefn through both test switches and vt
0.2 V from vcm. It reads +0.50 and +0.37 % at tt, +0.64 and +0.62 % at ss_cold and +0.50 and
+0.34 % at ff_hot (test_pol high, then low). The switches give all of it, because the
res_high_po model shows no voltage dependence at 0.1 V a unit. The count difference moves by
0.5 count for 1 % of this ratio, and the limit of +-1 %, together with the +-1 % of the mismatch
row, keeps the ratio error within one count. selftest_switch is not a cell of this
configuration, and signoff copies the file that the deck includes into the run, so the switches
are simulated from their schematic (signoff notes their 38 kit devices as outside any layout).

Magic adds 89.8 fF between we and vt to the two MIM plates, so Cf reads 2.09 pF at tt against
the drawn 2.00 pF. Of this, 88.4 fF comes from the kit's MIM device itself, as Magic's
extraction of the bare device shows. The kit's extraction rules put the MIM layer on a plane of
its own above the metals, so it does not shield the top plate's met4 from the bottom plate's
met3, and the plate area is counted a second time as met4 over met3 (84 aF/um2 over 956 um2,
plus fringe), on top of the device model that already holds it. The wiring adds the other
1.4 fF. It is not a drawing fault, and both rows and the tia_loop bench see a Cf about 4 % high.

The mixer's LO lines swap between an inner and an outer track wherever the phase changes along
the row, with a met2 jog for one phase and a met3 bridge for the other. Every gate then takes
its phase from the inner track through the same riser, and each phase runs half its length on
each track between the same shields. The extracted lon and lobn carry 18.60 fF each and lop and
lobp 33.82 fF each. The on-resistance row did not move, because wire resistance is not extracted.

Each block has its own configuration of kind analog (`signoff/tia_opamp.toml`,
`signoff/tia_feedback.toml`, `signoff/mixer.toml`) with the three corners. The GDS is built by
`make layout` from `layout/draw.py` and is never committed. The layout fault of
`tests/faults/layout_rtest_unit_in_rf.patch` wires one Rtest unit into the Rf string, and LVS of
tia_feedback catches it.

| tia_opamp | tia_feedback | mixer |
| --- | --- | --- |
| ![tia_opamp](doc/figures/layout_tia_opamp.png) | ![tia_feedback](doc/figures/layout_tia_feedback.png) | ![mixer](doc/figures/layout_mixer.png) |

The pictures are drawn from the GDS of `make layout` by `tools/plot_layout.py`.

### Mismatch

`benches/dc_mismatch.sp` runs 30 samples at each corner with the signoff command's fixed seeds
and prints the draws that the model will read. From the runs on this machine (schematic of the
integrator network, op-amps and comparator, extracted TIA core):

| draw | spread over 30 samples at each corner |
| --- | --- |
| Rtest / (2 Rf) - 1 (row feedback_ratio_mismatch, within +-1 %) | -0.54 to +0.39 %, sigma 0.19 % |
| Rin pair | -0.74 to +0.54 %, sigma 0.27 % |
| Rmix pair | -0.40 to +0.37 %, sigma 0.21 % |
| Rdac1 pair | -0.58 to +0.34 %, sigma 0.21 % |
| TIA offset (WE against vcm) | -1.70 to +1.44 mV, sigma 0.73 to 0.78 mV |
| first integrator op-amp offset | -5.6 to +3.2 mV, sigma 1.8 to 2.0 mV |
| second integrator op-amp offset | -3.3 to +4.0 mV, sigma 1.6 to 1.7 mV |
| comparator preamp offset | -7.0 to +7.9 mV, sigma 3.5 to 3.6 mV |

The TIA offset is also the error of the WE potential against vcm. The comparator figure is the
preamp's input-referred offset; the latch's own offset, divided by a preamp gain of about 6, is
left out.

## Running it

The project needs `signoff`, the sign-off command installed on this machine: it runs every bench
at every corner and judges the figures, and only a last line of `SIGNOFF PASS` is signed off.
It also needs ngspice 45, Icarus Verilog, Verilator, Magic, Python 3 and, for the sequencer's
flow, OpenROAD with OpenROAD-flow-scripts at `$FLOW_HOME` and the SKY130 PDK at `$PDK_ROOT`.
`make build` installs numpy, pytest and gdstk with pip, builds the sequencer image that ngspice
runs through d_cosim and the model in Verilator, and draws the GDS of the drawn core. The
project's tests run with `make test`.

| command | what it does |
| --- | --- |
| `make impedance` | main job: the impedance measurement at tt, printing `dc_ua`, `zl_ohm`, `zh_ohm` and the errors |
| `make test` | the project's tests: planner, lock-in, post steps, block characterisation, model, sequencer and flow read-out |
| `make model` | builds the model into `build/model/giamix_model` |
| `make model-params` | rewrites `tests/cases/model_tt.params` from the model bench's characterisation at tt |
| `make layout` | draws tia_opamp, tia_feedback and mixer into `build/gds` |
| `make flow` | the sequencer through the OpenROAD flow into `build/flow` |
| `make signoff` | `signoff run signoff/giamix.toml`, every bench at every corner |
| `make bench BENCH=wake CORNER=ss_cold` | one sign-off bench at one corner |
| `make crossings`, `make overload`, `make tone` | transistor runs outside CI, recorded in `doc/` |
| `make halfstep` | the impedance stimulus at ss_cold as the decks step and at about half the step, compared clock by clock |
| `make datasheet-plots` | the model runs outside CI at every corner and the datasheet's plots |
| `make dev BENCH=dev_mixer CORNER=tt` | one block testbench of `benches/dev.toml`, outside sign-off |

CI (`.ci/run`) builds everything from source, runs `signoff run` whole on each configuration in
`signoff/` (giamix, tia_opamp, tia_feedback and mixer) and `make test` beside them, and prints
each log, `signoff/pending` and the tests' results. `SIGNOFF OPEN` means that everything that failed is on the pending list, and no
release is cut while a row stands there.

## Pins and operation

`doc/datasheet.md` gives the pins, the operating conditions, the modes, the self-test and wake
timing and the planner's rules, with the electrical characteristics over the corners.

## Testbenches

Most sign-off benches are plain ngspice decks in `benches/`; the command benches are Python
modules in `giamix/` that run their own decks through signoff's header and netlist. The whole-chip benches include the top
level, the board supplies and references through their source resistance, and a 10.24 MHz clock
through 50 ohm.

| bench | what it runs |
| --- | --- |
| active | whole chip, normal mode, 20 us, supply and reference current, clk-to-DAC delays with 5 pF on dout |
| powerdown | whole chip entering power-down from normal operation, then CE 0.2 V above vcm with the 22 kOhm sample |
| wake | test mode from pd release, TIA signal and 32-period supply means 10 us later against the last 32 periods |
| startup | bias reference with each block's receiver, after 1 us and 1 ms supply ramps |
| tia_loop | TIA loop gain by Tian's probe into a Randles cell, rs swept, at 0 and +-10 uA, and with no electrode |
| int_loop | both integrators with the bias block, the TIA, the mixer and the DAC driver, differential and common-mode loop gain |
| full_scale | whole chip at +10 and -10 uA DC on the 22 kOhm sample, lo running: WE kick and WE shift |
| dc_mismatch | 30 samples a corner: Rtest to Rf ratio, resistor pair mismatch, op-amp and comparator offsets |
| impedance | DC and two square waves on a 22 kOhm sample, 256 lead-in and 2048 measured clocks, lock-in post step |
| selftest | command: the block characterisation and the model's self-test, then the whole chip with the sequencer RTL in d_cosim, lo high and then lo low |
| selftest_running | command: the whole-chip self-test deck once with lo running |
| model | command: the block characterisation of its corner, then the model's SNDR run and its square and sine runs of the specification's plan |
| selftest_mismatch | command, 30 samples a corner: the DC mismatch deck of its own sample, the short characterisation decks, then the model's self-test with those draws |
| sequencer | command: Verilator testbench of the sequencer around the model, 22 cases |
| sequencer_reset | command: Icarus test of the sequencer that counts unknown outputs during and after reset |
| sequencer_flow | command: the sequencer through the stock OpenROAD flow on sky130hd, then timing at the slow and fast Liberty with a 5 % derate |

The impedance plan puts f_L = 40 kHz and f_HD = 10 kHz on bins 8 and 2 of the 2048-clock record,
with lo at 300.17 kHz (f_H = 290.17 kHz), off their 5 kHz grid. Every product of odd harmonics to
the 21st lies at least two bins from DC, f_L and f_HD, and every product of harmonics to the
1601st below half the clock at least one bin. The post step checks both and takes the nominal
gains from the drawn values (Rf, Cf, Rin, Rmix, Rdac1, VREFP - VREFN), never from a simulation.

Every whole-chip deck steps up to one clock period at ngspice's default tolerances. The clock
has corners up to 2.4 ns after each rising edge, which are breakpoints through the StrongARM's
regeneration and the DAC edges; without them some decisions with a few mV at the comparator go
the wrong way. dout is written at the simulator's own time points and read just before each
rising clk edge, where the sequencer reads it, and a decision that changes after the falling edge
fails the run (`giamix/dout.py`). The note *Time step of the whole-chip testbenches* gives the
cost of each choice, the solvers and the clock-by-clock comparison against half the step at
ss_cold.

## Documents

- `doc/datasheet.md` is the datasheet: pins, conditions, modes, characteristics over the corners and plots.
- `doc/model.rst` describes the real-number model, its parameters at each corner, its benches and its runs outside CI.
- `doc/design_review.rst` is the review table of the plan and of the first landing, with the test or run for each case.
- `doc/integrators.rst` describes the loop filter and its scaling.
- `doc/crossings.rst` records each block's shortest bench at the crossings of the specification's ranges.
- `doc/long_runs.rst` records the transistor overload and tone runs outside CI.
- `doc/timestep.rst` records the time step of the whole-chip testbenches, its cost and its check.
- `doc/characterisation.rst` describes the block characterisation decks that the model reads.
- `doc/failures/` holds one short note for each design failure met so far.
- `signoff/pending` lists every unmet row and every part not built yet.
