# ----------------------------------------------------------------------------------------
# uv_drreg_r_1.py  Dual-rail register bit with active-low reset, x1 drive
# ----------------------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import replace

from ..netlist import Device
from ..template import Cell, Rect, TemplateError, row_cell
from .. import kit
from . import uv_c2r_1 as c2r

NAME = "uv_drreg_r_1"
FUNCTION = "DRREG_R"
FORM = ('two uv_c2r_1 rails, QT = C(DT, EN) and QF = C(DF, EN), sharing EN and RESET_B: '
        'dual-rail register of "Return-to-One Protocol for Reducing Static Power in '
        'C-Elements of QDI Circuits Employing m-of-n Codes", section III; each rail as '
        'uv_c2r_1, section IV, Figures 7(a) and 8(a)')
PORTS = ["DT", "DF", "EN", "RESET_B", "QT", "QF", "VDD", "VSS"]
DIRECTIONS = {"DT": "I", "DF": "I", "EN": "I", "RESET_B": "I", "QT": "O", "QF": "O",
              "VDD": "B", "VSS": "B"}
SITES = 18

# ----------------------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------------------
# Each rail is uv_c2r_1's device list with its sizes, every device name and inner net given
# the rail's suffix; EN takes the place of B and RESET_B is shared, so RESET_B = 0 gives
# the spacer QT = QF = 0.
INNER = ("X", "fn", "fp", "kn", "kp", "rn")
RAILS = {
    "T": {"A": "DT", "B": "EN", "Q": "QT"},
    "F": {"A": "DF", "B": "EN", "Q": "QF"},
}


def rail_nets(rail: str) -> dict[str, str]:
    """uv_c2r_1's net names mapped to this cell's for one rail."""
    return {**RAILS[rail], **{net: f"{net}_{rail}" for net in INNER}}


def rail_devices(rail: str) -> list[Device]:
    """uv_c2r_1's devices, renamed for one rail."""
    nets = rail_nets(rail)
    net = lambda n: nets.get(n, n)
    return [replace(d, name=f"{d.name}_{rail}", d=net(d.d), g=net(d.g), s=net(d.s))
            for d in c2r.DEVICES]


DEVICES = rail_devices("T") + rail_devices("F")

# ----------------------------------------------------------------------------------------
# Euler paths and column budget
# ----------------------------------------------------------------------------------------
# uv_c2r_1's drawing is not reused. There the inverter (g7, X) and the Q column (d7) stand
# between the B and RESET_B pads and the cell side, and no gate order on one strip moves
# them: Q has one edge (X_inv to VSS or VDD) and RESET_B's other node is VSS or VDD, so the
# path always ends R X_inv Q. To reach a neighbour rail, EN and RESET_B would both cross g7
# in Metal1 (a split g7 leaves room for one GatPoly run and no Cont on its NMOS half),
# between the VSS Cont at d6 (Metal1 top 0.71 um at least) and X's Cont on g7 (Metal1
# bottom 1.88 um at most, Cnt.e under the PMOS at 2.18 um). That 1.17 um band must also
# carry the Q run to the keeper gate: four spaces and three wires take 1.20 um.
#
# Here the inverter is a strip of its own at the outer end, so that each main strip ends at
# RESET_B and the two rails meet at one shared VSS and VDD column in the middle.
# Graphs of one rail's main strip (device gate in brackets), without the inverter:
#   N: rn-fn (A), fn-X (B), rn-kn (A), rn-kn (B), kn-X (Q), rn-VSS (RESET_B)
#   P: X-fp (A), fp-VDD (B), X-kp (A), X-kp (B), kp-VDD (Q), X-VDD (RESET_B)
# Odd nodes kn and VSS (N), kp and VDD (P): one path each, from the keeper node to the
# supply, in the common gate order Q_k B_f A_f A_k B_k RESET_B:
#   N: kn |Q| X   |B| fn |A| rn |A| kn |B| rn |R| VSS
#   P: kp |Q| VDD |B| fp |A| X  |A| kp |B| X  |R| VDD
#      d0     d1     d2     d3     d4     d5     dm
# Inverter strip: Q |X| VSS (N) and Q |X| VDD (P), Q at the cell side. The F rail is the
# mirror image of T about the middle column dm, which the two main strips share.
# Strips: three Activ strips a network (two inverters, one main strip), two breaks.
#
# Width from the column budget, one rail: inverter strip 0.34 + 0.13 + 0.34 = 0.81, break
# 0.21, main strip 0.34 + 6 x 0.13 + 4 x 0.38 + 0.18 + half the shared contacted gap 0.19 =
# 3.01; two rails and the sides:
#   2 x (0.81 + 0.21 + 3.01) + 2 x 0.105 = 8.27 um  ->  18 sites (8.64 um).
# Drawn: in each rail the gap d1-g2-g3 is 0.17 um wider than budgeted, because EN's Cont on
# g2 needs a Metal1 space from X's riser at d1 and a GatPoly space from g3 (0.735 um from d1
# to g3 against 0.255 + 0.31). 8.27 + 2 x 0.17 = 8.61 um, 18 sites, with the inverters'
# Activ 0.12 um from each side.
#
# Metal1 and GatPoly:
#   - kn runs low from d0 to d4, under X's Cont at d1 and rn's at d3; rn runs high from d3 to
#     d5, over kn's Cont at d4. kp drops from its Cont at d0 to the band row, runs under
#     VDD's Cont at d1, and rises at d2 over X's Cont at d3 to d4. X runs under kp from d1
#     to d5.
#   - Between the NMOS and PMOS strips: Q from the side column to the keeper gate g1, X from
#     the riser at d1 to the inverter gate, A's bridge from g3 to g4 with its pad, and the EN
#     run from g2 of one rail to g2 of the other over g5's Cont.
#   - RESET_B: one GatPoly run joins g6 of both rails across the middle column, under the EN
#     run, with the pin's Cont on the middle column.
H = kit.CNT_A // 2                                     # 80: half a Cont
HG = kit.GAT_A // 2                                    # 65: half a gate
E = kit.M1_C1                                          # 50: Metal1 endcap
PAD = H + kit.CNT_D                                    # 150: half a GatPoly pad
HALF = kit.CONTACTED_PITCH // 2                        # 255: gate to Cont centre

