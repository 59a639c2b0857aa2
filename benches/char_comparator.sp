Giamix characterisation: comparator thresholds after each decision and clock-to-DAC delays
.include circuits/bias.spice
.include circuits/clock_buffer.spice
.include circuits/comparator.spice
.include circuits/dac_driver.spice

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vpd pd 0 0
vvcm vcm 0 0.9
vvrefp vrefp 0 1.3
vvrefn vrefn 0 0.5

* SEARCH DEPTH
* Each threshold pass halves the bracket of both thresholds, which starts 60 mV wide.
.param threshold_passes=16
.csparam threshold_passes={threshold_passes}

* BIAS
xbias vdd 0 pd ib_tia ib_int1 ib_int2 ib_cmp bias
xload_ib_tia ib_tia ib_tia vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_ib_int1 ib_int1 ib_int1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_ib_int2 ib_int2 ib_int2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CLOCK BUFFER
* The clk pin rises at 5 ns and every 97.65625 ns after it, with 1 ns edges, high for half a period
vclk clk_pin 0 pulse(0 {vdd} 5n 1n 1n 47.828125n 97.65625n)
xclocks vdd 0 pd clk_pin 0 clk lon lop lobn lobp clock_buffer
cw_clk clk 0 60f

* COMPARATOR AND DAC DRIVER
xcomparator vdd vdd 0 pd ib_cmp clk inp inn dout qd qbd comparator
xdac vdd 0 pd qd qbd vrefp vrefn dac1p dac1n dac2p dac2n dac_driver
cdout dout 0 0.5p
cw_qd qd 0 30f
cw_qbd qbd 0 30f
rdac1p dac1p vcm 13000
rdac1n dac1n vcm 13000
rdac2p dac2p vcm 210900
rdac2n dac2n vcm 210900
cw_dac1p dac1p 0 40f
cw_dac1n dac1n 0 40f
cw_dac2p dac2p 0 40f
cw_dac2n dac2n 0 40f

* INPUT
* The control section loads each run's inputs, one a clock, changing 55 ns after each rising
* edge once the latch has reset.
vdiff diff 0 pwl(0 0 1 0)
einp inp vcm diff 0 0.5
einn inn vcm diff 0 -0.5

* STEP GRID
* Breakpoints every grid_step from 0.3 ns after every clk pin edge, 64 of them. Without them
* ngspice steps over the regeneration, and inputs under 0.1 mV decide the wrong way.
.param grid_step=50p
.csparam grid_step={grid_step}
vgrid0 grid0 0 pulse(0 1 {5.3n + 0 * grid_step} {grid_step} {grid_step} {grid_step} 97.65625n)
vgrid1 grid1 0 pulse(0 1 {5.3n + 4 * grid_step} {grid_step} {grid_step} {grid_step} 97.65625n)
vgrid2 grid2 0 pulse(0 1 {5.3n + 8 * grid_step} {grid_step} {grid_step} {grid_step} 97.65625n)
vgrid3 grid3 0 pulse(0 1 {5.3n + 12 * grid_step} {grid_step} {grid_step} {grid_step} 97.65625n)
vgrid4 grid4 0 pulse(0 1 {5.3n + 16 * grid_step} {grid_step} {grid_step} {grid_step} 97.65625n)
vgrid5 grid5 0 pulse(0 1 {5.3n + 20 * grid_step} {grid_step} {grid_step} {grid_step} 97.65625n)
vgrid6 grid6 0 pulse(0 1 {5.3n + 24 * grid_step} {grid_step} {grid_step} {grid_step} 97.65625n)
vgrid7 grid7 0 pulse(0 1 {5.3n + 28 * grid_step} {grid_step} {grid_step} {grid_step} 97.65625n)
vgrid8 grid8 0 pulse(0 1 {5.3n + 32 * grid_step} {grid_step} {grid_step} {grid_step} 97.65625n)
vgrid9 grid9 0 pulse(0 1 {5.3n + 36 * grid_step} {grid_step} {grid_step} {grid_step} 97.65625n)
vgrid10 grid10 0 pulse(0 1 {5.3n + 40 * grid_step} {grid_step} {grid_step} {grid_step} 97.65625n)
vgrid11 grid11 0 pulse(0 1 {5.3n + 44 * grid_step} {grid_step} {grid_step} {grid_step} 97.65625n)
vgrid12 grid12 0 pulse(0 1 {5.3n + 48 * grid_step} {grid_step} {grid_step} {grid_step} 97.65625n)
vgrid13 grid13 0 pulse(0 1 {5.3n + 52 * grid_step} {grid_step} {grid_step} {grid_step} 97.65625n)
vgrid14 grid14 0 pulse(0 1 {5.3n + 56 * grid_step} {grid_step} {grid_step} {grid_step} 97.65625n)
vgrid15 grid15 0 pulse(0 1 {5.3n + 60 * grid_step} {grid_step} {grid_step} {grid_step} 97.65625n)
rgrid0 grid0 0 1meg
rgrid1 grid1 0 1meg
rgrid2 grid2 0 1meg
rgrid3 grid3 0 1meg
rgrid4 grid4 0 1meg
rgrid5 grid5 0 1meg
rgrid6 grid6 0 1meg
rgrid7 grid7 0 1meg
rgrid8 grid8 0 1meg
rgrid9 grid9 0 1meg
rgrid10 grid10 0 1meg
rgrid11 grid11 0 1meg
rgrid12 grid12 0 1meg
rgrid13 grid13 0 1meg
rgrid14 grid14 0 1meg
rgrid15 grid15 0 1meg

