* comparator resolution, delay and supply charge

.include circuits/comparator.spice
.include circuits/clock_buffer.spice
.include circuits/dac_driver.spice

.param vsup={vdd}
.param tper=97.65625n

* SUPPLIES AND REFERENCES
vcmp vdd_cmp 0 {vsup}
vdig vdd_dig 0 {vsup}
vss vss 0 0
vrp vrefp 0 1.3
vrn vrefn 0 0.5
vvg vg 0 0.9

* POWER-DOWN FOR THE LAST MICROSECOND
vpd pds 0 pwl(0 0 2u 0 2.002u {vsup})
rpd pds pd 50

* BIAS SINK, OFF WITH PD
ibias ib 0 pwl(0 10u 2u 10u 2.002u 0)

* CLOCK THROUGH THE CLOCK BUFFER
vclk clks 0 pulse(0 {vsup} 100n 1n 1n 47.83n {tper})
rclk clks clk_in 50
xcb vdd_dig vss pd clk_in vss clk lon lop lobn lobp clock_buffer

* INPUTS, 1 MV STEPS WITH TWO 600 MV OVERDRIVES
vip ips 0 pwl(0n 0.9005 160n 0.9005 162n 0.8995 257.6562n 0.8995 259.6562n 0.9005 355.3125n 0.9005 357.3125n 0.9005 452.9688n 0.9005 454.9688n 0.9005 550.625n 0.9005 552.625n 0.8995 648.2812n 0.8995 650.2812n 0.8995 745.9375n 0.8995 747.9375n 0.8995 843.5938n 0.8995 845.5938n 1.2000 941.25n 1.2000 943.25n 0.8995 1038.9063n 0.8995 1040.9062n 0.6000 1136.5625n 0.6000 1138.5625n 0.9005 1234.2188n 0.9005 1236.2188n 0.8995 1331.875n 0.8995 1333.875n 0.9005 1429.5313n 0.9005 1431.5313n 0.8995 1527.1875n 0.8995 1529.1875n 0.8995)
vin ins 0 pwl(0n 0.8995 160n 0.8995 162n 0.9005 257.6562n 0.9005 259.6562n 0.8995 355.3125n 0.8995 357.3125n 0.8995 452.9688n 0.8995 454.9688n 0.8995 550.625n 0.8995 552.625n 0.9005 648.2812n 0.9005 650.2812n 0.9005 745.9375n 0.9005 747.9375n 0.9005 843.5938n 0.9005 845.5938n 0.6000 941.25n 0.6000 943.25n 0.9005 1038.9063n 0.9005 1040.9062n 1.2000 1136.5625n 1.2000 1138.5625n 0.8995 1234.2188n 0.8995 1236.2188n 0.9005 1331.875n 0.9005 1333.875n 0.8995 1429.5313n 0.8995 1431.5313n 0.9005 1527.1875n 0.9005 1529.1875n 0.9005)
rip ips inp 50
rin ins inn 50

xdut vdd_cmp vdd_dig vss pd ib clk inp inn q qd qbd comparator

* LOADS
cpad q 0 5p
xdac vdd_dig vss pd qd qbd vrefp vrefn dac1p dac1n dac2p dac2n dac_driver
r1p dac1p vg 13k
r1n dac1n vg 13k
r2p dac2p vg 20k
r2n dac2n vg 20k

.control
set num_threads=1
save v(vdd_dig) v(clk) v(q) v(qbd) v(dac1p) i(vcmp) i(vdig)
tran 0.05n 3u
let half = v(vdd_dig)[0] / 2

* DECISIONS
let expect = vector(16)
let expect[0] = 1
let expect[1] = 0
let expect[2] = 1
let expect[3] = 1
let expect[4] = 1
let expect[5] = 0
let expect[6] = 0
let expect[7] = 0
let expect[8] = 1
let expect[9] = 0
let expect[10] = 0
let expect[11] = 1
let expect[12] = 0
let expect[13] = 1
let expect[14] = 0
let expect[15] = 0
let errors = 0
let k = 0
while k < 16
  let tsample = 100n + k * 97.65625n + 90n
  meas tran qs find v(q) at=$&tsample
  let errors = errors + abs((qs gt half) - expect[k])
  let k = k + 1
end
echo "decision_errors = $&errors"

* DELAY, 1 MV DECISIONS
meas tran dq_rise trig v(clk) val=$&half rise=1 td=295n targ v(q) val=$&half rise=1 td=295n
meas tran dq_fall trig v(clk) val=$&half rise=1 td=588n targ v(q) val=$&half fall=1 td=588n
meas tran dd_rise trig v(clk) val=$&half rise=1 td=295n targ v(dac1p) val=0.9 rise=1 td=295n
meas tran dd_fall trig v(clk) val=$&half rise=1 td=588n targ v(dac1p) val=0.9 fall=1 td=588n
let dq = 1e9 * max(dq_rise, dq_fall)
let dd = 1e9 * max(dd_rise, dd_fall)
echo "clk_to_q_ns = $&dq"
echo "clk_to_dac_ns = $&dd"

* VDD_CMP CHARGE PER PERIOD
meas tran q_one integ i(vcmp) from=390.6n to=488.3n
meas tran q_zero integ i(vcmp) from=683.6n to=781.3n
meas tran q_change integ i(vcmp) from=292.9n to=390.6n
let qone = -q_one * 1e12
let qzero = -q_zero * 1e12
let qdiff = 100 * (qone - qzero) / qzero
let qflip = 100 * (-q_change * 1e12 - qone) / qone
echo "charge_one_pc = $&qone"
echo "charge_zero_pc = $&qzero"
echo "charge_difference_pct = $&qdiff"
echo "charge_bit_change_pct = $&qflip"

* SUPPLY CURRENTS
meas tran icmp avg i(vcmp) from=200n to=1.8u
meas tran idig avg i(vdig) from=200n to=1.8u
meas tran icmp_pd avg i(vcmp) from=2.5u to=3u
meas tran idig_pd avg i(vdig) from=2.5u to=3u
meas tran q_pd find v(q) at=3u
meas tran qb_pd find v(qbd) at=3u
let a = -icmp * 1e6
let b = -idig * 1e6
let c = abs(icmp_pd) * 1e6
let d = abs(idig_pd) * 1e6
echo "idd_cmp_ua = $&a"
echo "idd_dig_ua = $&b"
echo "pd_idd_cmp_ua = $&c"
echo "pd_idd_dig_ua = $&d"
let qsum = q_pd + qb_pd
echo "pd_q_v = $&q_pd"
echo "pd_qb_v = $&qb_pd"
.endc

.end
