Giamix characterisation: resistors, capacitors, test switch, mixer and second DAC coupling
.include circuits/tia_feedback.spice
.include circuits/int1_network.spice
.include circuits/int2_network.spice
.include circuits/selftest_switch.spice
.include circuits/clock_buffer.spice
.include circuits/mixer.spice
.include circuits/bias.spice

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vpd pd 0 0
vvcm vcm 0 0.9
vvrefp vrefp 0 1.3
vvrefn vrefn 0 0.5

* FEEDBACK NETWORK
vfb_we fb_we 0 dc 0.9 ac 1
vfb_vt fb_vt 0 0.95
vfb_tsta fb_tsta 0 0.9
vfb_tstb fb_tstb 0 1.3
xfb fb_we fb_vt fb_tsta fb_tstb 0 tia_feedback

* FIRST INTEGRATOR NETWORK
* 50 mV across every resistor, from 0.95 V ends into virtual grounds at 0.9 V
vn1_vt n1_vt 0 0.95
vn1_cm n1_cm 0 0.95
vn1_mixa n1_mixa 0 0.9
vn1_mixb n1_mixb 0 0.9
vn1_dacp n1_dacp 0 0.95
vn1_dacn n1_dacn 0 0.95
vn1_vgp n1_vgp 0 dc 0.9 ac 1
vn1_vgn n1_vgn 0 dc 0.9 ac 1
vn1_outp n1_outp 0 0.9
vn1_outn n1_outn 0 0.9
xn1 n1_vt n1_cm n1_mixa n1_mixb n1_dacp n1_dacn n1_vgp n1_vgn n1_outp n1_outn 0 int1_network

* SECOND INTEGRATOR NETWORK
vn2_inp n2_inp 0 0.95
vn2_inn n2_inn 0 0.95
vn2_dacp n2_dacp 0 0.95
vn2_dacn n2_dacn 0 0.95
vn2_vgp n2_vgp 0 dc 0.9 ac 1
vn2_vgn n2_vgn 0 dc 0.9 ac 1
vn2_outp n2_outp 0 0.9
vn2_outn n2_outn 0 0.9
xn2 n2_inp n2_inn n2_dacp n2_dacn n2_vgp n2_vgn n2_outp n2_outn 0 int2_network

* SELF-TEST SWITCH
* WE held at vcm, 5 uA through the WE switch and through the far-end switch, test_pol high first
vsw_en sw_en 0 {vdd}
vsw_pol sw_pol 0 {vdd}
vsw_we sw_we 0 0.9
isw_near 0 sw_tsta 5e-06
isw_far sw_tstb 0 5e-06
xsw vdd 0 pd sw_en sw_pol sw_we sw_tsta sw_tstb vrefp vrefn vcm selftest_switch

* MIXER WITH STATIC CLOCKS
* Each output sinks 10 uA through the closed gate pair of its side, lo high first.
vmx_lo mx_lo 0 {vdd}
xmx_clocks vdd 0 pd 0 mx_lo mx_clk mx_lon mx_lop mx_lobn mx_lobp clock_buffer
vmx_sig mx_sig 0 0.9
vmx_a mx_sig mx_ina 0
vmx_b mx_sig mx_inb 0
xmx mx_ina mx_inb mx_outp mx_outn mx_lon mx_lop mx_lobn mx_lobp 0 vdd mixer
imx_p mx_outp 0 1e-05
imx_n mx_outn 0 1e-05

.control
set num_threads=1
set numdgt=12

