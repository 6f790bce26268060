kit = "sky130A"

[[cell]]
name = "sample_rnd_w0p42_l8p41_s2"
kind = "resistor"
w = 0.42
l = 8.41
segments = 2

[[cell]]
name = "sample_rnd_w0p42_l8p405_s2"
kind = "resistor"
w = 0.42
l = 8.405
segments = 2