# Columns of the T rail (nm, cell coordinates); the F rail is mirrored about MID.
WIDTH = SITES * kit.SITE_W                             # 8640
MID = WIDTH // 2                                       # 4320: shared VSS and VDD column
G6 = MID - HALF                                        # 4065: RESET_B
D5 = G6 - HALF                                         # 3810: rn, X
G5 = D5 - HALF                                         # 3555: B_k
D4 = G5 - HALF                                         # 3300: kn, kp
G4 = D4 - HALF                                         # 3045: A_k
D3 = G4 - HALF                                         # 2790: rn, X
G3 = D3 - HALF                                         # 2535: A_f
G2 = G3 - HG - kit.GAT_B - PAD                         # 2140: B_f, EN pad a GatPoly space from g3
D1 = G2 - H - kit.M1_B - H                             # 1800: X, VDD; riser a Metal1 space from EN
G1 = D1 - HALF                                         # 1545: Q_k
D0 = G1 - HALF                                         # 1290: kn, kp
D2 = (G2 + G3) // 2 // kit.GRID * kit.GRID             # 2335: fn, fp (kp riser)
A0 = D0 - H - kit.CNT_C                                # 1140: main strip, outer end
AI1 = A0 - kit.STRIP_BREAK                             # 930: inverter strip, inner end
DS = AI1 - kit.CNT_C - H                               # 780: inverter VSS, VDD
GI = DS - HALF                                         # 525: inverter gate (X)
DQ = GI - HALF                                         # 270: Q
AI0 = DQ - H - kit.CNT_C                               # 120: inverter strip, outer end

# Activ steps between bands and tall parts
S1 = G1 + HG + kit.GAT_D                               # 1680: Q_k bands -> block (0), Gat.d
S3 = G3 + HG + kit.ACT_C                               # 2830: block (0) -> A_k, B_k bands, Act.c
S5 = G6 - HG - kit.ACT_C                               # 3770: bands -> MNR and MPR, Act.c

# Pads on gates, shifted so that their Metal1 keeps a space from the risers
QX = G1 + HG - PAD                                     # 1460: Q Cont on g1, pad flush with its right edge
XX = GI - HG + PAD                                     # 610: X Cont on the inverter gate, flush left

# ----------------------------------------------------------------------------------------
# Vertical plan (nm)
# ----------------------------------------------------------------------------------------
# Via1 landings, each on the 0.48 x 0.42 um grid, and the Metal1 each needs beside its
# centre (V1.c1 endcap along one axis, V1.c across it)
LAND_Q = (480, 1260)
LAND_A = (2880, 1680)
LAND_EN = (3840, 2100)
LAND_R = (MID, 1680)
LAND_LONG = kit.V1_A // 2 + kit.V1_C1                  # 145
LAND_SHORT = kit.V1_A // 2 + kit.V1_C                  # 105

