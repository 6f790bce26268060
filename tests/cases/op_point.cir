* operating point of both lvt devices, for the table lookup test
{library}
.temp {temp}

* NFET
vgn gn 0 {vgs_n}
vdn dn 0 {vds}
vbn bn 0 {vb_n}
xn dn gn 0 bn sky130_fd_pr__nfet_01v8_lvt w=4 l={l} nf=2

* PFET, source at 0 and every other terminal below it
vgp gp 0 {vg_p}
vdp dp 0 {vd_p}
vbp bp 0 {vb_p}
xp dp gp 0 bp sky130_fd_pr__pfet_01v8_lvt w=4 l={l} nf=2

.control
op
print i(vdn) i(vdp)
print @m.xn.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xn.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xn.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xn.msky130_fd_pr__nfet_01v8_lvt[gmbs]
print @m.xp.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xp.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xp.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xp.msky130_fd_pr__pfet_01v8_lvt[gmbs]
quit
.endc
.end
