* buffer output resistance at W, Z held at AGND
.param supply = {vdd}
.param ibias = 10u

* SUPPLIES AND BIAS
vdd vdd 0 {supply/2}
vss vss 0 {-supply/2}
vag agnd 0 0
iib ibias vss {ibias}

* BUFFER
xdut vdd vss agnd ibias zz w buffer
vz zz 0 0
iw 0 w dc 0 ac 1

.control
ac lin 1 1e4 1e4
let rout_w = abs(v(w))
print rout_w
.endc
.end
