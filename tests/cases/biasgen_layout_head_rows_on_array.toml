# refused: head_rows belongs to a resistor, and this part is an array of transistors
kit = "sky130A"
name = "biasgen"
ports = ["vdd", "vss", "iout"]
tracks = 10
rings = { p = "vss", n = "vdd" }

[[part]]
name = "mirror"
devices = ["PA", "PB"]
head_rows = 2
at = [0, 0]

[[net]]
name = "vss"
pins = ["mirror.vss"]
