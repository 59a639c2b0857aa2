Giamix DC mismatch: resistor ratios and input offsets that the model reads
.include circuits/bias.spice
.include circuits/tia_opamp.spice
.include circuits/tia_feedback.spice
.include circuits/int1_network.spice
.include circuits/int_opamp.spice
.include circuits/comparator.spice

* One instance of every block, as on one chip, so each sample is one set of draws.

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vpd pd 0 0
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 10

* BIAS
xbias vdd 0 pd ib_tia ib_int1 ib_int2 ib_cmp bias

* TIA AND ITS FEEDBACK
* WE takes a known current through an ammeter and 100 kOhm; Rf follows from vt - we.
* Rtest is driven from both ends with the self-test switch left out.
xtia vdd 0 pd ib_tia vcm we vt tia_opamp
xfeedback we vt tsta tstb 0 tia_feedback
vinj inj_src 0 0.9
rinj inj_src inj 100k
vm_inj inj we 0
vtsta tsta 0 0.9
vtstb tstb 0 1.3
rload_vt vt vcm 10k

* FIRST INTEGRATOR NETWORK
* 50 mV across each resistor: vt side and vcm side at 0.95 V, virtual grounds at 0.9 V,
* Rmix far ends at 0.9 V, DAC ends at 0.95 V.
vn_vt n_vt 0 0.95
vn_cm n_cm 0 0.95
vn_mixa n_mixa 0 0.9
vn_mixb n_mixb 0 0.9
vn_dacp n_dacp 0 0.95
vn_dacn n_dacn 0 0.95
vn_vgp n_vgp 0 0.9
vn_vgn n_vgn 0 0.9
vn_outp n_outp 0 0.9
vn_outn n_outn 0 0.9
xnet1 n_vt n_cm n_mixa n_mixb n_dacp n_dacn n_vgp n_vgn n_outp n_outn 0 int1_network

* INTEGRATOR OP-AMPS
* Each in a resistive loop of gain -1, so its input pins hold the negated input offset.
.subckt offset_loop vdd pd ib vcm inp inn
xamp vdd 0 pd ib inp inn outp outn vcm int_opamp
rfp outn inp 100k
rfn outp inn 100k
rip vcm inp 100k
rin vcm inn 100k
.ends offset_loop
xloop1 vdd pd ib_int1 vcm int1_inp int1_inn offset_loop
xloop2 vdd pd ib_int2 vcm int2_inp int2_inn offset_loop

* COMPARATOR
* The clock is held low, so the latch rests in reset and the preamp alone sets the offset.
* The latch's own offset is divided by the preamp gain and is left out.
vclk clk 0 0
vcmp_diff cmp_diff 0 0
ecmp_p cmp_inp 0 vol='0.9 + v(cmp_diff)/2'
ecmp_n cmp_inn 0 vol='0.9 - v(cmp_diff)/2'
xcomparator vdd vdd 0 pd ib_cmp clk cmp_inp cmp_inn dout qd qbd comparator

.control
set num_threads=1
save we vt vcm vm_inj#branch vtsta#branch vtstb#branch vn_vt#branch vn_cm#branch vn_mixa#branch
+ vn_mixb#branch vn_dacp#branch vn_dacn#branch int1_inp int1_inn int2_inp int2_inn xcomparator.pre_p xcomparator.pre_n

* OFFSETS AND RTEST
op
let tia_offset_mv = (v(we) - v(vcm)) * 1000
let int1_offset_mv = -(v(int1_inp) - v(int1_inn)) * 1000
let int2_offset_mv = -(v(int2_inp) - v(int2_inn)) * 1000
let rtest_high = -0.4 / i(vtstb)
let r_mixa = 0.05 / i(vn_mixa)
let r_mixb = 0.05 / i(vn_mixb)
let r_inp = -0.05 / (i(vn_vt) + i(vn_mixa))
let r_inn = -0.05 / (i(vn_cm) + i(vn_mixb))
let r_dacp = -0.05 / i(vn_dacp)
let r_dacn = -0.05 / i(vn_dacn)
set tia_offset_mv = "$&tia_offset_mv"
set int1_offset_mv = "$&int1_offset_mv"
set int2_offset_mv = "$&int2_offset_mv"
set rtest_high = "$&rtest_high"
let rin_mismatch_pct = (r_inp / r_inn - 1) * 100
let rmix_mismatch_pct = (r_mixa / r_mixb - 1) * 100
let rdac1_mismatch_pct = (r_dacp / r_dacn - 1) * 100
set rin_mismatch_pct = "$&rin_mismatch_pct"
set rmix_mismatch_pct = "$&rmix_mismatch_pct"
set rdac1_mismatch_pct = "$&rdac1_mismatch_pct"

* RF AND RTEST AT THE OTHER POLARITY
alter vinj dc = 1.1
alter vtstb dc = 0.5
op
let rf = (v(we) - v(vt)) / i(vm_inj)
let rtest_low = 0.4 / i(vtstb)
let rtest = ($rtest_high + rtest_low) / 2
let ratio_error_pct = (rtest / (2 * rf) - 1) * 100
let rf_kohm = rf / 1000
echo "ratio_error_pct = $&ratio_error_pct"
echo "rf_kohm = $&rf_kohm"
echo "rin_mismatch_pct = $rin_mismatch_pct"
echo "rmix_mismatch_pct = $rmix_mismatch_pct"
echo "rdac1_mismatch_pct = $rdac1_mismatch_pct"
echo "tia_offset_mv = $tia_offset_mv"
echo "int1_offset_mv = $int1_offset_mv"
echo "int2_offset_mv = $int2_offset_mv"

* COMPARATOR OFFSET
* From the preamp output at zero and at +2 mV of input, which the preamp gain makes linear
let preamp_zero = v(xcomparator.pre_p) - v(xcomparator.pre_n)
set preamp_zero = "$&preamp_zero"
alter vcmp_diff dc = 0.002
op
let preamp_step = v(xcomparator.pre_p) - v(xcomparator.pre_n)
let preamp_gain = (preamp_step - $preamp_zero) / 0.002
let comparator_offset_mv = -$preamp_zero / preamp_gain * 1000
echo "comparator_offset_mv = $&comparator_offset_mv"
echo "preamp_gain = $&preamp_gain"
.endc
.end
