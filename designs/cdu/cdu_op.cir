* cdu first-cut operating points
* The corner library line and .temp are written above this body by cdu_op.sh.
vn vn 0 0.6
vp vp 0 -0.5

* ID-set points, the gate servo holds the drain at vn or vp
ims 0 dms 30u
ems gms 0 dms vn 1000
xms dms gms 0 0 sky130_fd_pr__nfet_01v8_lvt L=8 W=3.9 nf=2 m=4
imi dmi 0 60u
emi gmi 0 dmi vp 1000
xmi dmi gmi 0 0 sky130_fd_pr__pfet_01v8_lvt L=2 W=12 nf=2 m=12
ipb dpb 0 10u
epb gpb 0 dpb vp 1000
xpb dpb gpb 0 0 sky130_fd_pr__pfet_01v8_lvt L=2 W=12 nf=2 m=2

* reference points for the hand calculation, fixed gate voltage
vgn gnr 0 0.75
xnr vn gnr 0 0 sky130_fd_pr__nfet_01v8_lvt L=8 W=3.9 nf=2 m=4
vgp gpr 0 -0.70
xpr vp gpr 0 0 sky130_fd_pr__pfet_01v8_lvt L=2 W=12 nf=2 m=2

.control
op
show m.xms.msky130_fd_pr__nfet_01v8_lvt m.xnr.msky130_fd_pr__nfet_01v8_lvt : id vgs vds vth vdsat gm gmbs gds
show m.xmi.msky130_fd_pr__pfet_01v8_lvt m.xpb.msky130_fd_pr__pfet_01v8_lvt m.xpr.msky130_fd_pr__pfet_01v8_lvt : id vgs vds vth vdsat gm gmbs gds
.endc
.end
