* A stand-in with the unit's ports: P's current reaches Z through a resistor, N's leaves it
.subckt cdu vdd vss agnd ibias p n z
rp p z 10
rn n agnd 10
en z_n agnd n agnd -1
rz z_n z 10
rb ibias agnd 1k
.ends cdu
