* n-diffusion resistor of the generator, 0.1 V across it
.param supply = {vdd}
.param w = 1
.param l = 41.8
xr a 0 0 sky130_fd_pr__res_generic_nd w={w} l={l}
va a 0 0.1

.control
op
let ohms = -0.1 / i(va)
print ohms
.endc
.end
