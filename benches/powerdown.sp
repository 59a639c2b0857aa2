Giamix current in power-down with the sample attached and the CE offset
.include circuits/giamix.spice
.include benches/common/supplies.spice
.include benches/common/excitation.spice

* CHIP
xchip we vcm vrefp vrefn clk lo pd test_en test_pol dout
+ vdd_tia vdd_int1 vdd_int2 vdd_cmp vdd_dig 0 giamix
cdout dout 0 0.5p

* STIMULUS
* CE 0.2 V above VCM, clk and lo still running at the pins, test pins low
vce ce_src 0 1.1
vlo lo_src 0 pulse(0 {vdd} 0 2n 2n {1/520e3-2n} {1/260e3})
rlo lo_src lo 50
vpd pd 0 {vdd}
vtest test_en 0 0
vpol test_pol 0 0

.control
set num_threads=1
save vm_tia#branch vm_int1#branch vm_int2#branch vm_cmp#branch vm_dig#branch vvrefp#branch vvrefn#branch vvcm#branch vm_we#branch
tran 5n 20u
meas tran i_tia avg i(vm_tia) from=10u to=20u
meas tran i_int1 avg i(vm_int1) from=10u to=20u
meas tran i_int2 avg i(vm_int2) from=10u to=20u
meas tran i_cmp avg i(vm_cmp) from=10u to=20u
meas tran i_dig avg i(vm_dig) from=10u to=20u
meas tran i_refp avg i(vvrefp) from=10u to=20u
meas tran i_refn avg i(vvrefn) from=10u to=20u
meas tran i_vcm avg i(vvcm) from=10u to=20u
meas tran i_we avg i(vm_we) from=10u to=20u
let idd_ua = (abs(i_tia) + abs(i_int1) + abs(i_int2) + abs(i_cmp) + abs(i_dig) + abs(i_refp) + abs(i_refn) + abs(i_vcm)) * 1e6
let we_na = abs(i_we) * 1e9
echo "idd_ua = $&idd_ua"
echo "we_na = $&we_na"
.endc
.end
