kit = "sky130A"

[[cell]]
name = "sample_ptap"
kind = "tap"
doping = "p"
length = 0.41

[[cell]]
name = "sample_ptap"
kind = "tap"
doping = "p"
length = 1.0
