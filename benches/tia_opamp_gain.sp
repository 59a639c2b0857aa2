* TIA op-amp open-loop gain over the output range, in the closed loop with its bias and feedback network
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
save v(we) v(vt)
dc iwe -12u 12u 0.1u

* The gain is the slope of vt against the input error at we, over -10 to +10 uA (points 20 to 220).
let gain_db = db(-deriv(v(vt))/deriv(v(we)))
let gmin = vecmin(gain_db[20,220])
meas dc gain_mid find gain_db at=0
meas dc we_mid find v(we) at=0
let offset_mv = (we_mid - 0.9) * 1000
echo "gain_db_min = $&gmin"
echo "gain_db_mid = $&gain_mid"
echo "offset_mv = $&offset_mv"
.endc
.end
