Giamix impedance measurement: DC and square waves at f_L and f_H on a 22 kOhm sample
.include circuits/giamix.spice
.include benches/common/supplies.spice
.include benches/common/excitation.spice

* PLAN
* f_L and f_HD sit on bins 8 and 2 of the 2048-clock record and LO is off their 5 kHz grid.
* Every planner product to the 21st harmonic is at least two bins from DC, f_L and f_HD, and
* every product of harmonics up to the 1601st below half the clock is at least one bin away.
* The post step checks both again.
.param f_low=40000 f_high=290170 f_down=10000
.param excitation=0.01 lead_in=256 record=2048 dc_offset=0.044

* CHIP
xchip we vcm vrefp vrefn clk lo pd test_en test_pol dout
+ vdd_tia vdd_int1 vdd_int2 vdd_cmp vdd_dig 0 giamix
cdout dout 0 0.5p

* EXCITATION
* CE is VCM plus the DC offset plus two +-10 mV squares with 20 ns edges, in series.
vce_dc ce_src ce_low {0.9+dc_offset}
vce_low ce_low ce_high pulse({-excitation} {excitation} 0 20n 20n {0.5/f_low-20n} {1/f_low})
vce_high ce_high 0 pulse({-excitation} {excitation} 0 20n 20n {0.5/f_high-20n} {1/f_high})
vlo lo_src 0 pulse(0 {vdd} 0 2n 2n {0.5/(f_high+f_down)-2n} {1/(f_high+f_down)})
rlo lo_src lo 50
vpd pd_src 0 0
rpd pd_src pd 50
vtest test_src 0 0
rtest test_src test_en 50
vpol pol_src 0 0
rpol pol_src test_pol 50

* KLU solves this netlist faster than the default sparse solver. Device bypass skips devices
* whose terminals did not move and saves about a sixth of the run time.
.option klu bypass=1

.control
set num_threads=1
save dout xchip.x1p xchip.x1n xchip.x2p xchip.x2n
* The lead-in covers the recovery of the integrators from the operating point, where they sit
* at the rails. One more clock lets the last decision of the record be read before its next edge.
let period = 1/10.24e6
let t_stop = (256 + 2048 + 1) * period
tran $&period $&t_stop

* STATE SWINGS AFTER THE LEAD-IN
let t_lead = 256 * period
let x1_state = v(xchip.x1p) - v(xchip.x1n)
let x2_state = v(xchip.x2p) - v(xchip.x2n)
meas tran x1_high max x1_state from=$&t_lead to=$&t_stop
meas tran x1_low min x1_state from=$&t_lead to=$&t_stop
meas tran x2_high max x2_state from=$&t_lead to=$&t_stop
meas tran x2_low min x2_state from=$&t_lead to=$&t_stop
let x1_swing_v = max(x1_high, -x1_low) / 2
let x2_swing_v = max(x2_high, -x2_low) / 2
echo "x1_swing_v = $&x1_swing_v"
echo "x2_swing_v = $&x2_swing_v"

wrdata dout.txt dout
.endc
.end
