kit = "sky130A"

[[cells]]
name = "sample_ptap"
kind = "tap"
doping = "p"
length = 0.41
