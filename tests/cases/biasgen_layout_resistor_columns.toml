kit = "sky130A"
name = "biasgen"
ports = ["vdd", "vss", "iout"]
tracks = 10
rings = { p = "vss", n = "vdd" }

[[part]]
name = "R1"
devices = ["R1"]
segments = 4
columns = 2
at = [0, 0]

[[net]]
name = "vss"
pins = ["R1.vss"]
