block = "buffer"
topology = "designs/buffer/buffer.spice"
ibias = 10e-6                  # A, drawn out of IBIAS
report_ibias = [7e-6, 14e-6]   # the bias generator's range, reported at tt
swing = 0.112                  # V, Z and W either side of AGND in the all-pass
cc_um = 18.0                   # side of each MiM compensation capacitor

# A unit is a kit device of two 2-um fingers. Families set their currents as shares of IBIAS.

[roles.source]
device = "pfet_01v8_lvt"
l = 2.0
gm_id = 12.0                   # at tt, sets the unit current of the whole family
members = {mpb = 1.0, min = 0.25, mix = 0.3, mpa = 0.5, mbni = 0.2, mwi = 0.05, myp = 1.0}

[roles.bias]
device = "nfet_01v8_lvt"
l = 2.0
gm_id = 12.0
members = {mnb = 0.25, mixp = 0.3, mna = 0.5, mbpi = 0.05, mwip = 0.05, my = 1.0}   # fed by min

[roles.input_n]
device = "nfet_01v8_lvt"
l = 0.5
well = "wn"                    # isolated p-well, one diode drop above Y
units = {m1 = 12}

[roles.input_z]
device = "nfet_01v8_lvt"
l = 0.5                        # as M1, so that the two carry equal currents at Z = W
well = "wn"
units = {m3 = 12}

[roles.input_p]
device = "pfet_01v8_lvt"
l = 0.5
well = "wp"                    # own n-well, one diode drop below YP
units = {m1p = 12, m3p = 12}

[roles.feedback_p]
device = "pfet_01v8_lvt"
l = 1.0
units = {m2 = 8}

[roles.feedback_n]
device = "nfet_01v8_lvt"
l = 1.0
units = {m2p = 4}

[roles.well_n]
device = "nfet_01v8_lvt"
l = 0.5
units = {mwd = 2}

[roles.well_p]
device = "pfet_01v8_lvt"
l = 0.5
units = {mwdp = 4}

[roles.control_p]
device = "pfet_01v8_lvt"
l = 1.0
units = {mcp = 8, mbp2 = 8}

[roles.control_n]
device = "nfet_01v8_lvt"
l = 1.0
units = {mcn = 32}

[roles.output_p]
device = "pfet_01v8_lvt"
l = 1.0
units = {mpo = 80, mbp1 = 8}

[roles.output_n]
device = "nfet_01v8_lvt"
l = 1.0
units = {mno = 64, mbn1 = 8}

[budget]
saturation_margin = 0.05       # V above VDS,sat
follow = 5e-3                  # V, W from Z at quiescent
beta = 0.93
load = 10e3                    # ohm to AGND for beta
rw = 270.0
quiescent_spread = 0.2         # the output's quiescent current from its tt value
drive_ratio = 4.0              # W sources and sinks this many times the quiescent current
drive_error = 0.1              # V, W from Z while it does
phase_margin = 45.0
series_r = 6e3                 # the all-pass load, R2 and C2 in series
series_c = 25e-12
forward_bias = 0.419           # V, just under the 0.4196 V the main stage's well takes at tt
supply_current = 70e-6
phase_v = 1.0                  # degrees, Vw/Vz at the all-pass centre with the lag of Rw on C2
