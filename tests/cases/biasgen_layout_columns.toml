kit = "sky130A"
name = "biasgen"
ports = ["vdd", "vss", "iout"]
tracks = 10
rings = { p = "vss", n = "vdd" }

[[part]]
name = "pair"
devices = ["M1", "M2", "MO"]
columns = 24
at = [0, 0]

[[net]]
name = "vss"
pins = ["pair.vss"]
