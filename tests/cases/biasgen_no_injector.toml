block = "biasgen"
topology = "designs/biasgen/biasgen.spice"
output_drop = 0.6              # V below VDD, where the output is held

# A unit is a kit device of two 2-um fingers unless its role says fingers = 1.

[roles.mirror]
device = "pfet_01v8_lvt"
l = 2.0
units = {pa = 2, pb = 2}

[roles.pair]
device = "nfet_01v8_lvt"
l = 4.0
units = {m1 = 20, m2 = 160}    # K = 8

# MO copies M2 and shares R1 with it, so the mirror's error reaches the output divided by ln K
[roles.output]
device = "nfet_01v8_lvt"
l = 4.0
units = {mo = 160}

[roles.sense]
device = "pfet_01v8_lvt"
l = 0.5
fingers = 1
saturated = false              # pulled into triode by the bleed once the core runs
units = {sk = 1}

[roles.bleed]
device = "nfet_01v8_lvt"
l = 8.0
fingers = 1
saturated = false
units = {sd = 1}

[roles.inject]
device = "pfet_01v8_lvt"
l = 4.0
fingers = 1
saturated = false
units = {su = 1}

[resistors.r1]
w = 1.0                        # um
l = 31.7

[budget]
iout_low = 7e-6                # A, the iref row
iout_high = 14e-6
supply_current = 40e-6         # A, output excluded
saturation_margin = 0.05       # V over 2 ID / gm
on_density = 1.0               # uA per um, at least, in every pfet that must conduct
off_current = 0.1e-6           # A, at most, through the start-up injector once the core runs
startup_current = 1e-6         # A, at least, into the dead core
