* First integrator response to DAC steps, with supply current in power-down and active
.include circuits/int_opamp.spice
.include circuits/int1_network.spice
.include circuits/int2_network.spice
.param period=97.66n start=6u

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
vcm vcm 0 0.9
* The bias block sinks nothing in power-down.
ib1 ib1 0 pwl(0 0 1u 0 1.002u 10u)

* SOURCES
vvt vt_src 0 0.9
rvt vt_src vt 20
rvcm vcm vcm_in 20
vmix mix_src 0 0.9
rmixp mix_src mixp 300
rmixn mix_src mixn 300

* DAC
* Each DAC node rests at 0.9 V until start, then toggles every clock period (q = 1, 0, 1, ...).
* Two sources in series build that from standard pulses.
vdacp_step dacp_mid 0 pulse(0.9 1.3 {start} 2n 2n 1 2)
vdacp_toggle dacp_src dacp_mid pulse(0 -0.8 {start+period} 2n 2n {period-2n} {2*period})
vdacn_step dacn_mid 0 pulse(0.9 0.5 {start} 2n 2n 1 2)
vdacn_toggle dacn_src dacn_mid pulse(0 0.8 {start+period} 2n 2n {period-2n} {2*period})
rdacp dacp_src dacp 50
rdacn dacn_src dacn 50

* FIRST INTEGRATOR
xnet1 vt vcm_in mixp mixn dacp dacn vg1p vg1n x1p x1n 0 int1_network
xint1 vdd 0 pd ib1 vg1p vg1n x1p x1n vcm int_opamp

* NEXT STAGE
* The second network is loaded into an ideal virtual ground, which stands in for its op-amp.
vvg2 vg2 0 0.9
vx2 x2 0 0.9
vdac2 dac2 0 0.9
xnet2 x1p x1n dac2 dac2 vg2 vg2 x2 x2 0 int2_network

.control
set num_threads=1
save x1p x1n vg1p vg1n vdd#branch
tran 0.2n 7u

* SUPPLY CURRENT
let idd = -vdd#branch
meas tran pd_ua avg idd from=0.5u to=0.95u
meas tran wake_ua avg idd from=1.9u to=2u
meas tran active_ua avg idd from=5u to=5.9u
let pd_current = pd_ua*1e6
let active_current = active_ua*1e6
let wake_error = 100*(wake_ua/active_ua - 1)
echo "idd_pd_ua = $&pd_current"
echo "idd_active_ua = $&active_current"
echo "idd_1us_after_wake_error_pct = $&wake_error"

* STEP RESPONSE
* The first DAC period starts at 6 us from mid level, then q toggles every period. A ramp needs
* about 10 mV of differential input at this GBW, so the virtual ground is judged on whether it
* holds the same value at half and at the end of a period.
let out_diff = v(x1p) - v(x1n)
let vg_diff = v(vg1p) - v(vg1n)
let vg_abs = abs(vg_diff)
let slope = deriv(out_diff)
meas tran out_start find out_diff at=5.99u
meas tran out_first find out_diff at=6.0977u
meas tran vg_glitch max vg_abs from=6.5u to=6.7u
meas tran vg_half find vg_diff at=6.6347u
meas tran vg_end find vg_diff at=6.68u
meas tran slope_half find slope at=6.6347u
meas tran slope_peak max slope from=6.5u to=6.7u
let first_step = out_first - out_start
let ideal_step = 0.8/13.05e3*97.66e-9/31.9e-12
let step_error = 100*(first_step/ideal_step - 1)
let glitch_mv = vg_glitch*1e3
let half_mv = vg_half*1e3
let end_mv = vg_end*1e3
let slope_ramp = slope_half*1e-6
let slope_edge = slope_peak*1e-6
echo "step_v = $&first_step"
echo "step_error_pct = $&step_error"
echo "vg_glitch_mv = $&glitch_mv"
echo "vg_half_period_mv = $&half_mv"
echo "vg_end_period_mv = $&end_mv"
echo "ramp_slope_v_per_us = $&slope_ramp"
echo "edge_slope_v_per_us = $&slope_edge"
.endc
.end
