* bias generator: a beta multiplier in weak inversion with a start-up that shuts off
.subckt biasgen vdd vss iout

* CORE
XPA ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt l={l_mirror} units={n_pa}
XPB pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt l={l_mirror} units={n_pb}
XM1 ng ng vss vss sky130_fd_pr__nfet_01v8_lvt l={l_pair} units={n_m1}
XM2 pg ng rs vss sky130_fd_pr__nfet_01v8_lvt l={l_pair} units={n_m2}
XR1 rs vss vss sky130_fd_pr__res_generic_nd w={w_r1} l={l_r1}

* OUTPUT, a copy of M2 on its source
XMO iout ng rs vss sky130_fd_pr__nfet_01v8_lvt l={l_output} units={n_mo}

* START-UP
XSK s pg vdd vdd sky130_fd_pr__pfet_01v8_lvt l={l_sense} units={n_sk}
XSD1 s vdd s1 vss sky130_fd_pr__nfet_01v8_lvt l={l_bleed} units={n_sd}
XSD2 s1 vdd s2 vss sky130_fd_pr__nfet_01v8_lvt l={l_bleed} units={n_sd}
XSD3 s2 vdd s3 vss sky130_fd_pr__nfet_01v8_lvt l={l_bleed} units={n_sd}
XSD4 s3 vdd vss vss sky130_fd_pr__nfet_01v8_lvt l={l_bleed} units={n_sd}
XSU ng s vdd vdd sky130_fd_pr__pfet_01v8_lvt l={l_inject} units={n_su}
.ends biasgen
