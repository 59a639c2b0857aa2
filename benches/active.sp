Giamix supply current in normal operation
.include circuits/giamix.spice
.include benches/common/supplies.spice
.include benches/common/excitation.spice

* CHIP
xchip we vcm vrefp vrefn clk lo pd test_en test_pol dout
+ vdd_tia vdd_int1 vdd_int2 vdd_cmp vdd_dig 0 giamix
cdout dout 0 0.5p

* STIMULUS
* 2 uA into WE from a 44 mV CE offset, lo running at 260 kHz, test off
vce ce_src 0 0.944
vlo lo_src 0 pulse(0 {vdd} 0 2n 2n {1/520e3-2n} {1/260e3})
rlo lo_src lo 50
vpd pd 0 0
vtest test_en 0 0
vpol test_pol 0 0

.control
set num_threads=1
save vm_tia#branch vm_int1#branch vm_int2#branch vm_cmp#branch vm_dig#branch vvrefp#branch vvrefn#branch vvcm#branch
tran 2n 20u
meas tran i_tia avg i(vm_tia) from=10u to=20u
meas tran i_int1 avg i(vm_int1) from=10u to=20u
meas tran i_int2 avg i(vm_int2) from=10u to=20u
meas tran i_cmp avg i(vm_cmp) from=10u to=20u
meas tran i_dig avg i(vm_dig) from=10u to=20u
meas tran i_refp avg i(vvrefp) from=10u to=20u
meas tran i_refn avg i(vvrefn) from=10u to=20u
meas tran i_vcm avg i(vvcm) from=10u to=20u
let idd = i_tia + i_int1 + i_int2 + i_cmp + i_dig + abs(i_refp) + abs(i_refn) + abs(i_vcm)
let idd_ma = idd * 1e3
echo "idd_ma = $&idd_ma"
let tia_ua = i_tia * 1e6
let int1_ua = i_int1 * 1e6
let int2_ua = i_int2 * 1e6
let cmp_ua = i_cmp * 1e6
let dig_ua = i_dig * 1e6
let ref_ua = (abs(i_refp) + abs(i_refn) + abs(i_vcm)) * 1e6
echo "tia_ua = $&tia_ua"
echo "int1_ua = $&int1_ua"
echo "int2_ua = $&int2_ua"
echo "cmp_ua = $&cmp_ua"
echo "dig_ua = $&dig_ua"
echo "ref_ua = $&ref_ua"
.endc
.end
