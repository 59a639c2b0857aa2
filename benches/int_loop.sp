* Integrator differential and common-mode loop gain by Tian's probe, in the chip's own surroundings
.include circuits/bias.spice
.include circuits/tia_opamp.spice
.include circuits/tia_feedback.spice
.include circuits/mixer.spice
.include circuits/dac_driver.spice
.include circuits/int_opamp.spice
.include circuits/int1_network.spice
.include circuits/int2_network.spice

* SUPPLIES AND REFERENCES
* The references come from the board through 10 ohm, as in the whole-chip testbenches.
vdd vdd 0 {vdd}
vpd pd 0 0
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 10
vvrefp vrefp_src 0 1.3
rvrefp vrefp_src vrefp 10
vvrefn vrefn_src 0 0.5
rvrefn vrefn_src vrefn 10
vcmref1 vcm1 0 dc 0.9 ac 0
vcmref2 vcm2 0 dc 0.9 ac 0

* BIAS BLOCK
xbias vdd 0 pd ib_tia ib1 ib2 ib_cmp bias

* TIA WITH ITS FEEDBACK, NO ELECTRODE
xtia vdd 0 pd ib_tia vcm we vt tia_opamp
xfeedback we vt tsta tstb 0 tia_feedback
rtstb tstb vcm 1meg

* MIXER HELD IN THE LO PHASE
xmixer mixa mixb vg1p vg1n vdd 0 0 vdd 0 vdd mixer

* DAC DRIVER HELD IN ONE STATE
xdac vdd 0 pd vdd 0 vrefp vrefn dac1p dac1n dac2p dac2n dac_driver

* COMPARATOR LOAD
* The preamp's gate capacitance stands in for the comparator, and its bias diode for the
* bias receiver.
cpre2p x2p 0 50f
cpre2n x2n 0 50f
xload_cmp ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* FIRST INTEGRATOR
xnet1 vt vcm mixa mixb dac1p dac1n vg1p vg1n x1p x1n 0 int1_network
xint1 vdd 0 pd ib1 vg1p vg1n a1p a1n vcm1 int_opamp
vprobe1p a1p x1p dc 0 ac 0
vprobe1n a1n x1n dc 0 ac 0
iprobe1p 0 a1p dc 0 ac 0
iprobe1n 0 a1n dc 0 ac 0

* SECOND INTEGRATOR
xnet2 x1p x1n dac2p dac2n vg2p vg2n x2p x2n 0 int2_network
xint2 vdd 0 pd ib2 vg2p vg2n a2p a2n vcm2 int_opamp
vprobe2p a2p x2p dc 0 ac 0
vprobe2n a2n x2n dc 0 ac 0
iprobe2p 0 a2p dc 0 ac 0
iprobe2n 0 a2n dc 0 ac 0
cwire1p x1p 0 60f
cwire1n x1n 0 60f
cwire2p x2p 0 40f
cwire2n x2n 0 40f

* DC CLOSURE
* An integrator has no DC feedback, so each is closed at DC by a resistor from each output to the
* opposite virtual ground, about ten times the network's own resistance at that node. The network
* then holds the input common mode as in the chip, and near 0.8 V even with the outputs at 0 V,
* so no operating point with the input pair off exists. The 1e12 H inductors open these paths at
* every frequency read here.
lhold1p vg1p hold1p 1e12
lhold1n vg1n hold1n 1e12
rhold1p hold1p x1n 40k
rhold1n hold1n x1p 40k
lhold2p vg2p hold2p 1e12
lhold2n vg2n hold2n 1e12
rhold2p hold2p x2n 500k
rhold2n hold2n x2p 500k

* DAC RETURN
* The held DAC drives 0.4 V across each DAC resistor, which the resistive closure would turn into
* a large output offset. A copy of each DAC resistor from the opposite DAC end returns that current
* at DC, so the outputs sit at their common mode and carry no DC load, as on average in the chip.
lreturn1p vg1p return1p 1e12
lreturn1n vg1n return1n 1e12
xreturn1p dac1n return1p 0 sky130_fd_pr__res_high_po w=2 l=78.73
xreturn1n dac1p return1n 0 sky130_fd_pr__res_high_po w=2 l=78.73
lreturn2p vg2p return2p 1e12
lreturn2n vg2n return2n 1e12
xreturn2p dac2n return2p 0 sky130_fd_pr__res_high_po w=1 l=647.11
xreturn2n dac2p return2n 0 sky130_fd_pr__res_high_po w=1 l=647.11

