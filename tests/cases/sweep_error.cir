* gm/ID sweep of {model} at {corner}, with a sweep of a source that is not in the circuit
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
dc vmissing 0 1 0.1
{sweeps}
quit
.endc
.end
