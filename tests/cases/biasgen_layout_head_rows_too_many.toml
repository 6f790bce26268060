# refused: a head of R1 with more rows of contacts than the primitive takes
kit = "sky130A"
name = "biasgen"
ports = ["vdd", "vss", "iout"]
tracks = 10
rings = { p = "vss", n = "vdd" }

[[part]]
name = "R1"
devices = ["R1"]
segments = 1
head_rows = 5
at = [0, 0]

[[net]]
name = "vss"
pins = ["R1.vss"]
