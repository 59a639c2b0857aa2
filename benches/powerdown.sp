Giamix current in power-down with the sample attached and the CE offset
.include circuits/giamix.spice
.include benches/common/supplies.spice
.include benches/common/excitation.spice

* CHIP
xchip we vcm vrefp vrefn clk lo pd test_en test_pol dout
+ vdd_tia vdd_int1 vdd_int2 vdd_cmp vdd_dig 0 giamix
cdout dout 0 0.5p

* STIMULUS
* Normal operation with 2 uA through the sample until pd rises at 10 us. CE then moves to 0.2 V
* above VCM while clk and lo keep running at the pins. Currents are read from 30 to 40 us.
.param tpd=10u
* decisions are checked while the modulator runs
.param decisions_to=9.9e-6
vce ce_src 0 pwl(0 0.944 {tpd} 0.944 {tpd+1u} 1.1)
vlo lo_src 0 pulse(0 {vdd} 0 2n 2n {1/520e3-2n} {1/260e3})
rlo lo_src lo 50
vpd pd_src 0 pwl(0 0 {tpd} 0 {tpd+2n} {vdd})
rpd pd_src pd 50
vtest test_src 0 0
rtest test_src test_en 50
vpol pol_src 0 0
rpol pol_src test_pol 50

* The default sparse solver is kept here. With KLU the electrode current in power-down read
* 0.56 nA against 7.2 nA with the default solver and with the deck as it was before.

.control
set num_threads=1
save vm_tia#branch vm_int1#branch vm_int2#branch vm_cmp#branch vm_dig#branch vvrefp#branch vvrefn#branch vvcm#branch vm_we#branch dout
let period = 1/10.24e6
tran $&period 40u
wrdata dout.txt dout
meas tran i_tia avg i(vm_tia) from=30u to=40u
meas tran i_int1 avg i(vm_int1) from=30u to=40u
meas tran i_int2 avg i(vm_int2) from=30u to=40u
meas tran i_cmp avg i(vm_cmp) from=30u to=40u
meas tran i_dig avg i(vm_dig) from=30u to=40u
meas tran i_refp avg i(vvrefp) from=30u to=40u
meas tran i_refn avg i(vvrefn) from=30u to=40u
meas tran i_vcm avg i(vvcm) from=30u to=40u
meas tran i_we avg i(vm_we) from=30u to=40u
let idd_ua = (abs(i_tia) + abs(i_int1) + abs(i_int2) + abs(i_cmp) + abs(i_dig) + abs(i_refp) + abs(i_refn) + abs(i_vcm)) * 1e6
let we_na = abs(i_we) * 1e9
echo "idd_ua = $&idd_ua"
echo "we_na = $&we_na"
.endc
.end
