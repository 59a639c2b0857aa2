* mixer on-resistance and power-down leakage

.include circuits/mixer.spice

.param vsup={vdd}

* SUPPLIES
vdd vdd 0 {vsup}
vss vss 0 0

* ON-RESISTANCE, BOTH PHASES
* Each output sinks 10 uA, more than the largest Rmix current, over the range of the far ends
* of Rmix (0.76 to 1.04 V at ss_cold) with margin.
vsig sig 0 0.9
vtl sig vtl 0
vcl sig vcl 0
xlo vtl vcl lo_p lo_n vdd vss vss vdd vss vdd mixer
ilp lo_p 0 10u
iln lo_n 0 10u
vtb sig vtb 0
vcb sig vcb 0
xlob vtb vcb lob_p lob_n vss vdd vdd vss vss vdd mixer
ibp lob_p 0 10u
ibn lob_n 0 10u

* POWER-DOWN LEAKAGE
* Rmix from vt at 1.3 V and from vcm, the outputs at the virtual grounds
vtpd tpd 0 1.3
rtpd tpd vt_pd 50k
vcpd cpd 0 0.9
rcpd cpd vcm_pd 50k
vvg vg 0 0.9
rmp mixp_pd vg 50
rmn mixn_pd vg 50
vbn bn 0 0
vbp bp vdd 0
xpd vt_pd vcm_pd mixp_pd mixn_pd bn bp bn bp bn bp mixer

.control
set num_threads=1
save all
dc vsig 0.7 1.1 0.01
let r1 = (v(vtl) - v(lo_p)) / 10u
let r2 = (v(vcl) - v(lo_n)) / 10u
let r3 = (v(vtb) - v(lob_n)) / 10u
let r4 = (v(vcb) - v(lob_p)) / 10u
let rmax1 = vecmax(r1)
let rmax2 = vecmax(r2)
let rmax3 = vecmax(r3)
let rmax4 = vecmax(r4)
echo "ron_lo_vt_ohm = $&rmax1"
echo "ron_lo_vcm_ohm = $&rmax2"
echo "ron_lob_vt_ohm = $&rmax3"
echo "ron_lob_vcm_ohm = $&rmax4"
let rmin = vecmin(r1)
echo "ron_lo_vt_min_ohm = $&rmin"
let mism = vecmax(abs(r1 - r3))
echo "ron_mismatch_ohm = $&mism"

tran 10n 2u
meas tran ivt avg i(vtpd) from=1u to=2u
meas tran icm avg i(vcpd) from=1u to=2u
meas tran ibulkp avg i(vbp) from=1u to=2u
let leak_ua = -ivt * 1e6
let cm_ua = -icm * 1e6
let bulk_ua = -ibulkp * 1e6
echo "leak_vt_ua = $&leak_ua"
echo "leak_vcm_ua = $&cm_ua"
echo "leak_bulk_ua = $&bulk_ua"
.endc

.end
