* clock buffer drives, non-overlap, skew and supply current

.include circuits/clock_buffer.spice
.include circuits/mixer.spice
.include circuits/comparator.spice

.param vsup={vdd}

* SUPPLIES
vdd vdd 0 {vsup}
vcmp vdd_cmp 0 {vsup}
vdig vdd_dig 0 {vsup}
vss vss 0 0
vcm vcm 0 0.9
vtia vt 0 1.1
vvg vg 0 0.9

* CLOCK, LO AND POWER-DOWN
vclk clks 0 pulse(0 {vsup} 100n 1n 1n 47.83n 97.65625n)
rclk clks clk_in 50
vlo los 0 pulse(0 {vsup} 1u 2n 2n 2.27u 4.545u)
rlo los lo_in 50
vpd pds 0 pwl(0 0 8u 0 8.002u {vsup})
rpd pds pd 50

xdut vdd vss pd clk_in lo_in clk lon lop lobn lobp clock_buffer

* LOADS
rmixa vt mixa 50k
rmixb vcm mixb 50k
xmix mixa mixb vg vg lon lop lobn lobp vss vdd mixer
ibias ib 0 pwl(0 10u 8u 10u 8.002u 0)
xcmp vdd_cmp vdd_dig vss pd ib clk vcm vcm q qd qbd comparator

.control
set num_threads=1
save v(vdd) v(clk_in) v(clk) v(lon) v(lop) v(lobn) v(lobp) i(vdd)
tran 0.1n 10u
let half = v(vdd)[0] / 2

* LO RISING, LOB OFF THEN LO ON
meas tran t1 when v(lobn)=$&half fall=1 td=0.9u
meas tran t2 when v(lobp)=$&half rise=1 td=0.9u
meas tran t3 when v(lon)=$&half rise=1 td=0.9u
meas tran t4 when v(lop)=$&half fall=1 td=0.9u

* LO FALLING, LO OFF THEN LOB ON
meas tran t5 when v(lon)=$&half fall=1 td=3u
meas tran t6 when v(lop)=$&half rise=1 td=3u
meas tran t7 when v(lobn)=$&half rise=1 td=3u
meas tran t8 when v(lobp)=$&half fall=1 td=3u

let gap_lo = 1e9 * (min(t3, t4) - max(t1, t2))
let gap_lob = 1e9 * (min(t7, t8) - max(t5, t6))
let skew_a = abs(t3 - t4)
let skew_b = abs(t1 - t2)
let skew_c = abs(t5 - t6)
let skew_d = abs(t7 - t8)
let skew = 1e9 * max(max(skew_a, skew_b), max(skew_c, skew_d))
echo "nonoverlap_lo_ns = $&gap_lo"
echo "nonoverlap_lob_ns = $&gap_lob"
echo "skew_max_ns = $&skew"

* CLOCK DELAY
meas tran dclk trig v(clk_in) val=$&half rise=1 td=1.5u targ v(clk) val=$&half rise=1 td=1.5u
let dclk_ns = dclk * 1e9
echo "clk_delay_ns = $&dclk_ns"

* SUPPLY CURRENT OVER ONE LO PERIOD
meas tran idd avg i(vdd) from=1u to=5.545u
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"

* POWER-DOWN
meas tran idd_pd avg i(vdd) from=9u to=10u
meas tran v_clk find v(clk) at=10u
meas tran v_lon find v(lon) at=10u
meas tran v_lop find v(lop) at=10u
meas tran v_lobn find v(lobn) at=10u
meas tran v_lobp find v(lobp) at=10u
let pd_ua = abs(idd_pd) * 1e6
echo "pd_idd_ua = $&pd_ua"
echo "pd_clk_v = $&v_clk"
echo "pd_lon_v = $&v_lon"
echo "pd_lop_v = $&v_lop"
echo "pd_lobn_v = $&v_lobn"
echo "pd_lobp_v = $&v_lobp"
.endc

.end
