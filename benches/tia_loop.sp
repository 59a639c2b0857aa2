* TIA loop gain into a Randles cell by Tian's probe
.include circuits/bias.spice
.include circuits/tia_opamp.spice
.include circuits/tia_feedback.spice
.param rs=1000

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vpd pd 0 0
vcm vcm 0 0.9
vce ce 0 0.9
vvg vg 0 0.9

* BIAS WITH ITS OTHER RECEIVERS
xbias vdd 0 pd ib_tia ib_int1 ib_int2 ib_cmp bias
xload_int1 ib_int1 ib_int1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_int2 ib_int2 ib_int2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_cmp ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TIA
xamp vdd 0 pd ib_tia vcm we amp_out tia_opamp
xfeedback we vt tsta tstb 0 tia_feedback
rtstb tstb vcm 1k

* LOOP PROBE
* The voltage probe has its + side on the feedback network and the current probe pushes into the op-amp output.
vprobe vt amp_out dc 0 ac 0
iprobe 0 amp_out dc 0 ac 0

* RANDLES CELL
rs we cell {rs}
cdl cell ce 180p
rct cell ce 100k

* NEXT STAGE
rin vt vg 10k
cwire vt 0 0.3p

* OPEN-LOOP COPY
* A 1 kH choke closes the loop at DC only, so the AC run sees the bare gain into the TIA load.
xbias_ol vdd 0 pd ol_ib ol_ib1 ol_ib2 ol_ib3 bias
xload_ol1 ol_ib1 ol_ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_ol2 ol_ib2 ol_ib2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_ol3 ol_ib3 ol_ib3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamp_ol vdd 0 pd ol_ib vcm ol_inn ol_out tia_opamp
lchoke ol_out ol_inn 1k
cblock ol_inn ol_drive 1
vol_drive ol_drive 0 dc 0 ac 0
rol_f ol_out vcm 40k
rol_in ol_out vg 10k
col_f ol_out 0 2p
col_wire ol_out 0 0.3p

.control
set num_threads=1
save v(amp_out) v(vt) i(vprobe) v(ol_out)

* VOLTAGE INJECTION
alter vprobe acmag=1
ac dec 50 10 1g
let tv = -v(amp_out)/v(vt)

* CURRENT INJECTION
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 10 1g
let ib = -i(vprobe)
let ti = (1 - ib)/ib

* LOOP GAIN
let tv2 = ac1.tv
let loop = (tv2*ti - 1)/(tv2 + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac f_cross when loop_db=0 fall=1
meas ac loop_deg_cross find loop_deg at=f_cross
meas ac dc_gain_db find loop_db at=10
let pm = 180 + loop_deg_cross
let f_cross_mhz = f_cross/1e6
echo "pm_deg = $&pm"
echo "f_cross_mhz = $&f_cross_mhz"
echo "loop_dc_db = $&dc_gain_db"

* OPEN-LOOP GAIN
alter vol_drive acmag=1
ac dec 50 10 1g
let open_db = db(-v(ol_out))
meas ac gbw when open_db=0 fall=1
meas ac open_dc find open_db at=10
let gbw_mhz = gbw/1e6
echo "gbw_mhz = $&gbw_mhz"
echo "open_dc_db = $&open_dc"
.endc

.end
