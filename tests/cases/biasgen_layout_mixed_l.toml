kit = "sky130A"
name = "biasgen"
ports = ["vdd", "vss", "iout"]
tracks = 10
rings = { p = "vss", n = "vdd" }

[[part]]
name = "start"
devices = ["SK", "SU"]
at = [0, 0]

[[net]]
name = "vdd"
pins = ["start.vdd"]
