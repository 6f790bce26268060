* Pelgrom pairs of {model}
{library}
.option seed={seed}
.temp {temp}

* BIAS
vg g 0 {vgs}
vd d 0 {vds}

* PAIRS, each device with its own mismatch draw
{devices}

.control
set filetype=binary
{saves}
op
write mismatch.raw
quit
.endc
.end
