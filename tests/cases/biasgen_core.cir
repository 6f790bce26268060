* generator core: the voltage across the resistor, output held 0.6 V below VDD
.param supply = {vdd}
vdd vdd 0 {supply/2}
vss vss 0 {-supply/2}
xdut vdd vss iout biasgen
vout vdd iout 0.6

.control
op
let v_r1 = v(xdut.rs) - v(vss)
print v_r1
.endc
.end