.control
set num_threads=1
set numdgt=12
save clk_pin dout dac1p dac1n vdd
let period = 97.65625n
let preset = 0.1
let step = grid_step

* THRESHOLD SEARCH
* Four clocks a pass: a large 1, the try after a 1, a large 0, the try after a 0. Only the tries
* take the step grid. Every tran starts a new plot, so the search state is copied into it from
* the plot before.
set carried = ( period preset step bracket seen failures pass )
* $& gives six digits, so the altered grid lands within 1 ps of its place.
let doubled = 2 * period
let k = 0
while k < 16
  let start = 5.3n + period + 4 * k * step
  alter vgrid$&k pulse = [ 0 1 $&start $&step $&step $&step $&doubled ]
  let k = k + 1
end

* The brackets sit 0.7 mV off centre, so that no pass tries exactly zero, where the threshold of
* a comparator without mismatch lies and either decision can come out.
let bracket = vector(4)
let bracket[0] = -29.3m
let bracket[1] = 30.7m
let bracket[2] = -29.3m
let bracket[3] = 30.7m
let seen = vector(4) * 0
let failures = 0
let pass = 0

while pass < threshold_passes
  let try_one = (bracket[0] + bracket[1]) / 2
  let try_zero = (bracket[2] + bracket[3]) / 2
  let points = vector(14)
  let points[0] = 0
  let points[1] = preset
  let points[2] = 60n
  let points[3] = preset
  let points[4] = 61n
  let points[5] = try_one
  let points[6] = 60n + period
  let points[7] = try_one
  let points[8] = 61n + period
  let points[9] = -preset
  let points[10] = 60n + 2 * period
  let points[11] = -preset
  let points[12] = 61n + 2 * period
  let points[13] = try_zero
  alter vdiff pwl = points
  let stop = 5n + 4 * period - 2n
  set previous = $curplot
  tran 1n $&stop 0 10n
  foreach name $carried
    let {$name} = {$previous}.{$name}
  end
  let half = v(vdd)[0] / 2
  let bits = vector(4)
  let c = 0
  while c < 4
    let sample = 5n + (c + 1) * period - 3n
    meas tran decision find v(dout) at=$&sample
    let bits[c] = decision gt half
    let c = c + 1
  end
  if (bits[0] = 0) | (bits[2] = 1)
    echo "Error: a 100 mV preset decided the wrong way"
    let failures = failures + 1
  end
  if bits[1] = 1
    let bracket[1] = (bracket[0] + bracket[1]) / 2
    let seen[1] = 1
  else
    let bracket[0] = (bracket[0] + bracket[1]) / 2
    let seen[0] = 1
  end
  if bits[3] = 1
    let bracket[3] = (bracket[2] + bracket[3]) / 2
    let seen[3] = 1
  else
    let bracket[2] = (bracket[2] + bracket[3]) / 2
    let seen[2] = 1
  end
  let pass = pass + 1
end
if seen[0] * seen[1] * seen[2] * seen[3] = 0
  echo "Error: a threshold lies outside the starting bracket"
  let failures = failures + 1
end
let after_one = (bracket[0] + bracket[1]) / 2
let after_zero = (bracket[2] + bracket[3]) / 2
let comparator_offset_v = (after_one + after_zero) / 2
let comparator_hysteresis_v = after_one - after_zero
let comparator_hysteresis_resolution_v = (bracket[1] - bracket[0] + bracket[3] - bracket[2]) / 2

