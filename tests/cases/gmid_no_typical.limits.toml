kind = "analog"
kit = "sky130"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.14
temp = -40
