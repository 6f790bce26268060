kit = "sky130A"
name = "block_unknown_key"
ports = ["VDD", "VSS", "G", "DA", "DB"]
tracks = 5
channels = 2
rings = { p = "VSS", n = "VDD" }

[[part]]
name = "pair"
group = "pair.toml"
at = [0, 0]

[[part]]
name = "load"
device = { device = "pfet_01v8_lvt", w = 2.0, l = 1.0, drain = "DA", gate = "DB", source = "VDD", ring = "VDD" }
at = [0, 1]
exits = "bottom"

[[net]]
name = "DA"
pins = ["pair.DA", "load.DA"]

[[net]]
name = "DB"
pins = ["pair.DB", "load.DB"]

[[net]]
name = "G"
pins = ["pair.G"]

[[net]]
name = "VSS"
pins = ["pair.VSS", "load.VSS"]

[[net]]
name = "VDD"
pins = ["load.VDD"]
