* buffer small signal: Vw/Vz with rl at W, and W's resistance with Z held at AGND
.param supply = {vdd}
.param ibias = 10u
.param rl = 10k

* SUPPLIES AND BIAS
vdd vdd 0 {supply/2}
vss vss 0 {-supply/2}
vag agnd 0 0
iib_v ibias_v vss {ibias}
iib_r ibias_r vss {ibias}

* TWO BUFFERS, one for the transfer and one for the resistance; they share only the ideal supplies
xv vdd vss agnd ibias_v zv w buffer
vz zv 0 dc 0 ac 1
rload w agnd {rl}
xr vdd vss agnd ibias_r zr wr buffer
vzr zr 0 0
iw 0 wr dc 0 ac 1

.control
ac dec 40 1e4 1e10
let gain = abs(v(w))
let beta = real(v(w)[0])
let rout_w = abs(v(wr)[0])
let edge = gain[0] / sqrt(2)
meas ac bw_v when gain=edge fall=1
print beta bw_v rout_w
.endc
.end
