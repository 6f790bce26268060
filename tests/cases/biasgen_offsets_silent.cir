* biasgen offsets deck that prints no output current
{library}
.temp {temp}
.options reltol=1e-7 abstol=1e-15 vntol=1e-9

* SUPPLIES, shared by every copy
vdd vdd 0 {half}
vss vss 0 -{half}

* GENERATORS
{subckts}
* COPIES, each output held 0.6 V below VDD
{copies}

.control
op
print v(vdd)
.endc
.end
