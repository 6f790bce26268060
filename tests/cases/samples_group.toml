kit = "sky130A"
groups = ["pair.toml"]

[[cell]]
name = "sample_ptap"
kind = "tap"
doping = "p"
length = 0.41
