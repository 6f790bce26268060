* buffer voltage transfer: Z driven, W loaded by rl to AGND
.param supply = {vdd}
.param ibias = 10u
.param rl = 10k

* SUPPLIES AND BIAS
vdd vdd 0 {supply/2}
vss vss 0 {-supply/2}
vag agnd 0 0
iib ibias vss {ibias}

* BUFFER
xdut vdd vss agnd ibias zz w buffer
vz zz 0 dc 0 ac 1
rload w agnd {rl}

.control
ac dec 40 1e4 1e10
let gain = abs(v(w))
let beta = real(v(w)[0])
let edge = gain[0] / sqrt(2)
meas ac bw_v when gain=edge fall=1
print beta bw_v
.endc
.end
