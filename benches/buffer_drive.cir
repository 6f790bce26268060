* buffer drive: W sources, then sinks, idrive with Z held at -swing, AGND and +swing
.param supply = {vdd}
.param ibias = 10u
.param swing = 0.112
.param idrive = 0

* SUPPLIES AND BIAS
vdd vdd 0 {supply/2}
vss vss 0 {-supply/2}
vag agnd 0 0
iib_low ibias_low vss {ibias}
iib_mid ibias_mid vss {ibias}
iib_high ibias_high vss {ibias}

* THREE BUFFERS, one a level of Z; they share only the ideal supplies
xlow vdd vss agnd ibias_low z_low w_low buffer
xmid vdd vss agnd ibias_mid z_mid w_mid buffer
xhigh vdd vss agnd ibias_high z_high w_high buffer
vz_low z_low 0 {-swing}
vz_mid z_mid 0 0
vz_high z_high 0 {swing}
iload_low w_low agnd {idrive}
iload_mid w_mid agnd {idrive}
iload_high w_high agnd {idrive}

.control
op
foreach level low mid high
  let w_drive_source_{$level} = v(w_{$level}) - v(z_{$level})
  print w_drive_source_{$level}
end
let sink = -@iload_low[dc]
alter iload_low dc = $&sink
alter iload_mid dc = $&sink
alter iload_high dc = $&sink
op
foreach level low mid high
  let w_drive_sink_{$level} = v(w_{$level}) - v(z_{$level})
  print w_drive_sink_{$level}
end
.endc
.end
