kit = "sky130A"

[[cell]]
name = "sample_nfet_w0p42_l0p35"
kind = "finger"
device = "nfet_01v8_lvt"
w = 0.42
l = 0.35

[[cell]]
name = "sample_nfet_w0p42_l0p34"
kind = "finger"
device = "nfet_01v8_lvt"
w = 0.42
l = 0.34
