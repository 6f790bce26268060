kind = "analog"
kit = "sky130"

[[corner]]
name = "ff_high"
process = "ff"
vdd = 1.32
temp = 27
