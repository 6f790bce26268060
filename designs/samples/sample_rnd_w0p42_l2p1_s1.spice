* sample_rnd_w0p42_l2p1_s1: one n-diffusion resistor segment at the kit's least W and L, its body on the ring
.subckt sample_rnd_w0p42_l2p1_s1 A B VSS
X0 A B VSS sky130_fd_pr__res_generic_nd w=0.42 l=2.1
.ends sample_rnd_w0p42_l2p1_s1
