kit = "sky130A"

[[cell]]
name = "sample_rnd_w0p42_l8p4_s4"
kind = "resistor"
w = 0.42
l = 8.4
segments = 4

[[cell]]
name = "sample_rnd_w0p42_l8p38_s4"
kind = "resistor"
w = 0.42
l = 8.38
segments = 4
