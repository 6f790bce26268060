* Diode-connected pairs of {model} on the mismatch models
{library}
.option seed={seed}
.temp {temp}

* PAIRS, each device with its own current source and mismatch draw
{devices}

.control
set filetype=binary
{saves}
op
write pairs.raw
quit
.endc
.end
