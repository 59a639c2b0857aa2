* TIA loop gain into a Randles cell by Tian's probe, at zero and full-scale current and with no electrode
.include circuits/bias.spice
.include circuits/tia_opamp.spice
.include circuits/tia_feedback.spice
.include circuits/selftest_switch.spice
.param rs=1000

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vpd pd 0 0
vcm vcm 0 0.9
vvg vg 0 0.9
vrefp vrefp 0 1.3
vrefn vrefn 0 0.5
vce ce 0 0.9
vtest test_src 0 0
rtest test_src test_en 50
vpol pol_src 0 {vdd}
rpol pol_src test_pol 50

* BIAS WITH ITS OTHER RECEIVERS
xbias vdd 0 pd ib_tia ib_int1 ib_int2 ib_cmp bias
xload_int1 ib_int1 ib_int1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_int2 ib_int2 ib_int2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_cmp ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* TIA
xamp vdd 0 pd ib_tia vcm we amp_out tia_opamp
xfeedback we vt tsta tstb 0 tia_feedback
xselftest vdd 0 pd test_en test_pol we tsta tstb vrefp vrefn vcm selftest_switch

* LOOP PROBE
* The voltage probe has its + side on the feedback network and the current probe pushes into the op-amp output.
vprobe vt amp_out dc 0 ac 0
iprobe 0 amp_out dc 0 ac 0

* RANDLES CELL
rcell_s we cell {rs}
cdl cell ce 180p
rct cell ce 100k

* NEXT STAGE
* Rin and Rmix to the first integrator's virtual grounds
rin vt vg 10k
rmix vt vg 50k
cwire vt 0 0.3p

.control
set num_threads=1
save v(amp_out) v(vt) i(vprobe) v(vdd)
op
let rs_value = @rcell_s[resistance]
let vdd_value = v(vdd)
let ce_up = 0.9 + 10u * (rs_value + 100k)
let ce_down = 0.9 - 10u * (rs_value + 100k)
set vdd_value = "$&vdd_value"
set ce_up = "$&ce_up"
set ce_down = "$&ce_down"

* CASES
* Case 0 is zero current, 1 and 2 are +10 uA and -10 uA into WE through the cell (CE moved by 10 uA across Rs + Rct),
* and 3 has no electrode: the cell is cut off and the test switch joins Rtest to WE, as in the
* self-test and at wake.
foreach case 0 1 2 3
  if $case = 1
    alter vce dc = $ce_up
  end
  if $case = 2
    alter vce dc = $ce_down
  end
  if $case = 3
    alter vce dc = 0.9
    alter rcell_s = 1e12
    alter vtest dc = $vdd_value
  end

  * VOLTAGE INJECTION
  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 50 10 1g
  let tv = -v(amp_out)/v(vt)
  set voltage_run = $curplot

  * CURRENT INJECTION
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 50 10 1g
  let ib = -i(vprobe)
  let ti = (1 - ib)/ib

  * LOOP GAIN
  let tv2 = {$voltage_run}.tv
  let loop = (tv2*ti - 1)/(tv2 + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac f_cross when loop_db=0 fall=1
  meas ac loop_deg_cross find loop_deg at=f_cross
  meas ac dc_gain_db find loop_db at=10
  let pm = 180 + loop_deg_cross
  let f_cross_mhz = f_cross/1e6
  if $case = 0
    wrdata loop_gain.txt loop_db loop_deg
  end
  if $case = 3
    echo "pm_no_electrode_deg = $&pm"
  else
    echo "pm_deg = $&pm"
  end
  echo "f_cross_mhz = $&f_cross_mhz"
  echo "loop_dc_db = $&dc_gain_db"
end
.endc

.end
