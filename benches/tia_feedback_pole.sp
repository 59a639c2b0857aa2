* tia_feedback: the Rf Cf pole of the feedback admittance between we and vt
.include circuits/tia_feedback.spice

* DRIVE
* vt and both test ends sit on AC grounds at vcm, so the current into vt is the we to vt admittance alone.
vvss vss 0 0
vvt vt 0 0.9
vwe we 0 dc 0.9 ac 1
vtsta tsta 0 0.9
vtstb tstb 0 0.9
xdut we vt tsta tstb vss tia_feedback

.control
set num_threads=1
save i(vvt)
ac dec 200 100k 20meg

let admittance_deg = 180/pi*cph(i(vvt))
let conductance = real(i(vvt))
let susceptance = imag(i(vvt))
meas ac pole when admittance_deg=45
meas ac conductance_low find conductance at=100k
meas ac susceptance_low find susceptance at=100k
let pole_mhz = pole/1e6
let rf_kohm = 1e-3/conductance_low
let cf_pf = 1e12*susceptance_low/(2*pi*100e3)
echo "rf_kohm = $&rf_kohm"
echo "cf_pf = $&cf_pf"
echo "pole_mhz = $&pole_mhz"
.endc

.end
