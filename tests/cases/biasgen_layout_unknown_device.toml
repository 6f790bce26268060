kit = "sky130A"
name = "biasgen"
ports = ["vdd", "vss", "iout"]
tracks = 10
rings = { p = "vss", n = "vdd" }

[[part]]
name = "mirror"
devices = ["PA", "PX"]
at = [0, 0]

[[net]]
name = "vdd"
pins = ["mirror.vdd"]
