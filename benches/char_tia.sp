Giamix characterisation: TIA op-amp gain, unity-gain frequency, offset and output range
.include circuits/bias.spice
.include circuits/tia_opamp.spice
.include circuits/tia_feedback.spice

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vpd pd 0 0
vvcm vcm 0 0.9

* RAMP
* The amplifier is closed by an ideal feedback of its output, and u ramps over 10 ms so that its
* output walks from rail to rail without a search. For the AC run the feedback is moved to a copy
* of the output behind a 1e9 s low-pass, which holds the operating point and opens the loop above
* 1 Hz. The closed loop multiplies a mismatch sample's input offset by about 100 to 200 at the
* output, so the ramp spans twice the rails to reach both ends whatever the offset.
.param ramp_points=400
.csparam ramp_points={ramp_points}
vu u 0 dc 0 pwl(0 -2 10m 2)

* TIA OP-AMP
* Output moves by -1 V for each unit of u. The feedback network's WE end sits at vcm.
xbias_tia vdd 0 pd ib_tia tia_ib_int1 tia_ib_int2 tia_ib_cmp bias
xload_tia_int1 tia_ib_int1 tia_ib_int1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_tia_int2 tia_ib_int2 tia_ib_int2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_tia_cmp tia_ib_cmp tia_ib_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtia vdd 0 pd ib_tia vcm tia_inn tia_vt tia_opamp
xtia_feedback tia_we tia_vt tia_tsta tia_tstb 0 tia_feedback
vtia_we tia_we 0 0.9
vtia_tstb tia_tstb 0 0.9
ctia_tsta tia_tsta 0 20f
rtia_in tia_vt vcm 10k
rtia_mix tia_vt vcm 50k
ctia_vt tia_vt 0 120f
rtia_lp tia_vt tia_lp 1g
ctia_lp tia_lp 0 1
vtia_shift tia_shift vcm 0
etia_u tia_a tia_shift u 0 0.01
etia_out tia_b tia_a tia_vt vcm 0.01
etia_lp tia_drive tia_b tia_lp vcm 0
vtia_in tia_drive tia_inn dc 0 ac 1

.option reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
set num_threads=1
set numdgt=12
save tia_vt tia_inn

* OUTPUT RAMP
* Resampled on an even time grid before deriv, which fits over neighbouring points
let tick = 10m / ramp_points
tran $&tick 10m 0 $&tick
linearize
let tia_out = v(tia_vt)
let tia_in = v(tia_inn) - 0.9
let tia_slope = -deriv(tia_out) / deriv(tia_in)

* CENTRE
meas tran tia_centre when tia_out=0.9
set ramp = $curplot

* OPEN LOOP AT THE CENTRE
* The first operating point's input error becomes the shift of the second, whose output then
* sits near the centre. The gain carries what is left to the offset.
op
let error = v(tia_inn) - 0.9
alter vtia_shift dc = $&error
op
set centred = $curplot
alter etia_out gain = 0
alter etia_lp gain = 0.01
ac dec 200 1 1g
let tia_response = mag(v(tia_vt) / v(tia_inn))
let tia_gain = tia_response[0]
meas ac tia_gbw_hz when tia_response=1 fall=1
print tia_gain tia_gbw_hz
set loop = $curplot
setplot $centred
let tia_offset_v = v(tia_inn) - 0.9 + (v(tia_vt) - 0.9) / {$loop}.tia_gain
print tia_offset_v

* OUTPUT RANGE
* The range ends where the incremental gain falls to a tenth of the gain at the centre, at the
* crossing nearest the centre on each side.
setplot $ramp
let tia_floor = 0.1 * {$loop}.tia_gain
meas tran tia_out_high_v find tia_out when tia_slope=$&tia_floor rise=last to=$&tia_centre
meas tran tia_out_low_v find tia_out when tia_slope=$&tia_floor fall=1 from=$&tia_centre
print tia_out_high_v tia_out_low_v
.endc
.end
