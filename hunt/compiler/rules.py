"""Layers and rule values of sky130A, in integer nanometres."""

# Values are the kit's periphery rules, as Magic's sky130A.tech and KLayout's
# sky130A_mr.drc state them (rule names in the constant names). The grid is the
# kit's 5 nm manufacturing grid.

GRID = 5

# LAYERS (GDS layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
DIFFRES = (65, 13)        # diffusion resistor marker
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
LI_LABEL = (67, 5)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
MET3_PIN = (70, 16)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)

# DIFFUSION AND TAP
DIFFTAP_1 = 150          # diff or tap width
DIFFTAP_2 = 420          # diff width that forms a transistor
DIFFTAP_3 = 270          # diff or tap spacing
DIFFTAP_8 = 180          # n-well enclosure of p-diffusion
DIFFTAP_9 = 340          # n-diffusion spacing to n-well
DIFFTAP_10 = 180         # n-well enclosure of n-tap
DIFFTAP_11 = 130         # p-tap spacing to n-well

# N-DIFFUSION RESISTOR, sky130_fd_pr__res_generic_nd
RES_ND_W = 420           # body width, wmin of the kit's device generator (sky130A.tcl)
RES_ND_L = 2100          # body length, lmin of the same generator

# WELLS
NWELL_1 = 840            # width
NWELL_2A = 1270          # spacing

# POLY
POLY_1A = 150            # width
POLY_1B_LVT = 350        # lvt gate length
POLY_2 = 210             # spacing
POLY_4 = 75              # poly on field to diffusion
POLY_5 = 55              # poly on field to tap
POLY_7 = 250             # diffusion extension past the gate
POLY_8 = 130             # poly extension past the diffusion

# LICON
LICON_1 = 170            # size, square
LICON_2 = 170            # spacing
LICON_5A = 40            # diffusion enclosure
LICON_5C = 60            # diffusion enclosure in one direction
LICON_7 = 120            # tap enclosure in one direction
LICON_8 = 50             # poly enclosure
LICON_8A = 80            # poly enclosure in one direction
LICON_11 = 55            # diffusion contact to gate
LICON_14 = 190           # poly contact to diffusion
LICON_15 = 100           # npc enclosure of a poly contact

# NPC
NPC_1 = 270              # width
NPC_2 = 270              # spacing

# IMPLANTS AND THRESHOLD ADJUST
NSD_1 = 380              # nsdm width
NSD_2 = 380              # nsdm spacing
NSD_5A = 125             # nsdm enclosure of diffusion or tap
PSD_2 = 380              # psdm spacing
PSD_5A = 125             # psdm enclosure of diffusion or tap
LVTN_1A = 380            # width
LVTN_2 = 380             # spacing
LVTN_4B = 180            # enclosure of the gate

# LOCAL INTERCONNECT
LI_1 = 170               # width
LI_3 = 170               # spacing
LI_5 = 80                # enclosure of licon in one direction
LI_6 = 56100             # area, nm2

# MCON
CT_1 = 170               # size, square
CT_2 = 190               # spacing
CT_4 = 0                 # li enclosure

# METAL 1
MET1_1 = 140             # width
MET1_2 = 140             # spacing
MET1_4 = 30              # enclosure of mcon
MET1_5 = 60              # enclosure of mcon in one direction
MET1_6 = 83000           # area, nm2

# VIA 1
VIA_1A = 150             # size, square
VIA_2 = 170              # spacing
VIA_4A = 55              # met1 enclosure
VIA_5A = 85              # met1 enclosure in one direction

# METAL 2
MET2_1 = 140             # width
MET2_2 = 140             # spacing
MET2_4 = 55              # enclosure of via
MET2_5 = 85              # enclosure of via in one direction
MET2_6 = 67600           # area, nm2

# VIA 2
VIA2_1A = 200            # size, square
VIA2_2 = 200             # spacing
VIA2_4 = 40              # met2 enclosure
VIA2_4A = 85             # met2 enclosure in one direction

# METAL 3
MET3_1 = 300             # width
MET3_2 = 300             # spacing
MET3_4 = 65              # enclosure of via2
MET3_6 = 240000          # area, nm2


def on_grid(value):
    """Round a length in nm up to the manufacturing grid."""
    return -(-int(round(value)) // GRID) * GRID
