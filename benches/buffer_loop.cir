* buffer loop by Tian's method at the input followers' gates, with a load at W
.param supply = {vdd}
.param ibias = 10u
.param rl = 1e12
.param rs = 1
.param cs = 1e-21

* SUPPLIES AND BIAS
vdd vdd 0 {supply/2}
vss vss 0 {-supply/2}
vag agnd 0 0
iib ibias vss {ibias}

* BUFFER, probe view
xdut vdd vss agnd ibias zz w buffer
vz zz 0 0

* LOADS: rl to AGND, and rs in series with cs
rload w agnd {rl}
rseries w wx {rs}
cseries wx agnd {cs}

.control
alter @v.xdut.vloop_m1[acmag]=1
ac dec 40 1e4 1e10
let vx1 = v(xdut.wf)
let ix1 = i(v.xdut.vloop_m1)
set first = $curplot
alter @v.xdut.vloop_m1[acmag]=0
alter @i.xdut.iloop_m1[acmag]=1
ac dec 40 1e4 1e10
let vx2 = v(xdut.wf)
let ix2 = i(v.xdut.vloop_m1)
let loop = -1/(1-1/(2*({$first}.ix1*vx2-{$first}.vx1*ix2)+{$first}.vx1+ix2))
let gain = abs(loop)
let angle = 180/pi*cph(loop)
let t0 = gain[0]
meas ac fu_w when gain=1 fall=1
meas ac phase_w find angle when gain=1 fall=1
let pm_w = 180 + phase_w - 360 * ceil(phase_w / 360)
print t0 fu_w pm_w
.endc
.end
