* TIA op-amp gain over the output range, in the closed loop with its real load
.include circuits/bias.spice
.include circuits/tia_opamp.spice
.include circuits/tia_feedback.spice

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vpd pd 0 0
vcm vcm 0 0.9
vvg vg 0 0.9

* BIAS WITH ITS OTHER RECEIVERS
xbias vdd 0 pd ib_tia ib_int1 ib_int2 ib_cmp bias
xload_int1 ib_int1 ib_int1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_int2 ib_int2 ib_int2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_cmp ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TIA WITH ITS LOAD
* Rin to the first virtual ground and Rmix to the mixer, both near 0.9 V
xamp vdd 0 pd ib_tia vcm we vt tia_opamp
xfeedback we vt tsta tstb 0 tia_feedback
rtstb tstb vcm 1k
rin vt vg 10k
rmix vt vg 50k
iwe 0 we dc 0

.control
set num_threads=1
save v(we) v(vt) i(vdd)
dc iwe -12u 12u 0.1u
let gain = -deriv(v(vt))/deriv(v(we))
let gain_db = db(gain)
let shift = v(we) - 0.9
meas dc gain_pos find gain_db at=10u
meas dc gain_neg find gain_db at=-10u
meas dc gain_mid find gain_db at=0
meas dc vt_pos find v(vt) at=10u
meas dc vt_neg find v(vt) at=-10u
meas dc we_pos find v(we) at=10u
meas dc we_neg find v(we) at=-10u
meas dc we_mid find v(we) at=0
meas dc idd_mid find i(vdd) at=0
let we_shift_mv = (we_pos - we_neg) * 1000
let offset_mv = (we_mid - 0.9) * 1000
let idd_ua = -idd_mid * 1e6
let gmin = vecmin(gain_db[20,220])
echo "gain_db_min = $&gmin"
echo "gain_db_mid = $&gain_mid"
echo "gain_db_pos10 = $&gain_pos"
echo "gain_db_neg10 = $&gain_neg"
echo "vt_neg10 = $&vt_neg"
echo "vt_pos10 = $&vt_pos"
echo "we_shift_mv = $&we_shift_mv"
echo "offset_mv = $&offset_mv"
echo "idd_ua = $&idd_ua"
.endc
.end
