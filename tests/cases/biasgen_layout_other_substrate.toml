# refused: the block's p-tap ring, the substrate, is on gnd, while R1's body is on vss in the topology
kit = "sky130A"
name = "biasgen"
ports = ["vdd", "vss", "iout"]
tracks = 10
rings = { p = "gnd", n = "vdd" }

[[part]]
name = "R1"
devices = ["R1"]
segments = 1
head_rows = 3
at = [0, 0]

[[net]]
name = "vss"
pins = ["R1.vss"]
