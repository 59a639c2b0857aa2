* mixer gate on-resistance

.include circuits/mixer.spice

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* GATES UNDER TEST
* Gates 1 and 2 close in the lo instance, gates 3 and 4 in the lob instance. Each output sinks
* 10 uA, more than the largest Rmix current, while both inputs follow vsig.
vsig sig 0 0.9
vin1 sig in1 0
vin2 sig in2 0
xlo in1 in2 out1 out2 vdd vss vss vdd vss vdd mixer
isink1 out1 0 10u
isink2 out2 0 10u
vin3 sig in3 0
vin4 sig in4 0
xlob in3 in4 out4 out3 vss vdd vdd vss vss vdd mixer
isink3 out3 0 10u
isink4 out4 0 10u

.control
set num_threads=1
save v(in1) v(in2) v(in3) v(in4) v(out1) v(out2) v(out3) v(out4)
dc vsig 0.7 1.1 0.01

let ron1 = (v(in1) - v(out1)) / 10u
let ron2 = (v(in2) - v(out2)) / 10u
let ron3 = (v(in3) - v(out3)) / 10u
let ron4 = (v(in4) - v(out4)) / 10u

* LARGEST RON
let high12 = (ron1 + ron2 + abs(ron1 - ron2)) / 2
let high34 = (ron3 + ron4 + abs(ron3 - ron4)) / 2
let high = (high12 + high34 + abs(high12 - high34)) / 2
let ron_max = vecmax(high)
echo "ron_max_ohm = $&ron_max"

* SPREAD BETWEEN GATES
let low12 = (ron1 + ron2 - abs(ron1 - ron2)) / 2
let low34 = (ron3 + ron4 - abs(ron3 - ron4)) / 2
let low = (low12 + low34 - abs(low12 - low34)) / 2
let spread = vecmax(high - low)
echo "ron_spread_ohm = $&spread"
.endc

.end
