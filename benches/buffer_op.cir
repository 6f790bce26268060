* buffer operating point: Z held at zdc, W unloaded
.param supply = {vdd}
.param ibias = 10u
.param zdc = 0

* SUPPLIES AND BIAS
vdd vdd 0 {supply/2}
vss vss 0 {-supply/2}
vag agnd 0 0
iib ibias vss {ibias}

* BUFFER
xdut vdd vss agnd ibias zz w buffer
vz zz 0 {zdc}

.control
op
let v_w = v(w)
let follow = v(w) - v(zz)
let supply_current = -i(vdd)
let forward_wn = v(xdut.wn) - v(xdut.y)
let forward_wp = v(xdut.yp) - v(xdut.wp)
let v_a = v(xdut.a)
let v_b = v(xdut.b)
let v_y = v(xdut.y)
let v_yp = v(xdut.yp)
let v_x = v(xdut.x)
let v_xp = v(xdut.xp)
print v_w follow supply_current forward_wn forward_wp
print v_a v_b v_y v_yp v_x v_xp

* OUTPUT AND WELL CURRENTS
* Units are saved by index up to 200, the runner's limit for this deck, because a deck cannot test
* whether a device exists without an error. The second op keeps only the units found, and the runner sums them.
foreach device xmpo xm1p xm3p
  let index = 1
  while index <= 200
    set unit = "@m.xdut.{$device}_{$&index}.msky130_fd_pr__pfet_01v8_lvt"
    save {$unit}[id] {$unit}[ibs] {$unit}[ibd]
    let index = index + 1
  end
end
foreach device xm1 xm3
  let index = 1
  while index <= 200
    set unit = "@m.xdut.{$device}_{$&index}.msky130_fd_pr__nfet_01v8_lvt"
    save {$unit}[ibs] {$unit}[ibd]
    let index = index + 1
  end
end
op
remzerovec
print all
.endc
.end
