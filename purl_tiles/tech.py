# Values in nanometres (one database unit of 1 nm). Each rule value carries
# its rule name in the kit's Magic tech file (DRC style full) or KLayout deck.
DBU_UM = 0.001
GRID = 5                      # manufacturing grid, nm

# LAYERS (GDS layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
HVTP = (78, 44)
BOUNDARY = (235, 4)

LABELS = {
    LI: (67, 5),
    MET1: (68, 5),
    MET2: (69, 5),
}
PINS = {
    LI: (67, 16),
    MET1: (68, 16),
    MET2: (69, 16),
}

# DIFFUSION AND WELLS
DIFF_SPACE = 270              # difftap.3
FET_WIDTH_MIN = 420           # diff/tap.2
NWELL_WIDTH = 840             # nwell.1
NWELL_SPACE = 1270            # nwell.2a
NWELL_PDIFF_ENCLOSURE = 180   # difftap.8
NDIFF_NWELL_SPACE = 340       # difftap.9
NWELL_NTAP_ENCLOSURE = 180    # difftap.10
PTAP_NWELL_SPACE = 130        # difftap.11
TAP_AREA_MIN = 70110          # nsd.10b, psd.10b, in nm2 over 1000

# IMPLANTS AND THRESHOLD MARKERS
IMPLANT_ENCLOSURE = 125       # nsd.5a, psd.5a
IMPLANT_WIDTH = 380           # nsdm.2, psdm.2
IMPLANT_SPACE = 380           # nsdm.1, psdm.1
VT_WIDTH = 380                # hvtp.1, lvtn.1a
VT_SPACE = 380                # hvtp.2, lvtn.2
VT_GATE_ENCLOSURE = 180       # hvtp.3, lvtn.4b
LVT_HVT_FET_SPACE = 740       # lvtn.9, lvt FET to hvt FET
LVT_FET_SPACE = 360           # lvtn.3a, lvt FET to any other FET

# POLY
POLY_WIDTH = 150              # poly.1a
POLY_SPACE = 210              # poly.2
POLY_DIFF_SPACE = 75          # poly.4
POLY_DIFF_EXTENSION = 250     # poly.7
POLY_ENDCAP = 130             # poly.8

# CONTACTS
LICON_SIZE = 170              # licon.1
LICON_SPACE = 170             # licon.2
LICON_DIFF_ENCLOSURE = 40     # licon.5a
LICON_DIFF_ENCLOSURE_END = 60  # licon.5c, on two opposite sides
LICON_TAP_ENCLOSURE_END = 120  # licon.7, on two opposite sides
LICON_GATE_SPACE = 55         # licon.11
LICON_POLY_ENCLOSURE = 50     # licon.8
LICON_POLY_ENCLOSURE_END = 80  # licon.8a, on two opposite sides
POLY_LICON_DIFF_SPACE = 190   # licon.14
POLY_LICON_PDIFF_SPACE = 235  # licon.9 with psdm.5a
NPC_ENCLOSURE = 100           # npc enclosure of a poly licon
NPC_WIDTH = 270               # npc.1
NPC_SPACE = 270               # npc.2
DIFF_LICON_NPC_SPACE = 90     # licon.4

# LOCAL INTERCONNECT
LI_WIDTH = 170                # li.1
LI_SPACE = 170                # li.3
LI_ENCLOSURE_END = 80         # li.5, on two opposite sides
LI_AREA_MIN = 56100           # li.6, in nm2 over 1000

# METALS
MCON_SIZE = 170               # mcon.1
MCON_SPACE = 190              # mcon.2
MET1_MCON_ENCLOSURE = 30      # met1.4
MET1_MCON_ENCLOSURE_END = 60  # met1.5, on two opposite sides
MET1_WIDTH = 140              # met1.1
MET1_SPACE = 140              # met1.2
MET1_AREA_MIN = 83000         # met1.6, in nm2 over 1000
VIA1_SIZE = 150               # via.1a
VIA1_SPACE = 170              # via.2
MET1_VIA1_ENCLOSURE = 55      # via.4a
MET1_VIA1_ENCLOSURE_END = 85  # via.5a, on two opposite sides
MET2_WIDTH = 140              # met2.1
MET2_SPACE = 140              # met2.2
MET2_VIA1_ENCLOSURE = 55      # met2.4
MET2_VIA1_ENCLOSURE_END = 85  # met2.5, on two opposite sides
MET2_AREA_MIN = 67600         # met2.6, in nm2 over 1000

# DEVICES
DEVICE_TYPES = {
    # type: (model name, polarity, width minimum, length minimum), from
    # diff/tap.2, poly.1a and the bins of the kit's continuous models
    "nfet_01v8": ("sky130_fd_pr__nfet_01v8", "n", 420, 150),
    "nfet_01v8_lvt": ("sky130_fd_pr__nfet_01v8_lvt", "n", 420, 150),
    "pfet_01v8_hvt": ("sky130_fd_pr__pfet_01v8_hvt", "p", 420, 150),
}

# Devices of the periphery, which no sizing file may give a bitcell
PERIPHERY_TYPES = {
    "pfet_01v8": ("sky130_fd_pr__pfet_01v8", "p", 420, 150),
    "nfet_01v8": ("sky130_fd_pr__nfet_01v8", "n", 420, 150),
    "pfet_01v8_lvt": ("sky130_fd_pr__pfet_01v8_lvt", "p", 420, 350),
}
MODELS = {**DEVICE_TYPES, **PERIPHERY_TYPES}

# Pitch of one contacted junction between two gates: gate space to the
# contact, the contact, and the space to the next gate
CONTACTED_PITCH = LICON_GATE_SPACE + LICON_SIZE + LICON_GATE_SPACE


def um(value_nm):
    return value_nm * DBU_UM


def nm(value_um):
    return int(round(value_um / DBU_UM))
