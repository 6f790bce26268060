* buffer step: Z steps by 50 mV, W carries the all-pass load of rs in series with cs
.param supply = {vdd}
.param ibias = 10u
.param rs = 6k
.param cs = 25p
.param step = 50m

* SUPPLIES AND BIAS
vdd vdd 0 {supply/2}
vss vss 0 {-supply/2}
vag agnd 0 0
iib ibias vss {ibias}

* BUFFER
xdut vdd vss agnd ibias zz w buffer
vz zz 0 pulse(0 {step} 100n 1n 1n 10u 20u)
rseries w wx {rs}
cseries wx agnd {cs}

.control
tran 1n 0.6u
meas tran w_before avg v(w) from=50n to=100n
meas tran w_after avg v(w) from=0.5u to=0.6u
meas tran z_before avg v(zz) from=50n to=100n
meas tran z_after avg v(zz) from=0.5u to=0.6u
meas tran w_peak max v(w) from=100n to=0.6u
meas tran t_peak max_at v(w) from=100n to=0.6u
meas tran w_dip min v(w) from=t_peak to=0.6u
let swing = w_after - w_before
let step_gain = swing / (z_after - z_before)
let overshoot = (w_peak - w_after) / swing
let ringing = (w_after - w_dip) / swing
let band = 0.01 * swing
meas tran step_settle when v(w)=w_after-band rise=1
let step_settle = step_settle - 100n
print step_gain overshoot ringing step_settle
.endc
.end
