* sample_nring: an n-tap guard ring in its n-well, and a substrate p-tap
.subckt sample_nring VDD VSS
.ends sample_nring
