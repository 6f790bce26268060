* sample_pring: a p-tap guard ring on the substrate
.subckt sample_pring VSS
.ends sample_pring
