* dac driver levels, on-resistance and power-down leakage

.include circuits/dac_driver.spice

.param vsup={vdd}

* SUPPLIES AND REFERENCES
vdd vdd 0 {vsup}
vss vss 0 0
vrp vrefp 0 1.3
vrn vrefn 0 0.5
vvg vg 0 0.9

* DECISION AND POWER-DOWN DRIVE
vq qs 0 pulse(0 {vsup} 20n 1n 1n 980n 6u)
rq qs q 50
vqb qbs 0 pulse({vsup} 0 20n 1n 1n 980n 6u)
rqb qbs qb 50
vpd pds 0 pwl(0 0 2u 0 2.001u {vsup})
rpd pds pd 50

xdut vdd vss pd q qb vrefp vrefn dac1p dac1n dac2p dac2n dac_driver

* INTEGRATOR INPUT RESISTORS
r1p dac1p vg 13k
r1n dac1n vg 13k
r2p dac2p vg 20k
r2n dac2n vg 20k

.control
set num_threads=1
save v(dac1p) v(dac1n) v(dac2p) v(dac2n) i(vrp) i(vrn) i(vdd)
tran 1n 3u

* LEVELS
meas tran p1_hi find v(dac1p) at=0.9u
meas tran n1_lo find v(dac1n) at=0.9u
meas tran p1_lo find v(dac1p) at=1.9u
meas tran n1_hi find v(dac1n) at=1.9u
meas tran p2_hi find v(dac2p) at=0.9u
meas tran p2_lo find v(dac2p) at=1.9u
echo "dac1p_high_v = $&p1_hi"
echo "dac1p_low_v = $&p1_lo"
echo "dac1n_high_v = $&n1_hi"
echo "dac1n_low_v = $&n1_lo"
echo "dac2p_high_v = $&p2_hi"
echo "dac2p_low_v = $&p2_lo"

* ON-RESISTANCE
let rp1 = (1.3 - p1_hi) / ((p1_hi - 0.9) / 13k)
let rn1 = (n1_lo - 0.5) / ((0.9 - n1_lo) / 13k)
let rp1n = (1.3 - n1_hi) / ((n1_hi - 0.9) / 13k)
let rn1p = (p1_lo - 0.5) / ((0.9 - p1_lo) / 13k)
echo "ron_dac1p_up_ohm = $&rp1"
echo "ron_dac1p_down_ohm = $&rn1p"
echo "ron_dac1n_up_ohm = $&rp1n"
echo "ron_dac1n_down_ohm = $&rn1"

* POWER-DOWN LEAKAGE
meas tran ip_pd avg i(vrp) from=2.5u to=3u
meas tran in_pd avg i(vrn) from=2.5u to=3u
meas tran id_pd avg i(vdd) from=2.5u to=3u
let leak_p = abs(ip_pd) * 1e6
let leak_n = abs(in_pd) * 1e6
let leak_d = abs(id_pd) * 1e6
echo "pd_vrefp_ua = $&leak_p"
echo "pd_vrefn_ua = $&leak_n"
echo "pd_vdd_ua = $&leak_d"
.endc

.end
