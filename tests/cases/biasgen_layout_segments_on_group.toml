kit = "sky130A"
name = "biasgen"
ports = ["vdd", "vss", "iout"]
tracks = 10
rings = { p = "vss", n = "vdd" }

[[part]]
name = "mirror"
group = "sample_pair.toml"
segments = 2
at = [0, 0]

[[net]]
name = "vss"
pins = ["mirror.VSS"]
