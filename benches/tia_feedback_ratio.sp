* tia_feedback at the self-test's operating point: Rtest through the test switches against Rf
.include circuits/tia_feedback.spice
.include circuits/selftest_switch.spice

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vpd pd 0 0
vvcm vcm 0 0.9
vvrefp vrefp 0 1.3
vvrefn vrefn 0 0.5
vtest_en test_en 0 {vdd}
vtest_pol test_pol 0 {vdd}

* NETWORK AND SWITCHES
xdut we vt tsta tstb 0 tia_feedback
xswitch vdd 0 pd test_en test_pol we tsta tstb vrefp vrefn vcm selftest_switch

* TIA
* An ideal amplifier holds we at vcm and drives vt, so the Rf units carry the test current as on chip.
etia vt 0 vcm we 1e7

.control
set num_threads=1
save v(we) v(vt) v(tsta) v(tstb)

* TEST_POL HIGH, +5 UA INTO WE
op
let ratio = (1.3 - v(we))/(v(we) - v(vt))
let ratio_error = 100*(ratio/2 - 1)
let resistor_error = 50*(v(tstb) - v(tsta))/(v(we) - v(vt)) - 100
let far_switch = 1e3*(1.3 - v(tstb))
let we_switch = 1e3*(v(tsta) - v(we))
echo "vt_v = $&v(vt)"
echo "far_switch_mv = $&far_switch"
echo "we_switch_mv = $&we_switch"
echo "resistor_error_pct = $&resistor_error"
echo "ratio_error_pct = $&ratio_error"

* TEST_POL LOW, -5 UA FROM WE
alter vtest_pol dc = 0
op
let ratio = (0.5 - v(we))/(v(we) - v(vt))
let ratio_error = 100*(ratio/2 - 1)
let resistor_error = 50*(v(tstb) - v(tsta))/(v(we) - v(vt)) - 100
let far_switch = 1e3*(v(tstb) - 0.5)
let we_switch = 1e3*(v(we) - v(tsta))
echo "vt_v = $&v(vt)"
echo "far_switch_mv = $&far_switch"
echo "we_switch_mv = $&we_switch"
echo "resistor_error_pct = $&resistor_error"
echo "ratio_error_pct = $&ratio_error"
.endc

.end
