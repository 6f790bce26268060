* class-AB buffer: folded nfet and pfet DFVF input stages, a floating class-AB pair, push-pull output
* Sizes are symbolic. {n_X} is the unit count of device X and {l_ROLE} the length of its role.
* hunt netlist buffer writes each device as that many unit instances.
.subckt buffer vdd vss agnd ibias z w

* PFET BIAS LINE FROM IBIAS
XMPB ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt l={l_source} units={n_mpb}
XMIN nb ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt l={l_source} units={n_min}
XMIX x ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt l={l_source} units={n_mix}
XMPA a ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt l={l_source} units={n_mpa}
XMBNI vbn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt l={l_source} units={n_mbni}

* NFET BIAS LINE
XMNB nb nb vss vss sky130_fd_pr__nfet_01v8_lvt l={l_bias} units={n_mnb}
XMIXP xp nb vss vss sky130_fd_pr__nfet_01v8_lvt l={l_bias} units={n_mixp}
XMNA b nb vss vss sky130_fd_pr__nfet_01v8_lvt l={l_bias} units={n_mna}
XMWIP wp nb vss vss sky130_fd_pr__nfet_01v8_lvt l={l_bias} units={n_mwip}

* MAIN STAGE, folded nfet DFVF in the well wn
XM1 x w y wn sky130_fd_pr__nfet_01v8_lvt l={l_input_n} units={n_m1}
XM3 a z y wn sky130_fd_pr__nfet_01v8_lvt l={l_input_z} units={n_m3}
XM2 y x vdd vdd sky130_fd_pr__pfet_01v8_lvt l={l_feedback_p} units={n_m2}
XMY y nb vss vss sky130_fd_pr__nfet_01v8_lvt l={l_bias} units={n_my}

* well of the main stage: one diode drop above Y, fed from the bias line
XMWD wn wn y y sky130_fd_pr__nfet_01v8_lvt l={l_well_n} units={n_mwd}
XMWI wn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt l={l_source} units={n_mwi}

* COMPLEMENTARY STAGE, folded pfet DFVF in the n-well wp
XM1P xp w yp wp sky130_fd_pr__pfet_01v8_lvt l={l_input_p} units={n_m1p}
XM3P b z yp wp sky130_fd_pr__pfet_01v8_lvt l={l_input_p} units={n_m3p}
XM2P yp xp vss vss sky130_fd_pr__nfet_01v8_lvt l={l_feedback_n} units={n_m2p}
XMYP yp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt l={l_source} units={n_myp}

* well of the complementary stage: one diode drop below YP
XMWDP wp wp yp yp sky130_fd_pr__pfet_01v8_lvt l={l_well_p} units={n_mwdp}

* CLASS-AB CONTROL, a floating pair between A and B biased by translinear stacks
* The pfet loop runs far below the nfet loop, so the nfet loop sets the quiescent current. MCP conducts
* once A rises, which lets the pull-down sink where the pfet stage has no headroom.
XMCN a vbn b b sky130_fd_pr__nfet_01v8_lvt l={l_control_n} units={n_mcn}
XMCP b vbp a a sky130_fd_pr__pfet_01v8_lvt l={l_control_p} units={n_mcp}
XMBP1 bp_mid bp_mid vdd vdd sky130_fd_pr__pfet_01v8_lvt l={l_output_p} units={n_mbp1}
XMBP2 vbp vbp bp_mid bp_mid sky130_fd_pr__pfet_01v8_lvt l={l_control_p} units={n_mbp2}
XMBPI vbp nb vss vss sky130_fd_pr__nfet_01v8_lvt l={l_bias} units={n_mbpi}
XMBN1 bn_mid bn_mid vss vss sky130_fd_pr__nfet_01v8_lvt l={l_output_n} units={n_mbn1}
XMBN2 vbn vbn bn_mid bn_mid sky130_fd_pr__nfet_01v8_lvt l={l_control_n} units={n_mcn}

* OUTPUT
XMPO w a vdd vdd sky130_fd_pr__pfet_01v8_lvt l={l_output_p} units={n_mpo}
XMNO w b vss vss sky130_fd_pr__nfet_01v8_lvt l={l_output_n} units={n_mno}
XCCA a w sky130_fd_pr__cap_mim_m3_1 w={w_cc} l={w_cc}
XCCB b w sky130_fd_pr__cap_mim_m3_1 w={w_cc} l={w_cc}
.ends buffer
