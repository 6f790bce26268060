block = "cdu"
topology = "designs/cdu/cdu.spice"
ibias = 10e-6                  # A, drawn out of IBIAS
mismatch_corners = ["tt"]        # the matched area is chosen where the mismatch rows hold, and checked at every corner
report_ibias = [7e-6, 14e-6]   # the bias generator's range, reported at tt, ss_cold and ff_hot
input_range = 25e-6            # A, into P and into N
input_capacitance = 5e-12      # F, for the loop's phase margin
cc_um = 32.0                   # side of each MiM compensation capacitor

# A unit is a kit device of two 2-um fingers unless its role says fingers = 1.

[roles.source]
device = "pfet_01v8_lvt"
l = 2.0
gm_id = 12.0                   # at tt, sets the unit current of the whole family
members = {mpb = 1.0, mi_p = 3.0, mi_n = 6.0, mz = 3.0, mib = 0.25, mia = 0.25}   # current in IBIAS

[roles.bias

device = "nfet_01v8_lvt"
l = 2.0
units = {mnb = 4, mt = 4, mnr = 1, mnc = 4}

[roles.reference]
device = "nfet_01v8_lvt"
l = 8.0
fingers = 1
saturated = false              # the lower device runs in triode, the two act as one long diode
units = {mar = 1}

[roles.replica_source]
device = "pfet_01v8_lvt"
l = 2.0                        # weak inversion, so that VREF may come close to VDD
units = {mpr = 32, mir = 32}

[roles.cascode]
device = "pfet_01v8_lvt"
l = 1.0
units = {mzc = 48}

[roles.cascode_bias]
device = "pfet_01v8_lvt"
l = 4.0
units = {mpc = 1}

[roles.follower]
device = "nfet_01v8_lvt"
l = 1.0
well = "aw"                    # isolated p-well, forward biased from a copy of the A reference
units = {mfr = 1, mf_p = 48, mf_n = 96}

[roles.sink]
device = "nfet_01v8_lvt"
l = 4.0
gm_id = 5.0                    # at tt; the gate area comes from the mismatch budget
matched = ["MS_p:MCp", "MS_n:MCn"]

[roles.boost_pair]
device = "nfet_01v8_lvt"
l = 1.0
units = {pair = 4}

[roles.boost_load]
device = "pfet_01v8_lvt"
l = 2.0
units = {load = 8}

# The bias window: the generator's lowest corner output times k must cover the all-pass peak with MS_n's margin,
# and the CDBA with its generator must stay within 340 uA at the highest (designs/biasgen/design.md). k = 3.5
# is chosen from the generator's schematic output at every corner. The sources below still give IB1 = 3 IBIAS,
# which the unit's rework changes to k.
[window]
k = 3.5                        # IB1 / IBIAS
peak = 25e-6                   # A, the all-pass drive into N
msn_margin = 3e-6              # A, left in MS_n at the peak
fixed = 10.0                   # CDBA current per IBIAS outside the FVFs (reference, buffer, boost stages)
per_ib1 = 4.05                 # CDBA current per IB1
limit = 340e-6                 # A, cdba_biased supply row

[budget]
supply_share = 208e-6          # A, the unit's share at the window's top: (1 + 2 + 4.05 k) x 12.1 uA
alpha_low = 0.97
alpha_high = 1.03
matched_drains_mv = 20.0       # the drains of a matched pair at most this far apart
saturation_margin = 0.05       # V above VDS,sat
loop_gain = 100.0
bandwidth = 20e6
rin = 500.0
rz = 500e3
cz = 0.5e-12
vin_offset = 10e-3
agnd_current = 2e-6
replica_fraction = 0.05        # the replica at IB1/20 or less
phase_margin = 45.0            # degrees, each FVF loop with input_capacitance at P and N
