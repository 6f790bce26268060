kit = "sky130A"
name = "tail_pair"
device = "nfet_01v8_lvt"
finger_w = 1.0
l = 0.5
fingers = 2
rows = 1
pattern = "common-centroid"
ring = "VSS"
ports = ["VSS", "TAIL", "INP", "INN", "OUTP", "OUTN"]

[[devices]]
name = "M1"
units = 2
drain = "OUTN"
gate = "INP"
source = "TAIL"

[[devices]]
name = "M2"
units = 2
drain = "OUTP"
gate = "INN"
source = "TAIL"
