* sample_nfet_w5_l4: one nfet_01v8_lvt finger, its body on a substrate p-tap
.subckt sample_nfet_w5_l4 D G S B
X0 D G S B sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
.ends sample_nfet_w5_l4