# Rows and bands of uv_c2r_1, and the Q_k PMOS band at the top of the strip, where VDD's Cont
# at d1 needs no step next to g1.
N_K = c2r.N_K2                  # NMOS keeper band (all three keepers)
P_KA = c2r.P_K                  # PMOS band under A_k and B_k
P_KQ = (c2r.P_Y1 - c2r.W_K, c2r.P_Y1)                  # PMOS band under Q_k: 3000..3300
KN_RUN = c2r.RN_RUN             # kn low run, M1.e clear of the VSS rail
RN_RUN = (c2r.C_NM[1] + kit.M1_B, c2r.C_NM[1] + kit.M1_B + kit.M1_A)   # 1120..1280: rn high run
X_RUN = c2r.X_RUN               # X run under kp
X_LANE = (c2r.P_Y0 - kit.CNT_E - kit.CNT_A, c2r.P_Y0 - kit.CNT_E)       # 1880..2040: X Cont on the inverter gate
Q_LANE = (1380, 1540)           # Q Cont on g1 and the run to it, under X, over the QT landing
EN_RUN = (LAND_EN[1] - LAND_SHORT, LAND_EN[1] + LAND_SHORT)          # 1995..2205: EN run
EN_C2 = (c2r.P_F0 - kit.CNT_E - kit.CNT_A, c2r.P_F0 - kit.CNT_E)          # 1760..1920: EN Cont on g2
A_C = (LAND_A[1] - H, LAND_A[1] + H)                   # 1600..1760: A Cont, RESET_B Cont
R_RUN = (A_C[0] - kit.CNT_D, A_C[1] + kit.CNT_D)       # RESET_B run, as tall as its pad (no notch at g6)
P_Q = (2250, 2590, 2930)        # Q Cont rows in the inverter's PMOS, as uv_c2r_1


