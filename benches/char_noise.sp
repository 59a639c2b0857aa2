Giamix characterisation: TIA input noise from .noise, closed on the 22 kOhm sample
.include circuits/bias.spice
.include circuits/tia_opamp.spice
.include circuits/tia_feedback.spice

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vpd pd 0 0
vvcm vcm 0 0.9
btemp temperature 0 v=temper
rtemp temperature 0 1k

* TIA ON THE SAMPLE
xbias vdd 0 pd ib_tia ib_int1 ib_int2 ib_cmp bias
xload_int1 ib_int1 ib_int1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_int2 ib_int2 ib_int2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_cmp ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtia vdd 0 pd ib_tia vcm we vt tia_opamp
xfeedback we vt tsta tstb 0 tia_feedback
vtstb tstb 0 0.9
ctsta tsta 0 20f
cwe we 0 150f
cvt vt 0 120f
rin vt vcm 10k
rmix vt vcm 50k
vce ce 0 dc 0.9 ac 1
rsample ce we 22000

* FEEDBACK NETWORK ON AN IDEAL AMPLIFIER
* The network's own noise, apart from the op-amp's, because .noise names its resistors by the
* view (schematic or extracted) and cannot be summed by name in the deck.
xfb_feedback fb_we fb_vt fb_tsta fb_tstb 0 tia_feedback
efb fb_vt vcm vcm fb_we 1e7
vfb_tstb fb_tstb 0 0.9
cfb_tsta fb_tsta 0 20f
ifb vcm fb_we dc 5u ac 1

.control
set num_threads=1
set numdgt=12

* FEEDBACK NETWORK VALUES
* 5 uA through Rf at DC, then Rf || Cf from the AC response at 1 MHz
op
let rf = (v(fb_we) - v(fb_vt)) / 5u
let kelvin_temperature = v(temperature) + 273.15
set values = $curplot
ac lin 1 1meg 1meg
let cf = imag(1 / (v(fb_we) - v(fb_vt))) / (2 * pi * 1e6)
set capacitor = $curplot

* NETWORK NOISE
noise v(fb_vt) ifb dec 20 1k 10meg
setplot previous
let network_density = onoise_spectrum^2
set network = $curplot

* TIA NOISE
noise v(vt) vce dec 20 1k 10meg 1
setplot previous
let rf = {$values}.rf
let cf = {$capacitor}.cf
let four_kt = 4 * boltz * {$values}.kelvin_temperature
let total = onoise_spectrum^2
let sample = onoise_rsample^2
let current_part = {$network}.network_density
let voltage_part = total - sample - current_part

* WEIGHTS
* |Zf|^2 for the current noise at WE and |1 + Zf/Zs|^2 for the op-amp's input voltage noise
let a = 2 * pi * frequency * rf * cf
let zf_real = rf / (1 + a^2)
let zf_imag = -rf * a / (1 + a^2)
let current_weight = zf_real^2 + zf_imag^2
let voltage_weight = (1 + zf_real / 22000)^2 + (zf_imag / 22000)^2

* DENSITIES AT 10 KHZ
* 10 kHz is point 20 of the sweep
let at = 20
let tia_noise_current_a_rthz = sqrt(current_part[at] / current_weight[at])
let tia_noise_voltage_v_rthz = sqrt(voltage_part[at] / voltage_weight[at])
let tia_noise_sample_share_pct = sample[at] / total[at] * 100
let tia_noise_rf_share_pct = current_part[at] / total[at] * 100
let tia_noise_sample_thermal_ratio = sample[at] / (four_kt / 22000 * current_weight[at])
let tia_noise_rf_thermal_ratio = current_part[at] / (four_kt / rf * current_weight[at])

* FIT
* Worst deviation of the two white sources from the two parts together, log-log interpolated at
* 3k, 10k, ... 3 MHz
let fitted = current_weight * tia_noise_current_a_rthz^2 + voltage_weight * tia_noise_voltage_v_rthz^2
let ratio = fitted / (current_part + voltage_part)
let checks = vector(7)
let checks[0] = 3e3
let checks[1] = 10e3
let checks[2] = 30e3
let checks[3] = 100e3
let checks[4] = 300e3
let checks[5] = 1e6
let checks[6] = 3e6
let tia_noise_fit_error_pct = 0
let k = 0
while k < 7
  let place = 20 * log10(checks[k] / 1e3)
  let below = floor(place + 1e-9)
  let step = place - below
  let above = below + 1
  let found = exp((1 - step) * log(ratio[below]) + step * log(ratio[above]))
  let error = abs(found - 1) * 100
  let tia_noise_fit_error_pct = max(tia_noise_fit_error_pct, error)
  let k = k + 1
end
print tia_noise_current_a_rthz tia_noise_voltage_v_rthz tia_noise_fit_error_pct
print tia_noise_sample_share_pct tia_noise_rf_share_pct
print tia_noise_sample_thermal_ratio tia_noise_rf_thermal_ratio
.endc
.end
