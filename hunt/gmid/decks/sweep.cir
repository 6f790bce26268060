* gm/ID sweep of {model} at {corner}
{library}
.temp {temp}

* BIAS
vg g 0 0
vd d 0 0
vb b 0 0

* DEVICES
{devices}

.control
set filetype=binary
set appendwrite
{saves}
{sweeps}
quit
.endc
.end
