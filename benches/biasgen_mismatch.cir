* biasgen output over mismatch samples, each copy of the generator with its own draws
{library}
.temp {temp}
.option seed={seed}

* SUPPLIES, shared by every copy
vdd vdd 0 {half}
vss vss 0 -{half}

* COPIES, each output held 0.6 V below VDD
{copies}

.control
op
{prints}
.endc
.end
