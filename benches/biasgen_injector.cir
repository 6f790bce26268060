* biasgen start-up injector: its current once the core runs, output held 0.6 V below VDD
.param supply = {vdd}

* SUPPLIES
vdd vdd 0 {supply/2}
vss vss 0 {-supply/2}

* GENERATOR
xdut vdd vss iout biasgen
vout vdd iout 0.6

.control
save @m.xdut.xsu_1.msky130_fd_pr__pfet_01v8_lvt[id]
op
let su_na = abs(@m.xdut.xsu_1.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9
print su_na
.endc
.end