def span_for_area(height: int) -> int:
    """The least length, in steps of two grid units, that gives a Metal1 rectangle of this
    height the M1.d area."""
    return -(-kit.M1_D // (height * 2 * kit.GRID)) * 2 * kit.GRID


# ----------------------------------------------------------------------------------------
# One rail
# ----------------------------------------------------------------------------------------
def draw_rail(c: Cell, rail: str, mirrored: bool) -> dict[str, Rect]:
    """Draw one rail in T coordinates, mirrored about MID for F; return its pin shapes."""
    nets = rail_nets(rail)
    net = lambda n: nets.get(n, n)

    def add(layer, x0, y0, x1, y1, n=None):
        if mirrored:
            x0, x1 = WIDTH - x1, WIDTH - x0
        return c.add(layer, x0, y0, x1, y1, None if n is None else net(n))

    def cut(layer, x, y0):
        add(layer, x - H, y0, x + H, y0 + kit.CNT_A)

    m = lambda x0, y0, x1, y1, n: add("metal1", x0, y0, x1, y1, n)

    # ------------------------------------------------------------------------------------
    # Activ
    # ------------------------------------------------------------------------------------
    add("ndiff", AI0, c2r.N_Y0, AI1, c2r.N_Y1)                 # inverter
    add("pdiff", AI0, c2r.P_Y0, AI1, c2r.P_Y1)
    add("ndiff", A0, N_K[0], S1, N_K[1])                        # Q_k
    add("pdiff", A0, P_KQ[0], S1, P_KQ[1])
    add("ndiff", S1, c2r.N_Y0, S3, c2r.N_F1)                    # block (0)
    add("pdiff", S1, c2r.P_F0, S3, c2r.P_Y1)
    add("ndiff", S1, N_K[0], S5, N_K[1])                        # A_k, B_k
    add("pdiff", S1, P_KA[0], S5, P_KA[1])
    add("ndiff", S5, c2r.N_Y0, MID, c2r.N_R1)                   # MNR, to the middle column
    add("pdiff", S5, c2r.P_R0, MID, c2r.P_Y1)                   # MPR

    # ------------------------------------------------------------------------------------
    # GatPoly
    # ------------------------------------------------------------------------------------
    pb, pt = c2r.N_Y0 - kit.GAT_C, c2r.P_Y1 + kit.GAT_C         # 300, 3480
    for g in (GI, G1, G2, G3, G4, G5, G6):
        add("poly", g - HG, pb, g + HG, pt)
    add("poly", XX - PAD, X_LANE[0] - kit.CNT_D, XX + PAD, X_LANE[1] + kit.CNT_D)   # X pad
    add("poly", QX - PAD, Q_LANE[0] - kit.CNT_D, QX + PAD, Q_LANE[1] + kit.CNT_D)   # Q pad
    add("poly", G2 - PAD, EN_C2[0] - kit.CNT_D, G2 + PAD, EN_C2[1] + kit.CNT_D)     # EN pad on g2
    en_c5 = LAND_EN[1] - H
    add("poly", G5 - PAD, en_c5 - kit.CNT_D, G5 + PAD, en_c5 + kit.CNT_A + kit.CNT_D)   # EN pad on g5
    add("poly", G3 - HG, A_C[0] - kit.CNT_D, G4 + HG, A_C[1] + kit.CNT_D)           # A bridge

    # ------------------------------------------------------------------------------------
    # Contacts
    # ------------------------------------------------------------------------------------
    for y0 in (c2r.C_NL[0], c2r.C_N2[0]):
        cut("ndiffc", DQ, y0)                                   # Q
    for y0 in P_Q:
        cut("pdiffc", DQ, y0)                                   # Q
    cut("ndiffc", DS, c2r.C_NL[0])                              # VSS
    cut("pdiffc", DS, c2r.C_PM[0])                              # VDD
    cut("ndiffc", D0, c2r.C_NM[0])                              # kn
    cut("pdiffc", D0, c2r.C_PT[0])                              # kp
    cut("ndiffc", D1, c2r.C_NM[0])                              # X
    cut("pdiffc", D1, c2r.C_PT[0])                              # VDD
    cut("ndiffc", D3, c2r.C_NM[0])                              # rn
    cut("pdiffc", D3, c2r.C_PM[0])                              # X
    cut("ndiffc", D4, c2r.C_NM[0])                              # kn
    cut("pdiffc", D4, c2r.C_PM[0])                              # kp
    cut("ndiffc", D5, c2r.C_NM[0])                              # rn
    cut("pdiffc", D5, c2r.C_PM[0])                              # X
    cut("polycont", XX, X_LANE[0])                              # X, inverter gate
    cut("polycont", QX, Q_LANE[0])                              # Q, keeper gate
    cut("polycont", G2, EN_C2[0])                               # EN, B_f
    cut("polycont", G5, en_c5)                                  # EN, B_k
    cut("polycont", D3, A_C[0])                                 # A

    # ------------------------------------------------------------------------------------
    # Metal1
    # ------------------------------------------------------------------------------------
    # supplies
    m(DS - H, 0, DS + H, c2r.C_NL[1] + E, "VSS")
    m(DS - H - E, c2r.C_PM[0], DS + H + E, c2r.C_PM[1], "VDD")
    m(DS - H, c2r.C_PM[0], DS + H, kit.ROW_H, "VDD")
    m(D1 - H - E, c2r.C_PT[0], D1 + H + E, c2r.C_PT[1], "VDD")
    m(D1 - H, c2r.C_PT[0], D1 + H, kit.ROW_H, "VDD")

    # Q: side column, run to g1's pad, landing
    m(DQ - H, c2r.C_NL[0] - E, DQ + H, P_Q[-1] + kit.CNT_A + E, "Q")
    m(DQ - H, Q_LANE[0], QX + H, Q_LANE[1], "Q")
    m(QX - H, Q_LANE[0] - E, QX + H, Q_LANE[1] + E, "Q")
    q_pin = m(DQ - H, LAND_Q[1] - LAND_LONG, LAND_Q[0] + LAND_SHORT, LAND_Q[1] + LAND_LONG, "Q")

    # X: d1 up to the run, the run to d3 and d5, the lane to the inverter gate
    m(D1 - H - E, c2r.C_NM[0], D1 + H + E, c2r.C_NM[1], "X")
    m(D1 - H, c2r.C_NM[0], D1 + H, X_RUN[1], "X")
    m(D1 - H, X_RUN[0], D5 + H, X_RUN[1], "X")
    for d in (D3, D5):
        m(d - H - E, c2r.C_PM[0], d + H + E, c2r.C_PM[1], "X")
        m(d - H, X_RUN[0], d + H, c2r.C_PM[1], "X")
    m(XX - H, X_LANE[0] - E, XX + H, X_LANE[1] + E, "X")
    m(XX - H, X_LANE[0], D1 + H, X_LANE[1], "X")

    # kn: d0 down to the low run, under X and rn, up to d4
    for d in (D0, D4):
        m(d - H - E, c2r.C_NM[0], d + H + E, c2r.C_NM[1], "kn")
        m(d - H, KN_RUN[0], d + H, c2r.C_NM[1], "kn")
    m(D0 - H, KN_RUN[0], D4 + H, KN_RUN[1], "kn")

    # rn: d3 up to the high run, over kn, down to d5
    for d in (D3, D5):
        m(d - H - E, c2r.C_NM[0], d + H + E, c2r.C_NM[1], "rn")
        m(d - H, c2r.C_NM[0], d + H, RN_RUN[1], "rn")
    m(D3 - H, RN_RUN[0], D5 + H, RN_RUN[1], "rn")

    # kp: d0 down to the band row, under VDD, up at d2 over X, down to d4
    m(D0 - H - E, c2r.C_PT[0], D0 + H + E, c2r.C_PT[1], "kp")
    m(D0 - H, c2r.C_PM[0], D0 + H, c2r.C_PT[1], "kp")
    m(D0 - H, c2r.C_PM[0], D2 + H, c2r.C_PM[1], "kp")
    m(D2 - H, c2r.C_PM[0], D2 + H, c2r.C_PT[1], "kp")
    m(D2 - H, c2r.C_PT[0], D4 + H, c2r.C_PT[1], "kp")
    m(D4 - H, c2r.C_PM[0], D4 + H, c2r.C_PT[1], "kp")
    m(D4 - H - E, c2r.C_PM[0], D4 + H + E, c2r.C_PM[1], "kp")

    # EN (uv_c2r_1's B): g2's Cont up to the run, which is drawn across the middle
    m(G2 - H, EN_C2[0] - E, G2 + H, EN_RUN[1], "B")

    # A pad from the bridge's Cont, landing at (2.88, 1.68)
    a_y0, a_y1 = LAND_A[1] - LAND_SHORT, LAND_A[1] + LAND_SHORT
    a_pin = m(D3 - H - E, a_y0, D3 - H - E + span_for_area(a_y1 - a_y0), a_y1, "A")
    return {"A": a_pin, "Q": q_pin}


# ----------------------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------------------
def layout() -> Cell:
    if AI0 < kit.ACT_SIDE:
        raise TemplateError(f"{NAME}: Activ starts at {AI0} nm, within {kit.ACT_SIDE} nm of the side")
    c = row_cell(NAME, WIDTH)
    pins = {rail: draw_rail(c, rail, mirrored=(rail == "F")) for rail in RAILS}

    def cut(layer, x, y0):
        c.add(layer, x - H, y0, x + H, y0 + kit.CNT_A)

    # shared VSS and VDD column
    cut("ndiffc", MID, c2r.C_NL[0])
    cut("pdiffc", MID, c2r.C_PM[0])
    c.add("metal1", MID - H, 0, MID + H, c2r.C_NL[1] + E, "VSS")
    c.add("metal1", MID - H - E, c2r.C_PM[0], MID + H + E, c2r.C_PM[1], "VDD")
    c.add("metal1", MID - H, c2r.C_PM[0], MID + H, kit.ROW_H, "VDD")

    # RESET_B: GatPoly run from g6 to g6 with the Cont on the middle column
    c.add("poly", G6 - HG, R_RUN[0], WIDTH - G6 + HG, R_RUN[1])
    cut("polycont", MID, A_C[0])
    r_y0, r_y1 = R_RUN[0], EN_RUN[0] - kit.M1_B
    r_half = span_for_area(r_y1 - r_y0) // 2
    r_pin = c.add("metal1", MID - r_half, r_y0, MID + r_half, r_y1, "RESET_B")

    # EN run from g2 of the T rail to g2 of the F rail, over both g5 Conts
    c.add("metal1", G2 - H, EN_RUN[0], WIDTH - G2 + H, EN_RUN[1], "EN")
    en_pin = c.add("metal1", LAND_EN[0] - LAND_LONG, EN_RUN[0], LAND_EN[0] + LAND_LONG, EN_RUN[1], "EN")

    c.pin("DT", pins["T"]["A"], "INPUT", LAND_A)
    c.pin("DF", pins["F"]["A"], "INPUT", (WIDTH - LAND_A[0], LAND_A[1]))
    c.pin("EN", en_pin, "INPUT", LAND_EN)
    c.pin("RESET_B", r_pin, "INPUT", LAND_R)
    c.pin("QT", pins["T"]["Q"], "OUTPUT", LAND_Q)
    c.pin("QF", pins["F"]["Q"], "OUTPUT", (WIDTH - LAND_Q[0], LAND_Q[1]))
    return c
