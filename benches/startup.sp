* bias start-up after a fast and a slow supply ramp
.include circuits/bias.spice

* SUPPLY RAMPS
* One copy of the reference ramps its supply from zero in 1 us, the other in 1 ms.
vdd_fast vdd_fast 0 pwl(0 0 1u {vdd})
vdd_slow vdd_slow 0 pwl(0 0 1m {vdd})
vpd pd 0 0

* REFERENCES AND THEIR RECEIVERS
* Each output is loaded with the diode of the block it biases: the TIA op-amp's LVT pfet
* (4/2), the integrator op-amps' LVT pfets (8/1) and the comparator's regular pfet (8/1).
.subckt receivers vdd ib_tia ib_int1 ib_int2 ib_cmp
vsense ib_tia load_tia 0
xload_tia load_tia load_tia vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_int1 ib_int1 ib_int1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_int2 ib_int2 ib_int2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_cmp ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends receivers

xbias_fast vdd_fast 0 pd fast_tia fast_int1 fast_int2 fast_cmp bias
xrx_fast vdd_fast fast_tia fast_int1 fast_int2 fast_cmp receivers
xbias_slow vdd_slow 0 pd slow_tia slow_int1 slow_int2 slow_cmp bias
xrx_slow vdd_slow slow_tia slow_int1 slow_int2 slow_cmp receivers

.control
set num_threads=1
save i(v.xrx_fast.vsense) i(v.xrx_slow.vsense) i(vdd_slow)
tran 20n 1.06m 0 50n

* ERROR 10 US AFTER EACH RAMP
meas tran fast_final avg i(v.xrx_fast.vsense) from=1.04m to=1.06m
meas tran fast_check find i(v.xrx_fast.vsense) at=11u
meas tran slow_final avg i(v.xrx_slow.vsense) from=1.04m to=1.06m
meas tran slow_check find i(v.xrx_slow.vsense) at=1.01m
meas tran idd_final avg i(vdd_slow) from=1.04m to=1.06m
let fast_error_pct = 100 * (fast_check - fast_final) / fast_final
let slow_error_pct = 100 * (slow_check - slow_final) / slow_final
let ib_ua = -1e6 * slow_final
let idd_ua = -1e6 * idd_final
echo "bias_error_pct = $&fast_error_pct"
echo "bias_error_pct = $&slow_error_pct"
echo "fast_ramp_error_pct = $&fast_error_pct"
echo "slow_ramp_error_pct = $&slow_error_pct"
echo "ib_tia_ua = $&ib_ua"
echo "bias_idd_ua = $&idd_ua"
.endc

.end
