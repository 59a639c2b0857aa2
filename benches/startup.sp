* bias start-up after a slow supply ramp
.include circuits/bias.spice

* SUPPLY RAMP
vdd vdd 0 pwl 0 0 20u {vdd}
vpd pd 0 0

* REFERENCE AND RECEIVERS
xbias vdd 0 pd ib_tia ib_int1 ib_int2 ib_cmp bias
vsense ib_tia load_tia 0
xload_tia load_tia load_tia vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_int1 ib_int1 ib_int1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_int2 ib_int2 ib_int2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_cmp ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save i(vsense) i(vdd)
tran 20n 60u

* ERROR 10 US AFTER THE RAMP
meas tran ib_final avg i(vsense) from=50u to=60u
meas tran ib_at_30u find i(vsense) at=30u
meas tran idd_final avg i(vdd) from=50u to=60u
let error_pct = 100 * (ib_at_30u - ib_final) / ib_final
let ib_ua = -1e6 * ib_final
let idd_ua = -1e6 * idd_final
echo "bias_error_pct = $&error_pct"
echo "ib_tia_ua = $&ib_ua"
echo "bias_idd_ua = $&idd_ua"
.endc

.end
