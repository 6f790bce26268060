* sample_ntap: an n-tap in its n-well, and a substrate p-tap
.subckt sample_ntap VDD VSS
.ends sample_ntap
