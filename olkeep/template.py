"""The row frame and every process constant Olkeep uses (um unless stated).

Frame values were measured once from the kit's own cells (sg13g2_inv_1, sg13g2_and2_1,
sg13g2_dfrbp_1 in libs.ref/sg13g2_stdcell/gds) and are re-measured by tests/test_template.py.
Rule values cite the kit rule name (libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc).
Nothing else in the project may hold a process number.
"""
from math import ceil, floor

DBU = 0.001

# ---- layers (GDS layer, datatype), kit names from sg13g2.lyp ----
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "pSD": (14, 0), "Via1": (19, 0), "NWell": (31, 0), "prBoundary": (189, 4),
}

# ---- row frame (measured from the kit) ----
SITE = 0.48                      # CoreSite width
HEIGHT = 3.78                    # row height
RAIL_W = 0.44                    # Metal1 rail pin width, centred on y=0 (VSS) and y=HEIGHT (VDD)
RAIL_VSS = (-0.22, 0.22)         # y-extent of the VSS rail pin (x: 0..W, no overhang)
RAIL_VDD = (3.56, 4.00)
SUBTIE_ACTIV = (-0.15, 0.15)     # P+ substrate-tie Activ strip under VSS, full width
WELLTIE_ACTIV = (3.63, 3.93)     # N+ well-tie Activ strip under VDD, full width
TIE_CONT_Y_VSS = (-0.08, 0.08)   # tie contacts, one per site
TIE_CONT_Y_VDD = (3.70, 3.86)
TIE_CONT_X0 = 0.16               # left edge of the first tie contact; then every SITE
PSD_LOW = (-0.18, 0.18)          # pSD over the substrate tie
PSD_HIGH = (1.76, 3.60)          # pSD over the PMOS half, stops 0.03 below the N+ well tie
PSD_X_OVERHANG = 0.07            # pSD runs 0.07 past both cell edges
NWELL_Y = (1.75, 4.17)           # NWell bottom edge and top (encloses the well tie by NW.e)
NWELL_X_OVERHANG = 0.24          # NWell runs 0.24 past both cell edges so neighbours merge
RAIL_NETS = {"bottom": "VSS", "top": "VDD"}   # the kit's rail nets; a cell may have other supplies
PIN_LABEL_SIZE = 0.2

# ---- design rules the generator relies on ----
ACT_W = 0.15        # Act.a
ACT_S = 0.21        # Act.b
GAT_L = 0.13        # Gat.a, L of sg13_lv_nmos/pmos
GAT_S = 0.18        # Gat.b
GAT_ENDCAP = 0.18   # Gat.c
GAT_ACT_S = 0.07    # Gat.d
GAT_AREA = 0.09     # Gat.e (um^2)
CNT = 0.16          # Cnt.a
CNT_S = 0.18        # Cnt.b
CNT_ACT_ENC = 0.07  # Cnt.c
CNT_GAT_ENC = 0.07  # Cnt.d
CNT_GAT_ACT_S = 0.14  # Cnt.e
CNT_ACT_GAT_S = 0.11  # Cnt.f
M1_W = 0.16         # M1.a
M1_S = 0.18         # M1.b
M1_ENDCAP = 0.05    # M1.c1
M1_AREA = 0.09      # M1.d (um^2)
M2_W = 0.20         # M2.a
M2_S = 0.21         # M2.b
V1 = 0.19           # V1.a
V1_S = 0.22         # V1.b
V1_M1_ENC = 0.01    # V1.c
V1_M1_ENDCAP = 0.05 # V1.c1
V1_M2_ENC = 0.005   # M2.c
V1_M2_ENDCAP = 0.05 # M2.c1
NW_ACT_P_ENC = 0.31 # NW.c
NW_ACT_N_S = 0.31   # NW.d
PSD_ENC = 0.18      # pSD.c
PSD_GATE_ENC = 0.30 # pSD.i
PSD_NGATE_S = 0.30  # pSD.j
W_MIN = 0.15        # model range of sg13_lv_nmos/pmos (and Act.a)
L_ONLY = 0.13       # the labs use L = 0.13 um only
VDD_NOM = 1.2

