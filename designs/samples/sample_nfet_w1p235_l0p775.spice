* sample_nfet_w1p235_l0p775: one nfet_01v8_lvt finger, its body on a substrate p-tap
.subckt sample_nfet_w1p235_l0p775 D G S B
X0 D G S B sky130_fd_pr__nfet_01v8_lvt w=1.235 l=0.775 nf=1
.ends sample_nfet_w1p235_l0p775
