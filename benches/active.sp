Giamix supply current in normal operation
.include circuits/giamix.spice
.include benches/common/supplies.spice
.include benches/common/excitation.spice

* CHIP
xchip we vcm vrefp vrefn clk lo pd test_en test_pol dout
+ vdd_tia vdd_int1 vdd_int2 vdd_cmp vdd_dig 0 giamix
* 5 pF on the pin, so the clk-to-DAC delays show any pin loading of the DAC drive
cdout dout 0 5p

* STIMULUS
* decisions are checked over the window that the currents are read in
.param decisions_from=10e-6
* 2 uA into WE from a 44 mV CE offset, lo running at 260 kHz, test off
vce ce_src 0 0.944
vlo lo_src 0 pulse(0 {vdd} 0 2n 2n {1/520e3-2n} {1/260e3})
rlo lo_src lo 50
vpd pd_src 0 0
rpd pd_src pd 50
vtest test_src 0 0
rtest test_src test_en 50
vpol pol_src 0 0
rpol pol_src test_pol 50

* KLU solves this netlist about a quarter faster than the default sparse solver.
.option klu

.control
set num_threads=1
save vdd_dig clk xchip.dac1p xchip.dac1n vm_tia#branch vm_int1#branch vm_int2#branch vm_cmp#branch vm_dig#branch vvrefp#branch vvrefn#branch vvcm#branch dout
let period = 1/10.24e6
tran $&period 20u
wrdata dout.txt dout
let vdd_value = v(vdd_dig)[0]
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

* CLK TO DAC DELAYS
* Mean of eight edges each way after 10 us, from the clk pin at half supply to the DAC end
* crossing the middle of the references
let half = vdd_value / 2
foreach node dac1p dac1n
  foreach edge rise fall
    let total = 0
    let count = 1
    while count <= 8
      meas tran t_dac when v(xchip.{$node})=0.9 {$edge}=$&count td=10u
      let edges_before = floor((t_dac - 48.828125n) / 97.65625n)
      let t_edge_guess = 48.828125n + edges_before * 97.65625n - 1n
      meas tran t_clk when v(clk)=$&half rise=1 td=$&t_edge_guess
      let total = total + (t_dac - t_clk)
      let count = count + 1
    end
    let delay_ns = total / 8 * 1e9
    echo "{$node}_{$edge}_delay_ns = $&delay_ns"
  end
end
.endc
.end
