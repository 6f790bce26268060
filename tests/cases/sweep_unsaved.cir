* gm/ID sweep of {model} at {corner}, measuring without saving the device quantities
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
save all
{sweeps}
quit
.endc
.end
