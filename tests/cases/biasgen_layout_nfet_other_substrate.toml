# refused: the block's p-tap ring, the substrate, is on gnd, while the pair's bulk is on vss in the topology
kit = "sky130A"
name = "biasgen"
ports = ["vdd", "gnd", "iout"]
tracks = 10
rings = { p = "gnd", n = "vdd" }

[[part]]
name = "pair"
devices = ["M1", "M2", "MO"]
columns = 20
at = [0, 0]

[[net]]
name = "iout"
pins = ["pair.iout"]
