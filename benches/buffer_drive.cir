* buffer drive: W sources, then sinks, idrive with Z held at zdc
.param supply = {vdd}
.param ibias = 10u
.param zdc = 0
.param idrive = 0

* SUPPLIES AND BIAS
vdd vdd 0 {supply/2}
vss vss 0 {-supply/2}
vag agnd 0 0
iib ibias vss {ibias}

* BUFFER
xdut vdd vss agnd ibias zz w buffer
vz zz 0 {zdc}
iload w agnd {idrive}

.control
op
let w_drive_source = v(w) - v(zz)
print w_drive_source
alter iload dc = -$&@iload[dc]
op
let w_drive_sink = v(w) - v(zz)
print w_drive_sink
.endc
.end
