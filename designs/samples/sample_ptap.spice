* sample_ptap: a substrate p-tap
.subckt sample_ptap VSS
.ends sample_ptap
