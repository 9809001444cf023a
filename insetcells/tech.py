import math

GRID = 0.005
DBU = 0.001

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)
MIM = (36, 0)
PWELL_BLOCK = (46, 21)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
VIA4 = (66, 0)
METAL5 = (67, 0)
METAL5_PIN = (67, 2)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPMETAL1_PIN = (126, 2)
TOPMETAL1_TEXT = (126, 25)
VMIM = (129, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
TOPMETAL2_PIN = (134, 2)
PR_BOUNDARY = (189, 4)

# Own marker for matched rows, read by insetcells.checks.layout. Layer 250 is
# unused by the kit, so neither DRC nor extraction sees it.
MATCH_MARKER = (250, 0)

# RULES, from the kit's KLayout DRC deck and the SG13G2 Layout Rules document

# ACTIV
ACT_A = 0.15        # Act.a min width
ACT_B = 0.21        # Act.b min space

# GATPOLY
GAT_A = 0.13        # Gat.a min width
GAT_B = 0.18        # Gat.b min space
GAT_C = 0.18        # Gat.c end cap over Activ
GAT_D = 0.07        # Gat.d space to Activ
GAT_E = 0.09        # Gat.e min area, um2

# CONT
CNT_A = 0.16        # Cnt.a width
CNT_B = 0.18        # Cnt.b space
CNT_B1 = 0.20       # Cnt.b1 space in arrays over 4 x 4
CNT_C = 0.07        # Cnt.c Activ enclosure
CNT_D = 0.07        # Cnt.d GatPoly enclosure
CNT_E = 0.14        # Cnt.e contact on poly to Activ
CNT_F = 0.11        # Cnt.f contact on Activ to GatPoly
CNT_G1 = 0.09       # Cnt.g1 pSD space to contact on n+ Activ
CNT_G2 = 0.09       # Cnt.g2 pSD overlap of contact on p+ Activ

# IMPLANT AND WELL
PSD_A = 0.31        # pSD.a min width
PSD_C = 0.18        # pSD.c enclosure of P+Activ in NWell
PSD_C1 = 0.03       # pSD.c1 enclosure of P+Activ in PWell
PSD_D = 0.18        # pSD.d space to N+Activ in PWell
PSD_D1 = 0.03       # pSD.d1 space to N+Activ in NWell
PSD_I = 0.30        # pSD.i enclosure of PFET gate
PSD_J = 0.30        # pSD.j space to NFET gate
NW_A = 0.62         # NW.a min width
NW_B = 0.62         # NW.b min space
NW_C = 0.31         # NW.c enclosure of P+Activ
NW_D = 0.31         # NW.d space to N+Activ outside
NW_E = 0.24         # NW.e enclosure of NWell tie
NW_F = 0.24         # NW.f space to substrate tie

# METAL1 AND VIA1
M1_A = 0.16         # M1.a min width
M1_B = 0.18         # M1.b min space
M1_C1 = 0.05        # M1.c1 endcap enclosure of Cont
M1_D = 0.09         # M1.d min area, um2
M1_E = 0.22         # M1.e space beside a line wider than 0.3 um
V1_A = 0.19         # V1.a width
V1_B = 0.22         # V1.b space
V1_C = 0.01         # V1.c Metal1 enclosure
V1_C1 = 0.05        # V1.c1 Metal1 endcap enclosure

# METAL2 TO METAL5 AND VIAS
MX_A = 0.20         # M2.a to M5.a min width
MX_B = 0.21         # M2.b to M5.b min space
MX_C = 0.005        # M2.c to M5.c enclosure of the via below
MX_C1 = 0.05        # M2.c1 to M5.c1 endcap enclosure of the via below
MX_D = 0.144        # M2.d to M5.d min area, um2
MX_E = 0.24         # M2.e to M5.e space beside a line wider than 0.39 um
VX_A = 0.19         # V2.a to V4.a width
VX_B = 0.22         # V2.b to V4.b space
VX_C = 0.005        # V2.c to V4.c enclosure by the metal below
VX_C1 = 0.05        # V2.c1 to V4.c1 endcap enclosure by the metal below

# TOPVIA1 AND TOPMETAL1
TV1_A = 0.42        # TV1.a width
TV1_B = 0.42        # TV1.b space
TV1_C = 0.10        # TV1.c Metal5 enclosure
TV1_D = 0.42        # TV1.d TopMetal1 enclosure
TM1_A = 1.64        # TM1.a min width
TM1_B = 1.64        # TM1.b min space

# TOPVIA2 AND TOPMETAL2
TV2_A = 0.90        # TV2.a width, min and max
TV2_B = 1.06        # TV2.b space
TV2_C = 0.50        # TV2.c TopMetal1 enclosure
TV2_D = 0.50        # TV2.d TopMetal2 enclosure
TM2_A = 2.00        # TM2.a min width
TM2_B = 2.00        # TM2.b min space

# MIM
MIM_A = 1.14        # MIM.a min width
MIM_B = 0.60        # MIM.b min space
MIM_C = 0.60        # MIM.c Metal5 enclosure of MIM
MIM_D = 0.36        # MIM.d MIM enclosure of TopVia1
MIM_E = 0.60        # MIM.e TopMetal1 space to MIM
MIM_F = 1.30        # MIM.f min area per device, um2

# LATCH-UP
LU_A = 20.0         # LU.a P+Activ in NWell to an NWell tie
LU_B = 20.0         # LU.b N+Activ in PWell to a substrate tie

# METAL STACK, lowest first: (metal, pin, via above)
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2]
PINS = [METAL1_PIN, METAL2_PIN, METAL3_PIN, METAL4_PIN, METAL5_PIN, TOPMETAL1_PIN, TOPMETAL2_PIN]
VIAS = [VIA1, VIA2, VIA3, VIA4, TOPVIA1, TOPVIA2]


def snap(value):
    """Round a length to the 5 nm manufacturing grid."""
    return round(round(value / GRID) * GRID, 4)


def length(name, value, minimum, maximum):
    """A parameter in um, refused unless it is a number on the grid within its bounds."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TypeError(f"{name} must be a number in um, not {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, not {value!r}")
    snapped = snap(value)
    if abs(snapped - value) > 1e-6:
        raise ValueError(f"{name} = {value:.10g} um is off the {GRID * 1000:g} nm grid; "
                         f"the nearest point is {snapped:.10g} um")
    if not minimum - 1e-9 <= snapped <= maximum + 1e-9:
        raise ValueError(f"{name} = {snapped:.10g} um is outside {minimum:g} to {maximum:g} um")
    return snapped


def count(name, value, minimum, maximum):
    if isinstance(value, bool) or not isinstance(value, int):
        raise TypeError(f"{name} must be a whole number, not {value!r}")
    if not minimum <= value <= maximum:
        raise ValueError(f"{name} = {value} is outside {minimum} to {maximum}")
    return value


def tag(value):
    """A length as it appears in a cell name: 0.13 becomes 0p13."""
    return f"{value:g}".replace(".", "p")


def snap_up(value):
    steps = value / GRID
    whole = round(steps)
    if abs(steps - whole) < 1e-6:
        return round(whole * GRID, 4)
    return round((int(steps) + 1) * GRID, 4)
