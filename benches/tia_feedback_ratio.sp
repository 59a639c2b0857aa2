* tia_feedback alone: Rtest against Rf from DC currents, Cf from a small AC run
.include circuits/tia_feedback.spice

* DRIVE
* Both strings sit at a 0.9 V common mode with 50 mV on every unit, so the two strings see the same
* voltage and body bias per unit. vt is held by a source, so its current is what flows from we to vt.
vvss vss 0 0
vvt vt 0 0.9
vwe we 0 dc 1.0 ac 1
vtsta tsta 0 1.0
vtstb tstb 0 0.8
xdut we vt tsta tstb vss tia_feedback

.control
set num_threads=1
save i(vvt) i(vtstb)

* DC: string currents from the real sources
op
let rf = (1.0 - 0.9)/i(vvt)
let rtest = (1.0 - 0.8)/i(vtstb)
let ratio = rtest/rf
let ratio_error = 100*(ratio/2 - 1)
let rf_k = rf/1e3
let rtest_k = rtest/1e3
echo "rf_kohm = $&rf_k"
echo "rtest_kohm = $&rtest_k"
echo "ratio = $&ratio"
echo "ratio_error_pct = $&ratio_error"

* AC: the capacitive part of the current from we into the held vt node is Cf
ac lin 1 1meg 1meg
let cf = imag(i(vvt))/(2*pi*1e6)
let cf_p = cf/1e-12
echo "cf_pf = $&cf_p"
.endc

.end