* DELAY TABLE
* After a large 0, each input size is tried as a 1 and then as a 0, beyond the end of the bracket
* of the decision before it, so every clock has a DAC edge and none can go the wrong way.
let k = 0
while k < 16
  let start = 5.3n + 4 * k * step
  alter vgrid$&k pulse = [ 0 1 $&start $&step $&step $&step $&period ]
  let k = k + 1
end
let values = vector(15)
let values[0] = -preset
let sizes = vector(7)
let sizes[0] = 0.1m
let sizes[1] = 0.3m
let sizes[2] = 1m
let sizes[3] = 3m
let sizes[4] = 10m
let sizes[5] = 30m
let sizes[6] = 100m
let k = 0
while k < 7
  let values[2 * k + 1] = bracket[3] + sizes[k]
  let values[2 * k + 2] = bracket[0] - sizes[k]
  let k = k + 1
end
let points = vector(58)
let points[1] = values[0]
let c = 0
while c < 14
  let change = 5n + c * period + 55n
  let points[4 * c + 2] = change
  let points[4 * c + 3] = values[c]
  let points[4 * c + 4] = change + 1n
  let points[4 * c + 5] = values[c + 1]
  let c = c + 1
end
alter vdiff pwl = points
let stop = 5n + 15 * period - 2n
set carried = ( $carried comparator_offset_v comparator_hysteresis_v comparator_hysteresis_resolution_v )
set previous = $curplot
tran 1n $&stop 0 10n
foreach name $carried
  let {$name} = {$previous}.{$name}
end
let half = v(vdd)[0] / 2

* decisions
let c = 0
while c < 15
  let sample = 5n + (c + 1) * period - 3n
  meas tran decision find v(dout) at=$&sample
  if (decision gt half) ne c - 2 * floor(c / 2)
    let failures = failures + 1
  end
  let c = c + 1
end

* settled DAC levels
let sample = 5n + 14 * period - 2n
meas tran dac_high find v(dac1p) at=$&sample
let sample = 5n + 15 * period - 2n
meas tran dac_low find v(dac1p) at=$&sample
if (dac_low le 0.5) | (dac_low ge 0.9) | (dac_high le 0.9) | (dac_high ge 1.3)
  echo "Error: dac1p settles outside the references"
  let failures = failures + 1
end
let middle = (dac_high + dac_low) / 2
let dac_ron_ohm = max((1.3 - dac_high) * 13000 / (dac_high - 0.9), (dac_low - 0.5) * 13000 / (0.9 - dac_low))

* edges, from the clk pin crossing half the supply to each DAC end crossing the middle
let k = 0
foreach size 0p1mv 0p3mv 1mv 3mv 10mv 30mv 100mv
  let start = 5n + (2 * k + 1) * period - 1n
  meas tran dac_rise_delay_{$size}_s trig v(clk_pin) val=$&half rise=1 td=$&start targ v(dac1p) val=$&middle rise=1 td=$&start
  meas tran dac_fall_delay_n_{$size}_s trig v(clk_pin) val=$&half rise=1 td=$&start targ v(dac1n) val=$&middle fall=1 td=$&start
  let start = start + period
  meas tran dac_fall_delay_{$size}_s trig v(clk_pin) val=$&half rise=1 td=$&start targ v(dac1p) val=$&middle fall=1 td=$&start
  meas tran dac_rise_delay_n_{$size}_s trig v(clk_pin) val=$&half rise=1 td=$&start targ v(dac1n) val=$&middle rise=1 td=$&start
  let k = k + 1
end
let dac_rise_delay_s = dac_rise_delay_100mv_s
let dac_fall_delay_s = dac_fall_delay_100mv_s
let dac_rise_delay_n_s = dac_rise_delay_n_100mv_s
let dac_fall_delay_n_s = dac_fall_delay_n_100mv_s

* FIGURES
* A wrong decision or a missing edge voids every comparator figure.
if failures = 0
  print comparator_offset_v comparator_hysteresis_v comparator_hysteresis_resolution_v
  print dac_ron_ohm dac_rise_delay_s dac_fall_delay_s dac_rise_delay_n_s dac_fall_delay_n_s
  print dac_rise_delay_0p1mv_s dac_fall_delay_0p1mv_s dac_rise_delay_0p3mv_s dac_fall_delay_0p3mv_s
  print dac_rise_delay_1mv_s dac_fall_delay_1mv_s dac_rise_delay_3mv_s dac_fall_delay_3mv_s
  print dac_rise_delay_10mv_s dac_fall_delay_10mv_s dac_rise_delay_30mv_s dac_fall_delay_30mv_s
  print dac_rise_delay_100mv_s dac_fall_delay_100mv_s
else
  echo "Error: a comparator decision or DAC edge went wrong"
end
.endc
.end
