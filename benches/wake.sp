Giamix wake-up from power-down in test mode
.include circuits/giamix.spice
.include benches/common/supplies.spice

* CHIP
* No electrode. test_en and test_pol come from fixed sources and lo is held high.
xchip we vcm vrefp vrefn clk lo pd test_en test_pol dout
+ vdd_tia vdd_int1 vdd_int2 vdd_cmp vdd_dig 0 giamix
cdout dout 0 0.5p

* STIMULUS
.param trel=1u
* decisions are checked from the end of the 10 us wake window
.param decisions_from=11e-6
vpd pd_src 0 pwl(0 {vdd} {trel} {vdd} {trel+2n} 0)
rpd pd_src pd 50
vlo lo_src 0 {vdd}
rlo lo_src lo 50
vtest test_src 0 {vdd}
rtest test_src test_en 50
vpol pol_src 0 {vdd}
rpol pol_src test_pol 50

* The default sparse solver is kept here. KLU failed with a time step too small at the first
* clock edges, while the chip is still in power-down.

.control
set num_threads=1
save xchip.vt vcm vm_int1#branch vm_int2#branch vm_cmp#branch dout
let period = 1/10.24e6
tran $&period 31u
wrdata dout.txt dout

* The TIA is judged on the test signal it carries (vt - vcm), not on its absolute level. Each
* supply current is the mean of the 32 clock periods that end 10 us after release, against the
* mean of the last 32 periods, because a single period of a clocked supply cannot resolve 1 %.
let t_check_end = 1u + 10u
let t_check = t_check_end - 32 * period
let t_final = 31u - 32 * period
meas tran vt_check avg v(xchip.vt) from=$&t_check to=$&t_check_end
meas tran vt_final avg v(xchip.vt) from=$&t_final to=31u
meas tran vcm_check avg v(vcm) from=$&t_check to=$&t_check_end
meas tran vcm_final avg v(vcm) from=$&t_final to=31u
meas tran int1_check avg i(vm_int1) from=$&t_check to=$&t_check_end
meas tran int1_final avg i(vm_int1) from=$&t_final to=31u
meas tran int2_check avg i(vm_int2) from=$&t_check to=$&t_check_end
meas tran int2_final avg i(vm_int2) from=$&t_final to=31u
meas tran latch_check avg i(vm_cmp) from=$&t_check to=$&t_check_end
meas tran latch_final avg i(vm_cmp) from=$&t_final to=31u
let tia_error_pct = ((vt_check - vcm_check) / (vt_final - vcm_final) - 1) * 100
let int1_error_pct = (int1_check / int1_final - 1) * 100
let int2_error_pct = (int2_check / int2_final - 1) * 100
let latch_error_pct = (latch_check / latch_final - 1) * 100
let tia_signal_mv = (vt_final - vcm_final) * 1000
echo "tia_error_pct = $&tia_error_pct"
echo "int1_error_pct = $&int1_error_pct"
echo "int2_error_pct = $&int2_error_pct"
echo "latch_error_pct = $&latch_error_pct"
echo "tia_signal_mv = $&tia_signal_mv"

* Spread of the vdd_cmp charge over the 32 late periods
let lowest = 1
let highest = -1
let index = 0
while index < 32
  let from_time = t_final + index * period
  let to_time = from_time + period
  meas tran charge_period integ i(vm_cmp) from=$&from_time to=$&to_time
  if charge_period < lowest
    let lowest = charge_period
  end
  if charge_period > highest
    let highest = charge_period
  end
  let index = index + 1
end
let latch_spread_pct = (highest - lowest) / (latch_final * period) * 100
echo "latch_spread_pct = $&latch_spread_pct"
.endc
.end