* RESISTORS AND SWITCHES, TEST_POL HIGH
op
let rf_first = (v(fb_vt) - v(fb_we)) / -i(vfb_vt)
let rtest_first = (v(fb_tstb) - v(fb_tsta)) / -i(vfb_tstb)
let rin_p_ohm = (v(n1_vt) - v(n1_vgp)) / -(i(vn1_vt) + i(vn1_mixa))
let rin_n_ohm = (v(n1_cm) - v(n1_vgn)) / -(i(vn1_cm) + i(vn1_mixb))
let rmix_p_ohm = (v(n1_vt) - v(n1_mixa)) / i(vn1_mixa)
let rmix_n_ohm = (v(n1_cm) - v(n1_mixb)) / i(vn1_mixb)
let rdac1_p_ohm = (v(n1_dacp) - v(n1_vgp)) / -i(vn1_dacp)
let rdac1_n_ohm = (v(n1_dacn) - v(n1_vgn)) / -i(vn1_dacn)
let r2_p_ohm = (v(n2_inp) - v(n2_vgp)) / -i(vn2_inp)
let r2_n_ohm = (v(n2_inn) - v(n2_vgn)) / -i(vn2_inn)
let test_switch_high_ohm = abs(v(sw_tsta) - v(sw_we)) / 5e-06
let test_far_switch_high_ohm = (v(vrefp) - v(sw_tstb)) / 5e-06
print rin_p_ohm rin_n_ohm rmix_p_ohm rmix_n_ohm rdac1_p_ohm rdac1_n_ohm r2_p_ohm r2_n_ohm
print test_switch_high_ohm test_far_switch_high_ohm
let rin_ohm = (rin_p_ohm + rin_n_ohm) / 2
let rmix_ohm = (rmix_p_ohm + rmix_n_ohm) / 2
let rdac1_ohm = (rdac1_p_ohm + rdac1_n_ohm) / 2
let r2_ohm = (r2_p_ohm + r2_n_ohm) / 2
print rin_ohm rmix_ohm rdac1_ohm r2_ohm
set first = $curplot

* TEST_POL LOW, CURRENTS REVERSED
alter vfb_vt dc = 0.85
alter vfb_tstb dc = 0.5
alter vsw_pol dc = 0
alter isw_near dc = -5e-06
alter isw_far dc = -5e-06
op
let rf_ohm = ((v(fb_vt) - v(fb_we)) / -i(vfb_vt) + {$first}.rf_first) / 2
let rtest_ohm = ((v(fb_tstb) - v(fb_tsta)) / -i(vfb_tstb) + {$first}.rtest_first) / 2
let test_switch_low_ohm = abs(v(sw_tsta) - v(sw_we)) / 5e-06
let test_far_switch_low_ohm = (v(sw_tstb) - v(vrefn)) / 5e-06
let test_switch_ohm = max({$first}.test_switch_high_ohm, test_switch_low_ohm)
print rf_ohm rtest_ohm test_switch_low_ohm test_far_switch_low_ohm test_switch_ohm

* SECOND DAC COUPLING
* One DAC end at a time 50 mV above the rest, so each resistor shows on the virtual ground it
* really reaches.
alter vn2_inp dc = 0.9
alter vn2_inn dc = 0.9
alter vn2_dacn dc = 0.9
op
let dac2_pp_s = i(vn2_vgp) / 0.05
let dac2_np_s = i(vn2_vgn) / 0.05
print dac2_pp_s dac2_np_s
set positive = $curplot
alter vn2_dacp dc = 0.9
alter vn2_dacn dc = 0.95
op
let dac2_pn_s = i(vn2_vgp) / 0.05
let dac2_nn_s = i(vn2_vgn) / 0.05
let rdac2_ohm = 2 / ({$positive}.dac2_pp_s + {$positive}.dac2_np_s + dac2_pn_s + dac2_nn_s)
print dac2_pn_s dac2_nn_s rdac2_ohm

* MIXER
* Worst of both sides over the input sweep, with lo high and with lo low
dc vmx_sig 0.9 1 0.05
let mixer_ron_lo_high_ohm = max(vecmax(v(mx_sig) - v(mx_outp)), vecmax(v(mx_sig) - v(mx_outn))) / 1e-05
print mixer_ron_lo_high_ohm
set lo_high = $curplot
alter vmx_lo dc = 0
dc vmx_sig 0.9 1 0.05
let mixer_ron_lo_low_ohm = max(vecmax(v(mx_sig) - v(mx_outp)), vecmax(v(mx_sig) - v(mx_outn))) / 1e-05
let mixer_ron_ohm = max({$lo_high}.mixer_ron_lo_high_ohm, mixer_ron_lo_low_ohm)
print mixer_ron_lo_low_ohm mixer_ron_ohm

* CAPACITORS
ac lin 1 1meg 1meg
let cf_f = imag(i(vfb_vt)) / (2 * pi * 1e6)
let c1_p_f = imag(i(vn1_outp)) / (2 * pi * 1e6)
let c1_n_f = imag(i(vn1_outn)) / (2 * pi * 1e6)
let c2_p_f = imag(i(vn2_outp)) / (2 * pi * 1e6)
let c2_n_f = imag(i(vn2_outn)) / (2 * pi * 1e6)
let c1_f = (c1_p_f + c1_n_f) / 2
let c2_f = (c2_p_f + c2_n_f) / 2
print cf_f c1_p_f c1_n_f c2_p_f c2_n_f c1_f c2_f
.endc
.end
