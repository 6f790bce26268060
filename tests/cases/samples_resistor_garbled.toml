kit = "sky130A"

[[cell]]
name = "sample_rnd_w0p42_l2p1_s1"
kind = "resistor"
w = 0.42
l = 2.1
segments = 1

[[cell]]
name = "sample_rnd_w0p42_l8p4_s4"
kind = "resistor"
w = 0.42
l = 8.4
segments = "four"
