* self-test switch resistance and power-down leakage of the TIA group
.include circuits/bias.spice
.include circuits/tia_opamp.spice
.include circuits/tia_feedback.spice
.include circuits/selftest_switch.spice

* SUPPLIES AND REFERENCES
vdd_bias vdd_bias 0 {vdd}
vdd_tia vdd_tia 0 {vdd}
vdd_dig vdd_dig 0 {vdd}
vrefp vrefp 0 1.3
vrefn vrefn 0 0.5
vcm_sw vcm_sw 0 0.9
vcm vcm 0 0.9
vce ce 0 0.9
vvg vg 0 0.9

* POWER-DOWN AND MODE PINS
* Both mode pins are asserted, so the NOR gating alone must open the switches until pd falls at 20 us.
* After that the group runs in test mode with +5 uA into WE.
vpd pd_src 0 pwl 0 0 2n {vdd} 20u {vdd} 20.002u 0
rpd pd_src pd 50
ven en_src 0 {vdd}
ren en_src test_en 50
vpol pol_src 0 {vdd}
rpol pol_src test_pol 50

* TIA GROUP
xbias vdd_bias 0 pd ib_tia ib_int1 ib_int2 ib_cmp bias
xload_int1 ib_int1 ib_int1 vdd_bias vdd_bias sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_int2 ib_int2 ib_int2 vdd_bias vdd_bias sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_cmp ib_cmp ib_cmp vdd_bias vdd_bias sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamp vdd_tia 0 pd ib_tia vcm we vt tia_opamp
xfeedback we vt tsta tstb 0 tia_feedback
xswitch vdd_dig 0 pd test_en test_pol we tsta tstb vrefp vrefn vcm_sw selftest_switch
rs we cell 1k
cdl cell ce 180p
rct cell ce 100k
rin vt vg 10k
cwire vt 0 0.3p

* SWITCH UNDER TEST
* A second copy on its own sources, powered up, with a 5 uA probe on the WE side and a 10 kOhm load on the far end.
vsw_vdd sw_vdd 0 {vdd}
vsw_vrefp sw_vrefp 0 1.3
vsw_vrefn sw_vrefn 0 0.5
vsw_vcm sw_vcm 0 0.9
vsw_pd sw_pd 0 0
vsw_en sw_en 0 {vdd}
vsw_pol sw_pol 0 {vdd}
vsw_we sw_we 0 0.9
isw_probe 0 sw_tsta 5u
vsw_sense sw_tstb sw_load 0
rsw_load sw_load 0 10k
xdut sw_vdd 0 sw_pd sw_en sw_pol sw_we sw_tsta sw_tstb sw_vrefp sw_vrefn sw_vcm selftest_switch

.control
set num_threads=1

* ON-RESISTANCE
op
let ron_we = (v(sw_tsta) - 0.9)/5u
let ron_vrefp = (1.3 - v(sw_tstb))/i(vsw_sense)
echo "switch_ron_we_ohm = $&ron_we"
echo "switch_ron_vrefp_ohm = $&ron_vrefp"
alter vsw_pol dc=0
op
let ron_vrefn = (v(sw_tstb) - 0.5)/(-i(vsw_sense))
echo "switch_ron_vrefn_ohm = $&ron_vrefn"

* POWER-DOWN CURRENTS
* Every source is counted by its magnitude because leakage can flow back into a reference pin.
save i(vdd_bias) i(vdd_tia) i(vdd_dig) i(vrefp) i(vrefn) i(vcm_sw) v(vt)
tran 10n 60u
meas tran bias_pd avg i(vdd_bias) from=10u to=20u
meas tran tia_pd avg i(vdd_tia) from=10u to=20u
meas tran dig_pd avg i(vdd_dig) from=10u to=20u
meas tran vrefp_pd avg i(vrefp) from=10u to=20u
meas tran vrefn_pd avg i(vrefn) from=10u to=20u
meas tran vcm_pd avg i(vcm_sw) from=10u to=20u
let bias_pd_ua = 1e6*abs(bias_pd)
let tia_pd_ua = 1e6*abs(tia_pd)
let switch_pd_ua = 1e6*(abs(dig_pd) + abs(vrefp_pd) + abs(vrefn_pd) + abs(vcm_pd))
let group_pd_ua = bias_pd_ua + tia_pd_ua + switch_pd_ua
echo "bias_pd_ua = $&bias_pd_ua"
echo "tia_pd_ua = $&tia_pd_ua"
echo "switch_pd_ua = $&switch_pd_ua"
echo "group_pd_ua = $&group_pd_ua"

* ACTIVE CURRENTS AND WAKE-UP
meas tran bias_on avg i(vdd_bias) from=50u to=60u
meas tran tia_on avg i(vdd_tia) from=50u to=60u
meas tran vt_final avg v(vt) from=55u to=60u
meas tran vt_30u find v(vt) at=30u
let bias_idd_ua = -1e6*bias_on
let tia_idd_ua = -1e6*tia_on
let tia_wake_error_pct = 100*(vt_30u - vt_final)/(vt_final - 0.9)
echo "bias_idd_ua = $&bias_idd_ua"
echo "tia_idd_ua = $&tia_idd_ua"
echo "vt_test_v = $&vt_final"
echo "tia_wake_error_pct = $&tia_wake_error_pct"
.endc

.end
