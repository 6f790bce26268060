* sample_nfet_w0p42_l0p35: one nfet_01v8_lvt finger, its body on a substrate p-tap
.subckt sample_nfet_w0p42_l0p35 D G S B
X0 D G S B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1
.ends sample_nfet_w0p42_l0p35
