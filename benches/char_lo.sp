Giamix characterisation: dead time and delay of the mixer gate drives at both lo edges
.include circuits/clock_buffer.spice
.include circuits/mixer.spice

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vpd pd 0 0
vvcm vcm 0 0.9

* CLOCK BUFFER AND MIXER
* lo rises at 100 ns and falls at 300 ns
vlo lo_pin 0 pwl(0 0 100n 0 102n {vdd} 300n {vdd} 302n 0)
xclocks vdd 0 pd 0 lo_pin clk lon lop lobn lobp clock_buffer
xmixer mixa mixb vcm vcm lon lop lobn lobp 0 vdd mixer
rmixa vcm mixa 50k
rmixb vcm mixb 50k
cw_clk clk 0 60f
cw_lon lon 0 30f
cw_lop lop 0 30f
cw_lobn lobn 0 30f
cw_lobp lobp 0 30f

* STEP GRID
* Breakpoints every lo_grid_step for 6 ns from each lo edge, because the dead time is a few
* hundred ps
.param lo_grid_step=20p
vgrid_rise grid_rise 0 pulse(0 1 100n {lo_grid_step} {lo_grid_step} {lo_grid_step} {4 * lo_grid_step}
+ {floor(1.5n / lo_grid_step + 0.5)})
rgrid_rise grid_rise 0 1meg
vgrid_fall grid_fall 0 pulse(0 1 300n {lo_grid_step} {lo_grid_step} {lo_grid_step} {4 * lo_grid_step}
+ {floor(1.5n / lo_grid_step + 0.5)})
rgrid_fall grid_fall 0 1meg

.control
set num_threads=1
set numdgt=12
save lo_pin lon lop lobn lobp vdd
tran 10n 400n
let half = v(vdd)[0] / 2

* RISING LO
* The lob pair turns off once both of its gates are off, and the lo pair on with either gate.
meas tran pin_rise when v(lo_pin)=$&half rise=1
meas tran lobn_off when v(lobn)=$&half fall=1 from=$&pin_rise
meas tran lobp_off when v(lobp)=$&half rise=1 from=$&pin_rise
meas tran lon_on when v(lon)=$&half rise=1 from=$&pin_rise
meas tran lop_on when v(lop)=$&half fall=1 from=$&pin_rise
let rise_off = max(lobn_off, lobp_off)
let rise_on = min(lon_on, lop_on)

* FALLING LO
meas tran pin_fall when v(lo_pin)=$&half fall=1
meas tran lon_off when v(lon)=$&half fall=1 from=$&pin_fall
meas tran lop_off when v(lop)=$&half rise=1 from=$&pin_fall
meas tran lobn_on when v(lobn)=$&half rise=1 from=$&pin_fall
meas tran lobp_on when v(lobp)=$&half fall=1 from=$&pin_fall
let fall_off = max(lon_off, lop_off)
let fall_on = min(lobn_on, lobp_on)

let lo_dead_time_s = (rise_on - rise_off + fall_on - fall_off) / 2
let lo_delay_s = ((rise_on + rise_off) / 2 - pin_rise + (fall_on + fall_off) / 2 - pin_fall) / 2
print lo_dead_time_s lo_delay_s
.endc
.end
