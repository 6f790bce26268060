* sample_rnd_w1_l31p7_s1_h3: the bias generator's R1 as one straight segment between shorted dummies,
* three rows of contacts in each head, its body on the ring
.subckt sample_rnd_w1_l31p7_s1_h3 A B VSS
X0 A B VSS sky130_fd_pr__res_generic_nd w=1 l=31.7
.ends sample_rnd_w1_l31p7_s1_h3