# ---- Olkeep's device grid (derived from the rules above; see docs in draw.py) ----
# Slots alternate diffusion (even) and gate (odd) at half the contacted poly pitch:
# 0.51 = GAT_L + 2*CNT_ACT_GAT_S + CNT.
POLY_PITCH = GAT_L + 2 * CNT_ACT_GAT_S + CNT           # 0.51
SLOT = POLY_PITCH / 2                                  # 0.255
X0 = 0.26          # first diffusion slot: Activ edge 0.11 in, so lone-cell pSD encloses it by pSD.c
N_ACT_Y0 = 0.48    # NMOS Activ bottom: pSD.j, 0.30 from the substrate-tie pSD (top 0.18)
N_ACT_TOP_MAX = 1.43   # Gat.d / Cnt.e to a gate contact at y=1.65; NW.d (NWell at 1.75)
P_ACT_Y0 = 2.21    # PMOS Activ bottom: Gat.d to a gate-contact poly pad centred at y=1.99
P_ACT_TOP_MAX = 3.30   # pSD.i: pSD (top 3.60) encloses the PFET gate by 0.30
N_W_MAX = round(N_ACT_TOP_MAX - N_ACT_Y0 - 0.05, 3)    # 0.90 per finger
P_W_MAX = round(P_ACT_TOP_MAX - P_ACT_Y0 - 0.03, 3)    # 1.06 per finger
M1_ROWS = (0.63, 0.97, 1.31, 1.65, 1.99, 2.36, 2.70, 3.04)  # Metal1 node centres, >= M1_W + M1_S apart
GATE_PAD_ROWS = (1.65, 1.99)  # rows where a poly contact may sit
POLY_PAD = CNT + 2 * CNT_GAT_ENC                       # 0.30
M1_PAD_W = CNT + 2 * M1_ENDCAP                         # 0.26: pads carry the endcap in x
M1_PAD_H = CNT
M2_PITCH_SLOTS = 2   # Metal2 tracks at least two slots apart (0.51 >= M2_W + M2_S)


def snap(v):
    """Round to the database grid."""
    return round(round(v / DBU) * DBU, 3)


def slot_x(k):
    return snap(X0 + k * SLOT)


def width_sites(n_slots):
    """Sites needed for slots 0..n_slots-1: Activ of the last slot stays ACT_S/2 inside."""
    right = X0 + (n_slots - 1) * SLOT + CNT / 2 + CNT_ACT_ENC + X0 - (CNT / 2 + CNT_ACT_ENC)
    return int(ceil(right / SITE - 1e-9))


def contact_rows(y0, w):
    """Centres of the diffusion contacts that fit in an Activ of width w starting at y0."""
    n = max(1, int(floor((w - 2 * CNT_ACT_ENC - CNT) / (CNT + CNT_S) + 1e-9)) + 1)
    return [snap(y0 + CNT_ACT_ENC + CNT / 2 + i * (CNT + CNT_S)) for i in range(n)]
W_DRAW_MIN = CNT + 2 * CNT_ACT_ENC   # 0.30: Cnt.a + 2*Cnt.c, a diffusion contact fits in one finger
M2_AREA = 0.144     # M2.d (um^2)
V1_M1_PAD = (V1 + 2 * V1_M1_ENDCAP, V1 + 2 * V1_M1_ENC)   # 0.29 x 0.21: endcap in x
V1_M2_PAD = (V1 + 2 * V1_M2_ENC, V1 + 2 * V1_M2_ENDCAP)   # 0.20 x 0.29: endcap in y
V1_M1_PAD_V = (V1 + 2 * V1_M1_ENC, V1 + 2 * V1_M1_ENDCAP)   # 0.21 x 0.29: endcap in y (route_m2)
# the kit tech LEF's Metal2 routing tracks (vertical), where in-cell Metal2 runs (route_m2.py)
M2_TRACK_PITCH = 0.48
M2_TRACK_OFFSET = 0.0

# ---- placement in um (generator v2): gate columns at free x positions ----
ACT_EDGE = X0 - CNT / 2 - CNT_ACT_ENC                  # 0.11: Activ edge inside the cell edge
GATE_TO_ACT_END = GAT_L / 2 + CNT_ACT_GAT_S + CNT + CNT_ACT_ENC   # 0.405: gate centre to a contacted Activ end
EDGE_GATE = ACT_EDGE + GATE_TO_ACT_END                 # 0.515: first gate centre from the cell edge
CONT_PITCH = POLY_PITCH                                # 0.51: gates sharing a contacted diffusion
TIGHT_PITCH = GAT_L + GAT_S                            # 0.31: gates sharing an uncontacted diffusion (Gat.b)
BREAK_PITCH = 2 * GATE_TO_ACT_END + ACT_S              # 1.02: two contacted Activ ends with Act.b between
XU = 0.005                                             # placer x unit (um): every pitch above is a multiple


def width_sites_x(x_last):
    """Sites needed when the last gate centre is at x_last (um)."""
    return int(ceil((x_last + EDGE_GATE) / SITE - 1e-9))
