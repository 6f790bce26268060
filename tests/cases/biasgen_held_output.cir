* biasgen operating point: IOUT sunk from a node held a fixed level above VSS, so that the output's VDS stays put
.param supply = {vdd}
.param level = 0.54

* SUPPLIES
vdd vdd 0 {supply/2}
vss vss 0 {-supply/2}

* GENERATOR
xdut vdd vss iout biasgen
vhold iout vss {level}

.control
op
let iref_ua = -i(vhold) * 1e6
print iref_ua
.endc
.end