* START VALUES
* The operating point is unique without these, but plain Newton fails from the default start on
* the DAC driver's logic at some corners and on the op-amps' inner nodes at others, and gmin
* stepping in every analysis tripled the run time. The loop nodes sit at VCM, the DAC logic
* at its held state.
.nodeset v(x1p)=0.9 v(x1n)=0.9 v(x2p)=0.9 v(x2n)=0.9 v(vg1p)=0.9 v(vg1n)=0.9 v(vg2p)=0.9 v(vg2n)=0.9
.nodeset v(vt)=0.9 v(we)=0.9
.nodeset v(xint1.tail)=0.33 v(xint1.stage1n)={vdd-0.65} v(xint1.stage1p)={vdd-0.65} v(xint1.cmgate)={vdd-0.73}
.nodeset v(xint2.tail)=0.33 v(xint2.stage1n)={vdd-0.65} v(xint2.stage1p)={vdd-0.65} v(xint2.cmgate)={vdd-0.73}
.nodeset v(xdac.pdb)={vdd} v(xdac.pg1p)=0 v(xdac.ng1p)=0 v(xdac.pg2p)=0 v(xdac.ng2p)=0
.nodeset v(xdac.pg1n)={vdd} v(xdac.ng1n)={vdd} v(xdac.pg2n)={vdd} v(xdac.ng2n)={vdd}

.control
set num_threads=1
save vg1p vg1n a1p a1n vg2p vg2n a2p a2n i(vprobe1p) i(vprobe2p) xint1.stage1n xint1.stage1p xint1.tail xint1.cmgate xint1.drvsrc xint2.stage1n xint2.stage1p xint2.tail xint2.cmgate xint2.drvsrc
op
print vg1p vg1n a1p a1n vg2p vg2n a2p a2n xint1.stage1n xint1.stage1p xint1.tail xint1.cmgate xint1.drvsrc xint2.stage1n xint2.stage1p xint2.tail xint2.cmgate xint2.drvsrc

* DIFFERENTIAL LOOPS
* The probes of a loop are driven in antiphase. The circuit is symmetric, so the p-side quantities
* form the half-circuit of Tian's method.
foreach loop 1 2
  alter @vprobe{$loop}p[acmag] = 1
  alter @vprobe{$loop}n[acmag] = 1
  alter @vprobe{$loop}n[acphase] = 180
  ac dec 40 1 1e10
  set voltage_run = $curplot
  alter @vprobe{$loop}p[acmag] = 0
  alter @vprobe{$loop}n[acmag] = 0
  alter @iprobe{$loop}p[acmag] = 1
  alter @iprobe{$loop}n[acmag] = 1
  alter @iprobe{$loop}n[acphase] = 180
  ac dec 40 1 1e10
  alter @iprobe{$loop}p[acmag] = 0
  alter @iprobe{$loop}n[acmag] = 0
  let vx1 = {$voltage_run}.v(a{$loop}p)
  let ix1 = {$voltage_run}.i(vprobe{$loop}p)
  let vx2 = v(a{$loop}p)
  let ix2 = i(vprobe{$loop}p)
  let loop_gain = -1/(1-1/(2*(ix1*vx2-vx1*ix2)+vx1+ix2))
  let loop_db = db(loop_gain)
  let loop_phase = 180/pi*cph(loop_gain)
  meas ac ugf when loop_db=0 fall=last
  meas ac phase_at_ugf find loop_phase at=ugf
  let margin = 180 + phase_at_ugf
  let margin = margin - 360*floor((margin+180)/360)
  let amp_db = db(({$voltage_run}.v(a{$loop}p) - {$voltage_run}.v(a{$loop}n))/({$voltage_run}.v(vg{$loop}p) - {$voltage_run}.v(vg{$loop}n)))
  meas ac gain_low find amp_db at=100
  echo "int{$loop}_ugf_hz = $&ugf"
  echo "int{$loop}_gain_db = $&gain_low"
  echo "int{$loop}_pm_deg = $&margin"
end

* COMMON-MODE LOOPS
* The CMFB loop closes inside the op-amp, so it is taken from the closed-loop response to its own
* reference. With a unity sense divider H = T/(1+T), which gives T = H/(1-H).
foreach loop 1 2
  alter @vcmref{$loop}[acmag] = 1
  ac dec 40 1 1e10
  alter @vcmref{$loop}[acmag] = 0
  let closed = (v(a{$loop}p) + v(a{$loop}n))/2
  let cm_gain = closed/(1 - closed)
  let cm_db = db(cm_gain)
  let cm_phase = 180/pi*cph(cm_gain)
  meas ac cm_ugf when cm_db=0 fall=last
  meas ac cm_phase_at_ugf find cm_phase at=cm_ugf
  meas ac cm_low find cm_db at=10
  let cm_margin = 180 + cm_phase_at_ugf
  let cm_margin = cm_margin - 360*floor((cm_margin+180)/360)
  echo "int{$loop}_cm_loop_db = $&cm_low"
  echo "int{$loop}_cm_pm_deg = $&cm_margin"
end
.endc
.end
