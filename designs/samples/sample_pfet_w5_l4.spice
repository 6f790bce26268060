* sample_pfet_w5_l4: one pfet_01v8_lvt finger, its body on an n-tap in its n-well, and a substrate p-tap
.subckt sample_pfet_w5_l4 D G S B VSS
X0 D G S B sky130_fd_pr__pfet_01v8_lvt w=5 l=4 nf=1
.ends sample_pfet_w5_l4
