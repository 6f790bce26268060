* biasgen start-up: both rails ramp from 0 in ramp, IOUT held 0.6 V below VDD
.param supply = {vdd}
.param ramp = 1u
.param window = 60u
.csparam ramp = {ramp}

* SUPPLIES
vdd vdd 0 pwl(0 0 {ramp} {supply/2})
vss vss 0 pwl(0 0 {ramp} {-supply/2})

* GENERATOR
* The hold is clamped at VSS while the supply is under 0.6 V. A fixed 0.6 V source would forward-bias
* the output drains early in the ramp and pull many times IOUT out of the pin.
xdut vdd vss iout biasgen
bhold hold 0 v = max(v(vdd) - 0.6, v(vss))
vout hold iout 0

* The largest step is a thousandth of the ramp, and 0.1 us at least, so settle_us is resolved to 1 us
* after the 1 ms ramp.
.tran 0.1u {ramp + window} 0 {max(0.1u, ramp / 1000)}

.control
save vout#branch
run

* SETTLING
* Comparisons are written gt and ge, because > is output redirection in a control block.
let iout = i(vout)
let count = length(iout)
let final = iout[count - 1]
let outside = abs(iout - final) gt 0.05 * abs(final)
* settled at the sample after the last one outside the band
let after = time[1, count - 1] * outside[0, count - 2]
let settle_us = max(vecmax(after) - ramp, 0) * 1e6
let final_ua = final * 1e6
print final_ua

* A generator left in its zero-current state prints no settle_us.
if final_ua ge 7 and final_ua le 14
  print settle_us
end
.endc
.end
