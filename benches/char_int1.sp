Giamix characterisation: first integrator op-amp gain, unity-gain frequency, offset and output range
.include circuits/bias.spice
.include circuits/int_opamp.spice
.include circuits/int1_network.spice
.include circuits/int2_network.spice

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

* FIRST INTEGRATOR OP-AMP
* Differential output moves by +2 V for each unit of u. Its own network and the second network's
* inputs load the outputs, with every virtual ground on vg.
xbias_int1 vdd 0 pd int1_ib_tia ib_int1 int1_ib_int2 int1_ib_cmp bias
xload_int1_tia int1_ib_tia int1_ib_tia vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_int1_int2 int1_ib_int2 int1_ib_int2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_int1_cmp int1_ib_cmp int1_ib_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
eint1_p int1_inp vcm int1_diff 0 0.5
eint1_n int1_inn vcm int1_diff 0 -0.5
xint1 vdd 0 pd ib_int1 int1_inp int1_inn int1_outp int1_outn vcm int_opamp
xint1_net1 vcm vcm vg vg vcm vcm vg vg int1_outp int1_outn 0 int1_network
xint1_net2 int1_outp int1_outn vcm vcm vg vg vg vg 0 int2_network
cint1_outp int1_outp 0 60f
cint1_outn int1_outn 0 60f
rint1_lp_p int1_outp int1_lp_p 1g
cint1_lp_p int1_lp_p 0 1
rint1_lp_n int1_outn int1_lp_n 1g
cint1_lp_n int1_lp_n 0 1
vint1_shift int1_shift 0 0
eint1_u int1_a int1_shift u 0 0.01
eint1_out int1_b int1_a int1_outn int1_outp 0.005
eint1_lp int1_drive int1_b int1_lp_n int1_lp_p 0
vint1_in int1_drive int1_diff dc 0 ac 1

.option reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
set num_threads=1
set numdgt=12
save int1_outp int1_outn int1_diff

* OUTPUT RAMP
* Resampled on an even time grid before deriv, which fits over neighbouring points
let tick = 10m / ramp_points
tran $&tick 10m 0 $&tick
linearize
let int1_out = v(int1_outp) - v(int1_outn)
let int1_in = v(int1_diff)
let int1_slope = deriv(int1_out) / deriv(int1_in)

* CENTRE
meas tran int1_centre when int1_out=0
set ramp = $curplot

* OPEN LOOP AT THE CENTRE
* The first operating point's input error becomes the shift of the second, whose output then
* sits near the centre. The gain carries what is left to the offset.
op
let error = v(int1_diff)
alter vint1_shift dc = $&error
op
set centred = $curplot
alter eint1_out gain = 0
alter eint1_lp gain = 0.005
ac dec 200 1 1g
let int1_response = mag((v(int1_outp) - v(int1_outn)) / v(int1_diff))
let int1_gain = int1_response[0]
meas ac int1_gbw_hz when int1_response=1 fall=1
print int1_gain int1_gbw_hz
set loop = $curplot
setplot $centred
let int1_offset_v = v(int1_diff) - (v(int1_outp) - v(int1_outn)) / {$loop}.int1_gain
print int1_offset_v

* OUTPUT RANGE
* The range ends where the incremental gain falls to a tenth of the gain at the centre, at the
* crossing nearest the centre on each side.
setplot $ramp
let int1_floor = 0.1 * {$loop}.int1_gain
meas tran int1_out_low_v find int1_out when int1_slope=$&int1_floor rise=last to=$&int1_centre
meas tran int1_out_high_v find int1_out when int1_slope=$&int1_floor fall=1 from=$&int1_centre
print int1_out_high_v int1_out_low_v
.endc
.end
