* cdu alpha over mismatch samples, each copy of the unit with its own draws
{library}
.temp {temp}
.option seed={seed}
.option klu

* SUPPLIES, shared by every copy
vdd vdd 0 {half}
vss vss 0 -{half}
vag agnd 0 0

* COPIES, each with its own bias, Z held at AGND and an AC current into P, then into N
{copies}

.control
op
ac lin 1 1e4 1e4
{alpha_p}
{swap}
ac lin 1 1e4 1e4
.endc
.end
