* sample_vias: via stacks from li1 to met1, met2 and met3, each its own net
.subckt sample_vias M1 M2 M3
.ends sample_vias
