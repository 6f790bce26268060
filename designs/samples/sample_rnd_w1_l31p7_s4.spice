* sample_rnd_w1_l31p7_s4: the bias generator's R1 in four segments in series, its body on the ring
.subckt sample_rnd_w1_l31p7_s4 A B VSS
X0 A B VSS sky130_fd_pr__res_generic_nd w=1 l=31.7
.ends sample_rnd_w1_l31p7_s4
