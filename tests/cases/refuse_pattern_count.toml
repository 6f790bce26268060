kit = "sky130A"
name = "pair"
device = "nfet_01v8_lvt"
finger_w = 2.0
l = 1.0
fingers = 2
rows = 2
pattern = ["ABA", "BAA"]
ring = "VSS"
ports = ["VSS", "G", "DA", "DB"]

[[devices]]
name = "MA"
units = 2
drain = "DA"
gate = "G"
source = "VSS"

[[devices]]
name = "MB"
units = 2
drain = "DB"
gate = "G"
source = "VSS"
