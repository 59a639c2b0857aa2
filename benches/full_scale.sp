Giamix at full scale: WE kick at the LO edges and WE shift between +10 uA and -10 uA
.include circuits/giamix.spice
.include benches/common/supplies.spice
.include benches/common/excitation.spice

* CHIP
xchip we vcm vrefp vrefn clk lo pd test_en test_pol dout
+ vdd_tia vdd_int1 vdd_int2 vdd_cmp vdd_dig 0 giamix
cdout dout 0 0.5p

* STIMULUS
* CE sets 10 uA through the 22 kOhm sample in either direction, lo runs at 260 kHz.
.param ce_offset=0.22
* decisions are checked over the settled window of each run
.param decisions_from=10e-6
vce ce_src 0 {0.9+ce_offset}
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
save we vm_we#branch dout
let period = 1/10.24e6

* The window starts 10 us in, after the integrators have left their start-up rails, and
* holds 4 LO periods.
foreach sign 1 -1
  let ce_dc = 0.9 + $sign * 0.22
  set ce_dc = "$&ce_dc"
  alter vce dc = $ce_dc
  tran $&period 25.5u
  meas tran we_mean avg v(we) from=10u to=25.385u
  meas tran we_max max v(we) from=10u to=25.385u
  meas tran we_min min v(we) from=10u to=25.385u
  meas tran i_we avg i(vm_we) from=10u to=25.385u
  let kick = max(we_max - we_mean, we_mean - we_min) * 1000
  let current_ua = i_we * 1e6
  echo "we_kick_mv = $&kick"
  echo "we_current_ua = $&current_ua"
  if $sign = 1
    let we_first = we_mean
    set we_first = "$&we_first"
  else
    let shift = abs(we_mean - $we_first) * 1000
    echo "we_shift_mv = $&shift"
  end
  wrdata dout_{$sign}.txt dout
end
.endc
.end
