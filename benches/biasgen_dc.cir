* biasgen operating point: IOUT sunk from a node held 0.6 V below VDD
.param supply = {vdd}

* SUPPLIES
vdd vdd 0 {supply/2}
vss vss 0 {-supply/2}

* GENERATOR
xdut vdd vss iout biasgen
vout vdd iout 0.6

.control
op
let iref_ua = i(vout) * 1e6
let idd_ua = -i(vdd) * 1e6 - iref_ua
print iref_ua idd_ua
.endc
.end
