import os

# Dimensions are in um unless a name ends in _dbu. The layout database unit is 1 nm.
DBU = 0.001


GRID = 0.005        # manufacturing grid


def dbu(value):
    return int(round(value / DBU))


def snap(value):
    """Rounds down onto the manufacturing grid."""
    steps = int(round(GRID / DBU))
    return (dbu(value) // steps) * steps * DBU


# LAYERS (name: GDS layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "GatPoly.pin": (5, 2),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.label": (8, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "NWell": (31, 0),
    "TEXT": (63, 0),
    "HeatTrans": (51, 0),
    "prBoundary": (189, 4),
}

# Layers that SG13_dev devices draw as pins or markers. They go when a cell is flattened.
DEVICE_MARKERS = ["GatPoly.pin", "Metal1.pin", "TEXT", "HeatTrans"]

# KIT RULES (SG13G2 layout rules, main and extra rule tables)
ACT_A = 0.15        # Activ width
ACT_B = 0.21        # Activ space
ACT_C = 0.23        # Activ source or drain extension past the gate
GAT_A = 0.13        # GatPoly width, also the channel length
GAT_B = 0.18        # GatPoly space
GAT_C = 0.18        # GatPoly end cap past Activ
GAT_D = 0.07        # GatPoly space to Activ
GAT_E = 0.09        # GatPoly area (um2)
CNT_A = 0.16        # Cont size
CNT_B = 0.18        # Cont space
CNT_C = 0.07        # Activ enclosure of Cont
CNT_D = 0.07        # GatPoly enclosure of Cont
CNT_E = 0.14        # Cont on GatPoly space to Activ
CNT_F = 0.11        # Cont on Activ space to GatPoly
M1_A = 0.16         # Metal1 width
M1_B = 0.18         # Metal1 space
M1_C1 = 0.05        # Metal1 end cap over Cont
M1_D = 0.09         # Metal1 area (um2)
V1_A = 0.19         # Via1 size
V1_B = 0.22         # Via1 space
V1_C = 0.01         # Metal1 enclosure of Via1
V1_C1 = 0.05        # Metal1 end cap over Via1
M2_A = 0.20         # Metal2 width
M2_B = 0.21         # Metal2 space
M2_C = 0.005        # Metal2 enclosure of Via1
M2_C1 = 0.05        # Metal2 end cap over Via1
NW_C = 0.31         # NWell enclosure of P+Activ
NW_D = 0.31         # NWell space to N+Activ
NW_E = 0.24         # NWell enclosure of an NWell tie
NW_F = 0.24         # NWell space to a substrate tie
PSD_C = 0.18        # pSD enclosure of P+Activ in NWell
PSD_D = 0.18        # pSD space to N+Activ in PWell
PSD_I = 0.30        # pSD enclosure of a PFET gate
PSD_J = 0.30        # pSD space to an NFET gate

# GATE PITCHES
# Across a contacted diffusion the pitch is set by Gat.a, Cnt.f twice and Cnt.a.
# A 0.48 um pitch leaves 0.095 um from contact to gate and breaks Cnt.f.
CONTACTED_PITCH = GAT_A + 2 * CNT_F + CNT_A            # 0.51
UNCONTACTED_PITCH = GAT_A + GAT_B                      # 0.31
END_EXTENSION = CNT_C + CNT_A + CNT_F                  # Activ edge to the first gate, 0.34

# ROW TEMPLATE (kit CoreSite, read from sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_xor2_1)
SITE_WIDTH = 0.48
ROW_HEIGHT = 3.78
RAIL_WIDTH = 0.44
TAP_WIDTH = 0.30
TAP_CONTACT_OFFSET = 0.24     # tap contacts at k * SITE_WIDTH + this offset
NWELL_BOTTOM = 1.75
NWELL_TOP = 4.17
NWELL_OVERHANG = 0.24         # past the cell's sides
PSD_PMOS_BOTTOM = 1.76
PSD_PMOS_TOP = 3.60
PSD_TAP_HALF = 0.18           # ptap pSD from -0.18 to 0.18
PSD_OVERHANG = 0.07           # past the cell's sides
# Activ to the cell's side: half of Act.b, so that two cells abut, and pSD.c inside the row's pSD,
# which overhangs the side by PSD_OVERHANG (0.11 um, as the kit keeps)
EDGE_MARGIN = round(max(ACT_B / 2, PSD_C - PSD_OVERHANG), 4)

# DEVICE ROWS
NMOS_BOTTOM = PSD_TAP_HALF + PSD_J                     # 0.48
PMOS_TOP = PSD_PMOS_TOP - PSD_I                        # 3.30
NMOS_WIDTH = 0.74             # kit inv_1
PMOS_WIDTH = 1.12             # kit inv_1

# METAL1 TRACKS (y centres, one wire and one space apart)
# t0 and t1 lie over the NMOS, t6 and t7 over the PMOS. Diffusion contacts sit on t0 or t1 and on
# t6 or t7. Gate contacts sit on t2 to t5 where Cnt.e allows, which depends on the device widths.
TRACK_PITCH = M1_A + M1_B                              # 0.34
TRACKS = {f"t{index}": round(0.71 + index * TRACK_PITCH, 4) for index in range(8)}
CONTACT_TRACKS = {"n": ("t0", "t1"), "p": ("t6", "t7")}
GATE_TRACKS = ("t2", "t3", "t4", "t5")
WIRE_WIDTH = M1_A
STRIP_WIDTH = CNT_A + 2 * M1_C1                        # 0.26, Metal1 over a contact column
POLY_PAD = CNT_A + 2 * CNT_D                           # 0.30
PAD_SHIFT = (POLY_PAD - GAT_A) / 2                     # a pad flush with one side of its gate

# PINS (vertical Metal1 on x = k * SITE_WIDTH, over at least two Metal2 tracks)
PIN_PITCH = SITE_WIDTH
M2_TRACK_PITCH = 0.42
PIN_Y_RANGE = (0.84, 2.94)
PIN_MIN_TRACKS = 2
PIN_WIDTH = V1_A + 2 * V1_C                            # 0.21, room for a Via1
# An input's Via1 range covers k * 0.48 um plus or minus this, so that the pin lands at five of the
# seven site offsets of the platform's stock 0.42 um Metal2 grid (design review R11)
PIN_REACH = 0.12

# WIDTH TARGETS (sites), not limits
WIDTH_TARGET = {
    ("inxa1", 1): 12, ("inxa2", 1): 12, ("inxa3", 1): 12,
    ("inxa1", 2): 18, ("inxa2", 2): 18, ("inxa3", 2): 18,
    ("ha", 1): 10, ("ha", 2): 12,
    ("fa", 1): 18, ("fa", 2): 20,
}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    kit = os.path.join(root, "ihp-sg13g2")
    if not os.path.isdir(kit):
        raise RuntimeError(f"no ihp-sg13g2 kit under PDK_ROOT ({root})")
    return kit


def kit_path(*parts):
    return os.path.join(pdk_root(), *parts)
