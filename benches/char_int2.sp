Giamix characterisation: second integrator op-amp gain, unity-gain frequency, offset and output range
.include circuits/bias.spice
.include circuits/int_opamp.spice
.include circuits/int2_network.spice
.include circuits/comparator.spice

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vpd pd 0 0
vvcm vcm 0 0.9
vvg vg 0 0.9

* RAMP
* The amplifier is closed by an ideal feedback of its output, and u ramps over 10 ms so that its
* output walks from rail to rail without a search. For the AC run the feedback is moved to a copy
* of the output behind a 1e9 s low-pass, which holds the operating point and opens the loop above
* 1 Hz. The closed loop multiplies a mismatch sample's input offset by about 100 to 200 at the
* output, so the ramp spans twice the rails to reach both ends whatever the offset.
.param ramp_points=500
.csparam ramp_points={ramp_points}
vu u 0 dc 0 pwl(0 -2.5 10m 2.5)

* SECOND INTEGRATOR OP-AMP
* As the first, loaded by its own network and by the comparator, which its own bias block feeds.
xbias_int2 vdd 0 pd int2_ib_tia int2_ib_int1 ib_int2 int2_ib_cmp bias
xload_int2_tia int2_ib_tia int2_ib_tia vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_int2_int1 int2_ib_int1 int2_ib_int1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
eint2_p int2_inp vcm int2_diff 0 0.5
eint2_n int2_inn vcm int2_diff 0 -0.5
xint2 vdd 0 pd ib_int2 int2_inp int2_inn int2_outp int2_outn vcm int_opamp
xint2_net2 vcm vcm vcm vcm vg vg int2_outp int2_outn 0 int2_network
cint2_outp int2_outp 0 40f
cint2_outn int2_outn 0 40f
xint2_comparator vdd vdd 0 pd int2_ib_cmp 0 int2_outn int2_outp int2_dout int2_qd int2_qbd comparator
rint2_lp_p int2_outp int2_lp_p 1g
cint2_lp_p int2_lp_p 0 1
rint2_lp_n int2_outn int2_lp_n 1g
cint2_lp_n int2_lp_n 0 1
vint2_shift int2_shift 0 0
eint2_u int2_a int2_shift u 0 0.01
eint2_out int2_b int2_a int2_outn int2_outp 0.005
eint2_lp int2_drive int2_b int2_lp_n int2_lp_p 0
vint2_in int2_drive int2_diff dc 0 ac 1

.option reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
set num_threads=1
set numdgt=12
save int2_outp int2_outn int2_diff

* OUTPUT RAMP
* Resampled on an even time grid before deriv, which fits over neighbouring points
let tick = 10m / ramp_points
tran $&tick 10m 0 $&tick
linearize
let int2_out = v(int2_outp) - v(int2_outn)
let int2_in = v(int2_diff)
let int2_slope = deriv(int2_out) / deriv(int2_in)

* CENTRE
meas tran int2_centre when int2_out=0
set ramp = $curplot

* OPEN LOOP AT THE CENTRE
* The first operating point's input error becomes the shift of the second, whose output then
* sits near the centre. The gain carries what is left to the offset.
op
let error = v(int2_diff)
alter vint2_shift dc = $&error
op
set centred = $curplot
alter eint2_out gain = 0
alter eint2_lp gain = 0.005
ac dec 200 1 1g
let int2_response = mag((v(int2_outp) - v(int2_outn)) / v(int2_diff))
let int2_gain = int2_response[0]
meas ac int2_gbw_hz when int2_response=1 fall=1
print int2_gain int2_gbw_hz
set loop = $curplot
setplot $centred
let int2_offset_v = v(int2_diff) - (v(int2_outp) - v(int2_outn)) / {$loop}.int2_gain
print int2_offset_v

* OUTPUT RANGE
* The range ends where the incremental gain falls to a tenth of the gain at the centre, at the
* crossing nearest the centre on each side.
setplot $ramp
let int2_floor = 0.1 * {$loop}.int2_gain
meas tran int2_out_low_v find int2_out when int2_slope=$&int2_floor rise=last to=$&int2_centre
meas tran int2_out_high_v find int2_out when int2_slope=$&int2_floor fall=1 from=$&int2_centre
print int2_out_high_v int2_out_low_v
.endc
.end
