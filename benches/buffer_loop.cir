* buffer loop by Tian's method at the input followers' gates: W open, W loaded by rl, and rs in series with cs
.param supply = {vdd}
.param ibias = 10u
.param rl = 10k
.param rs = 6k
.param cs = 25p

* SUPPLIES AND BIAS
vdd vdd 0 {supply/2}
vss vss 0 {-supply/2}
vag agnd 0 0
iib_open ibias_open vss {ibias}
iib_load ibias_load vss {ibias}
iib_series ibias_series vss {ibias}

* THREE BUFFERS, probe view, one a load; they share only the ideal supplies
xopen vdd vss agnd ibias_open zz w_open buffer
xload vdd vss agnd ibias_load zz w_load buffer
xseries vdd vss agnd ibias_series zz w_series buffer
vz zz 0 0
rload w_load agnd {rl}
rseries w_series wx {rs}
cseries wx agnd {cs}

.control
foreach load open load series
  alter @v.x{$load}.vloop_m1[acmag]=1
end
ac dec 40 1e4 1e10
set first = $curplot
foreach load open load series
  alter @v.x{$load}.vloop_m1[acmag]=0
  alter @i.x{$load}.iloop_m1[acmag]=1
end
ac dec 40 1e4 1e10
foreach load open load series
  let vx1 = {$first}.v(x{$load}.wf)
  let ix1 = {$first}.i(v.x{$load}.vloop_m1)
  let vx2 = v(x{$load}.wf)
  let ix2 = i(v.x{$load}.vloop_m1)
  let loop = -1/(1-1/(2*(ix1*vx2-vx1*ix2)+vx1+ix2))
  let gain = abs(loop)
  let angle = 180/pi*cph(loop)
  let t0_{$load} = gain[0]
  meas ac fu_{$load} when gain=1 fall=1
  meas ac phase_{$load} find angle when gain=1 fall=1
  let pm_{$load} = 180 + phase_{$load} - 360 * ceil(phase_{$load} / 360)
  print t0_{$load} fu_{$load} pm_{$load}
end
.endc
.end
