# ----------------------------------------------------------------------------------------
# uv_c3r_1.py  Three-input C-element with active-low reset, x1 drive
# ----------------------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass

from ..netlist import Device
from ..template import Cell, TemplateError, row_cell
from .. import kit

NAME = "uv_c3r_1"
FUNCTION = "C3R"
FORM = ('conventional (Sutherland) C-element of three inputs with reset: Shams, Ebergen and '
        'Elmasry, "Modeling and comparing CMOS implementations of the C-element"; Sparsø and '
        'Furber, "Principles of Asynchronous Circuit Design", chapter 2; blocks and reset '
        'devices as "Return-to-One Protocol for Reducing Static Power in C-Elements of QDI '
        'Circuits Employing m-of-n Codes", section IV, Figures 7(a) and 8(a)')
PORTS = ["A", "B", "C", "RESET_B", "Q", "VDD", "VSS"]
DIRECTIONS = {"A": "I", "B": "I", "C": "I", "RESET_B": "I", "Q": "O", "VDD": "B", "VSS": "B"}
SITES = 11

# ----------------------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------------------
# As uv_c2r_1 with a third input: block (0) holds three devices in series a network and the
# keeper three in parallel. The NMOS pull-downs of blocks (0) and (2) end at rn, which MNR
# ties to VSS while RESET_B is high; MPR pulls X up while RESET_B is low, so Q = 0 for every
# input vector.
# Sized for equal rise and fall of Q at 33 ps and 10 fF, tt: block (0)'s PMOS stack is as
# wide as NW.c lets its Activ reach into the gap, and its NMOS devices are narrowed until the
# four-high NMOS path (MNR and three series devices) gives a mean rise of the three pins
# within 3 ps of their mean fall (one-point runs of uvring.charz on the extracted cell).
# Each pin's own edges differ, because its place in the two stacks differs (A is at the
# rail end of the NMOS stack and at X in the PMOS one, C the other way round).
N, P = kit.NMOS, kit.PMOS
W_N1, W_P1 = 740, 1120      # block (1): as sg13g2_inv_1
W_N0, W_P0 = 610, 1240      # block (0): each series device
W_K = 300                   # block (2): narrow keeper, N and P (least contacted Activ)
W_NR = 900                  # MNR: series foot
W_PR = 740                  # MPR: parallel to X

DEVICES = [
    Device("MN0A", N, "fn1", "A", "rn", W_N0, "0"),
    Device("MN0B", N, "fn2", "B", "fn1", W_N0, "0"),
    Device("MN0C", N, "X", "C", "fn2", W_N0, "0"),
    Device("MP0A", P, "X", "A", "fp1", W_P0, "0"),
    Device("MP0B", P, "fp1", "B", "fp2", W_P0, "0"),
    Device("MP0C", P, "fp2", "C", "VDD", W_P0, "0"),
    Device("MN1", N, "Q", "X", "VSS", W_N1, "1"),
    Device("MP1", P, "Q", "X", "VDD", W_P1, "1"),
    Device("MN2A", N, "kn", "A", "rn", W_K, "2"),
    Device("MN2B", N, "kn", "B", "rn", W_K, "2"),
    Device("MN2C", N, "kn", "C", "rn", W_K, "2"),
    Device("MN2Q", N, "X", "Q", "kn", W_K, "2"),
    Device("MP2A", P, "X", "A", "kp", W_K, "2"),
    Device("MP2B", P, "X", "B", "kp", W_K, "2"),
    Device("MP2C", P, "X", "C", "kp", W_K, "2"),
    Device("MP2Q", P, "kp", "Q", "VDD", W_K, "2"),
    Device("MNR", N, "rn", "RESET_B", "VSS", W_NR, "r"),
    Device("MPR", P, "X", "RESET_B", "VDD", W_PR, "r"),
]

# ----------------------------------------------------------------------------------------
# Euler path and column budget
# ----------------------------------------------------------------------------------------
# Graphs (device gate in brackets):
#   N: rn-fn1 (A), fn1-fn2 (B), fn2-X (C), rn-kn (A), rn-kn (B), rn-kn (C), kn-X (Q),
#      rn-VSS (RESET_B), VSS-Q (X)
#   P: X-fp1 (A), fp1-fp2 (B), fp2-VDD (C), X-kp (A), X-kp (B), X-kp (C), kp-VDD (Q),
#      X-VDD (RESET_B), VDD-Q (X)
# With three keeper devices the keeper node is even, so the odd nodes are rn and Q (N), X
# and Q (P). One path each in the common gate order B_k A_k A_f B_f C_f Q_k C_k RESET_B X_inv:
#   N: rn |B| kn |A| rn |A| fn1 |B| fn2 |C| X   |Q| kn |C| rn |R| VSS |X| Q
#   P: X  |B| kp |A| X  |A| fp1 |B| fp2 |C| VDD |Q| kp |C| X  |R| VDD |X| Q
#      d0     d1     d2     d3      d4      d5      d6     d7     d8      d9
# This is uv_c2r_1's order with B_k added at the left and a third series device in block
# (0); C takes the place of uv_c2r_1's B, crossing Q_k through a split in its gate.
# One Activ strip a network, nine gates, d3 and d4 without Cont.
# Width from the column budget: strip ends 2 x 0.34, six contacted gaps 6 x 0.38, two
# series gaps 2 x 0.18, nine gates, 0.105 um at each side:
#   0.105 + 0.34 + 9 x 0.13 + 6 x 0.38 + 2 x 0.18 + 0.34 + 0.105 = 4.70 um  ->  10 sites.
# The middle gate of a three-high stack has no neighbour to bridge to, so B needs a contact
# on g4 itself, and its pad takes 0.18 um more than two series gaps (0.40 um each side of
# g4 in place of 0.31 um). X's Cont at d5 sits on a bump of Activ above the NMOS strip, as
# in uv_c2r_1 (0.06 um more). d2 is 0.06 um wider: rn's Cont sits below the raised keeper
# band, Cnt.c inside its step, and in uv_c3s_1 the PMOS band reaches past X's Cont there,
# Gat.d short of g3. Predicted: 4.70 + 0.18 + 0.06 + 0.06 = 5.00 um  ->  11 sites
# (5.28 um), under the locked goal of 12 sites. g9 stands 0.115 um further from g8 than a
# contacted pitch, so that X's pad on g9 clears RESET_B's landing and each signal pin has a
# Metal2 track of its own (C and RESET_B on one track left the router no access pattern).
# Drawn: 5.00 + 0.115 = 5.115 um, Activ from 0.27 to 5.175 um, 11 sites.
#
# Metal1 crossings, in the role of each network (uv_c3s_1 draws this plan mirrored):
# rn (d0, d2, d7) runs below kn (d1, d6) in the NMOS strip; kn climbs over rn's Cont at d2
# and comes down at d3. X's NMOS Cont at d5 sits above both. In the PMOS strip X (d0, d2,
# d7) runs on a row below kp (d1, d6), kp climbs over X's Cont at d2 and comes down at d3,
# under VDD's Cont at d5. A is a GatPoly bridge g2-g3, B a Metal1 run between pads on g1 and
# g4 above the A pad, C a GatPoly run g5-g7 through the split in g6.


# ----------------------------------------------------------------------------------------
# Rows (nm, in the NMOS strip's role: uv_c3s_1 mirrors them about the row's middle)
# ----------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Rows:
    n_func: int                 # block (0) Activ top (role N)
    n_rail: int                 # series rail device Activ top (MNR, MPS)
    n_inv: int                  # inverter Activ top (role N)
    p_func: int                 # block (0) Activ bottom (role P)
    p_par: int                  # parallel device Activ bottom (MPR, MNS)
    p_inv: int                  # inverter Activ bottom (role P)
    a_cont: tuple[int, int]     # A Cont on the g2-g3 bridge
    a_pin: tuple[int, int, int, int]
    a_access: tuple[int, int]
    b_cont1: tuple[int, int]    # B Cont on g1
    b_cont4: tuple[int, int]    # B Cont on g4
    b_run: tuple[int, int]      # B Metal1 run g1-g4
    b_pin: tuple[int, int, int, int]
    b_access: tuple[int, int]
    c_run: tuple[int, int]      # C GatPoly run g5-g7
    q_hi: tuple[int, int]       # Q Cont on the role-P half of g6
    c_cont: tuple[int, int]     # C Cont on g7
    c_pin: tuple[int, int, int, int]
    c_access: tuple[int, int]
    r_cont: tuple[int, int]     # RESET_B (SET) Cont on g8
    r_pin: tuple[int, int, int, int]
    r_access: tuple[int, int]
    x_cont: tuple[int, int]     # X Cont on g9
    q_pin: tuple[int, int, int, int]
    q_access: tuple[int, int]


# Fixed rows (role coordinates)
N_Y0, P_Y1 = 480, 3300                  # strip outer edges (pSD.j, pSD.i)
N_K = (710, 1010)                       # NMOS keeper band, raised so that rn passes under it
P_K = (2660, 2960)                      # PMOS keeper band
N_BUMP = 1400                           # top of the X bump at d5
RN_RUN = (kit.RAIL_HALF + kit.M1_E, kit.RAIL_HALF + kit.M1_E + kit.M1_A)   # 440..600
C_NL = (550, 710)                       # NMOS low Cont row (rn at d2, VSS, Q)
C_NM = (780, 940)                       # NMOS band Cont row (rn, kn), kn run from d3
C_N2 = (890, 1050)                      # kn run over rn's Cont at d2
C_NT = (1170, 1330)                     # X Cont at d5, Q Cont on g6, Q run
X_RUN = (2390, 2550)                    # X run under the PMOS band
C_PM = (2730, 2890)                     # PMOS band Cont row (X, kp, VDD at d8), kp run from d3
C_PT = (3070, 3230)                     # PMOS top Cont row (VDD at d5), kp run over d2

ROWS = Rows(
    n_func=N_Y0 + W_N0, n_rail=N_Y0 + W_NR, n_inv=N_Y0 + W_N1,
    p_func=P_Y1 - W_P0, p_par=P_Y1 - W_PR, p_inv=P_Y1 - W_P1,
    a_cont=(1650, 1810), a_pin=(1120, 1575, 1600, 1810), a_access=(1440, 1680),
    b_cont1=(2020, 2180), b_cont4=(1650, 1810), b_run=(1995, 2205),
    b_pin=(545, 1995, 2285, 2205), b_access=(960, 2100),
    c_run=(1580, 1710), q_hi=(1960, 2120),
    c_cont=(2020, 2180), c_pin=(3590, 1995, 4030, 2205), c_access=(3840, 2100),
    r_cont=(1540, 1700), r_pin=(4215, 1535, 4425, 1825), r_access=(4320, 1680),
    x_cont=(1880, 2040),
    q_pin=(4655, 1155, 4990, 1365), q_access=(4800, 1260),
)

# Columns (nm): Activ edges, gate centres g1..g9, Cont centres d0..d9, Activ steps
H = kit.CNT_A // 2                                     # 80: half a Cont
HG = kit.GAT_A // 2                                    # 65: half a gate
PAD = H + kit.CNT_D                                    # 150: half a GatPoly pad
A0 = 270                                               # Activ left edge
G1 = A0 + kit.STRIP_END + HG                           # 675
G2 = G1 + kit.CONTACTED_PITCH                          # 1185
S2 = G2 + HG + kit.GAT_D                               # 1320: keeper -> function step
D2 = S2 + kit.CNT_C + H                                # 1470: rn Cont below the band, Cnt.c
G3 = D2 + H + kit.CNT_C + kit.GAT_D + HG               # 1755: room for uv_c3s_1's band past d2
G4 = G3 + 400                                          # 2155: B pad 0.185 um clear of g3
G5 = G4 + 400                                          # 2555: and of g5
D5 = G5 + HG + kit.GAT_D + kit.CNT_C + H               # 2840: bump Gat.d clear of g5
S5 = D5 + H + kit.CNT_C                                # 2990: function -> keeper step
G6 = S5 + kit.GAT_D + HG                               # 3125
G7 = G6 + kit.CONTACTED_PITCH                          # 3635
G8 = G7 + kit.CONTACTED_PITCH                          # 4145
G9 = G8 + kit.CONTACTED_PITCH + 115                    # 4770: X pad clear of RESET_B's landing
D0 = A0 + kit.CNT_C + H                                # 420
D1 = (G1 + G2) // 2                                    # 930
D3 = (G3 + G4) // 2                                    # 1955: kn and kp come down
D6 = (G6 + G7) // 2                                    # 3380
D7 = (G7 + G8) // 2                                    # 3890
D8 = G8 + 310                                          # 4455
D9 = G9 + HG + kit.CNT_F + H                           # 5025
AR = D9 + H + kit.CNT_C                                # 5175: Activ right edge
S6 = G7 + HG + kit.GAT_D                               # 3770: keeper -> rail and parallel devices
S7 = G8 + HG + kit.GAT_D                               # 4280: parallel device -> inverter (role P)
S7N = G8 + HG + kit.ACT_C                              # 4440: rail device -> inverter (role N)
QX = S5 + kit.CNT_E + H                                # 3210: Q Cont on g6, Cnt.e clear of the bump
CX = G7 + 85                                           # 3720: C Cont on g7
RX = G8 - 90                                           # 4055: RESET_B (SET) Cont on g8, Cnt.e
                                                       # clear of uv_c3s_1's taller inverter
XX = G9 - 85                                           # 4685: X Cont on g9


def spaced_rows(low: int, high: int) -> list[tuple[int, int]]:
    """Cont rows at Cont pitch from the top of an Activ span down, Cnt.c inside it."""
    rows, top = [], high - kit.CNT_C
    while top - kit.CNT_A >= low + kit.CNT_C:
        rows.append((top - kit.CNT_A, top))
        top -= kit.CNT_A + kit.CNT_B
    return sorted(rows)


def draw(name: str, sites: int, rows: Rows, mirror: bool, nets: dict[str, str],
         pins: dict[str, str]) -> Cell:
    """The plan above in a row cell. With mirror, y runs from the top, NMOS and PMOS layers
    change places and each net takes its name from nets."""
    c = row_cell(name, sites * kit.SITE_W)
    e = kit.M1_C1                                          # 50: Metal1 endcap
    if AR > sites * kit.SITE_W - kit.ACT_SIDE:
        raise TemplateError(f"{name}: Activ ends at {AR} nm, within {kit.ACT_SIDE} nm of the side")
    swap = {"ndiff": "pdiff", "pdiff": "ndiff", "ndiffc": "pdiffc", "pdiffc": "ndiffc"}

    def add(layer, x0, y0, x1, y1, net=None):
        if mirror:
            layer = swap.get(layer, layer)
            y0, y1 = kit.ROW_H - y1, kit.ROW_H - y0
        return c.add(layer, x0, y0, x1, y1, None if net is None else nets.get(net, net))

    def cut(layer, x, y0):
        add(layer, x - H, y0, x + H, y0 + kit.CNT_A)

    def m(x0, y0, x1, y1, net):
        return add("metal1", x0, y0, x1, y1, net)

    def pad(x, row, net):
        m(x - H - e, row[0], x + H + e, row[1], net)

    # ------------------------------------------------------------------------------------
    # Activ
    # ------------------------------------------------------------------------------------
    add("ndiff", A0, N_K[0], S2, N_K[1])                   # B_k, A_k band
    add("ndiff", S2, N_Y0, S5, rows.n_func)                # block (0)
    if rows.n_func < N_BUMP:
        add("ndiff", D5 - H - kit.CNT_C, rows.n_func, S5, N_BUMP)   # X bump
    add("ndiff", D5, N_K[0], AR, N_K[1])                   # Q_k, C_k band

    # The wider of the rail device and the inverter keeps Act.c beyond g8, and the
    # narrower starts Gat.d after it (uv_c3r_1's MNR is the wider, uv_c3s_1's inverter).
    if rows.n_rail > rows.n_inv:
        add("ndiff", S6, N_Y0, S7N, rows.n_rail)           # rail device
        add("ndiff", S6, N_Y0, AR, rows.n_inv)             # block (1)
    else:
        add("ndiff", S6, N_Y0, S7, rows.n_rail)
        add("ndiff", S7, N_Y0, AR, rows.n_inv)
    if rows.p_par < rows.p_inv:
        raise TemplateError(f"{name}: the plan has no parallel device wider than the inverter")
    add("pdiff", S6, rows.p_par, S7, P_Y1)                 # parallel device
    add("pdiff", S7, rows.p_inv, AR, P_Y1)                 # block (1)
    add("pdiff", S2, rows.p_func, S5, P_Y1)                # block (0)

    # A role-P block (0) narrower than the band leaves the band in two parts: the left one
    # reaches past X's Cont at d2 (Gat.d short of g3), the right one starts Act.c before g6.
    if rows.p_func <= P_K[0]:
        add("pdiff", A0, P_K[0], AR, P_K[1])               # keeper band
    else:
        add("pdiff", A0, P_K[0], G3 - HG - kit.GAT_D, P_K[1])
        add("pdiff", G6 - HG - kit.ACT_C, P_K[0], AR, P_K[1])
    if min(rows.p_par, rows.p_inv) > P_K[0]:
        raise TemplateError(f"{name}: the role-P rail-side devices must cover the keeper band")

    # ------------------------------------------------------------------------------------
    # GatPoly
    # ------------------------------------------------------------------------------------
    pb, pt = N_Y0 - kit.GAT_C, P_Y1 + kit.GAT_C            # 300, 3480
    for g in (G1, G2, G3, G4, G5, G7, G8, G9):
        add("poly", g - HG, pb, g + HG, pt)

    # g6 (Q) split in two, each half with a pad shifted towards d6
    q_lo = C_NT
    add("poly", G6 - HG, pb, G6 + HG, q_lo[1] + kit.CNT_D)
    add("poly", G6 - HG, q_lo[0] - kit.CNT_D, QX + PAD, q_lo[1] + kit.CNT_D)
    add("poly", G6 - HG, rows.q_hi[0] - kit.CNT_D, G6 + HG, pt)
    add("poly", G6 - HG, rows.q_hi[0] - kit.CNT_D, QX + PAD, rows.q_hi[1] + kit.CNT_D)

    # A: bridge g2-g3; B: pads on g1 and g4
    add("poly", G2 - HG, rows.a_cont[0] - kit.CNT_D, G3 + HG, rows.a_cont[1] + kit.CNT_D)
    for g, row in ((G1, rows.b_cont1), (G4, rows.b_cont4)):
        add("poly", g - PAD, row[0] - kit.CNT_D, g + PAD, row[1] + kit.CNT_D)

    # C: run g5 -> g7 through the split in g6, and a pad on g7 shifted towards d7
    add("poly", G5 - HG, rows.c_run[0], G7 + HG, rows.c_run[1])
    add("poly", CX - PAD, rows.c_cont[0] - kit.CNT_D, CX + PAD, rows.c_cont[1] + kit.CNT_D)

    # RESET_B (SET) pad on g8 shifted towards d7, X pad on g9 shifted towards d8
    add("poly", RX - PAD, rows.r_cont[0] - kit.CNT_D, RX + PAD, rows.r_cont[1] + kit.CNT_D)
    add("poly", XX - PAD, rows.x_cont[0] - kit.CNT_D, G9 + HG, rows.x_cont[1] + kit.CNT_D)

    # ------------------------------------------------------------------------------------
    # Contacts
    # ------------------------------------------------------------------------------------
    cut("ndiffc", D0, C_NM[0])         # rn
    cut("ndiffc", D1, C_NM[0])         # kn
    cut("ndiffc", D2, C_NL[0])         # rn
    cut("ndiffc", D5, C_NT[0])         # X
    cut("ndiffc", D6, C_NM[0])         # kn
    cut("ndiffc", D7, C_NM[0])         # rn
    cut("ndiffc", D8, C_NL[0])         # VSS
    q_n = spaced_rows(N_Y0, rows.n_inv)
    q_p = spaced_rows(rows.p_inv, P_Y1)
    for row in q_n:
        cut("ndiffc", D9, row[0])      # Q
    cut("pdiffc", D0, C_PM[0])         # X
    cut("pdiffc", D1, C_PM[0])         # kp
    cut("pdiffc", D2, C_PM[0])         # X
    cut("pdiffc", D5, C_PT[0])         # VDD
    cut("pdiffc", D6, C_PM[0])         # kp
    cut("pdiffc", D7, C_PM[0])         # X
    cut("pdiffc", D8, C_PM[0])         # VDD
    for row in q_p:
        cut("pdiffc", D9, row[0])      # Q
    cut("polycont", D2, rows.a_cont[0])      # A
    cut("polycont", G1, rows.b_cont1[0])     # B on g1
    cut("polycont", G4, rows.b_cont4[0])     # B on g4
    cut("polycont", QX, q_lo[0])             # Q, role-N half of g6
    cut("polycont", QX, rows.q_hi[0])        # Q, role-P half of g6
    cut("polycont", CX, rows.c_cont[0])      # C
    cut("polycont", RX, rows.r_cont[0])      # RESET_B (SET)
    cut("polycont", XX, rows.x_cont[0])      # X

    # ------------------------------------------------------------------------------------
    # Metal1
    # ------------------------------------------------------------------------------------
    # rails' drops
    m(D8 - H, 0, D8 + H, C_NL[1] + e, "VSS")
    pad(D5, C_PT, "VDD")
    m(D5 - H, C_PT[0], D5 + H, kit.ROW_H, "VDD")
    pad(D8, C_PM, "VDD")
    m(D8 - H, C_PM[0], D8 + H, kit.ROW_H, "VDD")

    # rn: d0 and d7 down to the run, d2 on it, the run under kn and X
    for d in (D0, D7):
        pad(d, C_NM, "rn")
        m(d - H, RN_RUN[0], d + H, C_NM[1], "rn")
    pad(D2, C_NL, "rn")
    m(D0 - H, RN_RUN[0], D7 + H, RN_RUN[1], "rn")

    # kn: d1 up, over rn at d2, down at d3, under X, to d6
    pad(D1, C_NM, "kn")
    m(D1 - H, C_NM[0], D1 + H, C_N2[1], "kn")
    m(D1 - H, C_N2[0], D3 + H, C_N2[1], "kn")
    m(D3 - H, C_NM[0], D3 + H, C_N2[1], "kn")
    m(D3 - H, C_NM[0], D6 + H + e, C_NM[1], "kn")

    # kp: d1 up, over X at d2, down at d3, under VDD at d5, to d6
    pad(D1, C_PM, "kp")
    m(D1 - H, C_PM[0], D1 + H, C_PT[1], "kp")
    m(D1 - H, C_PT[0], D3 + H, C_PT[1], "kp")
    m(D3 - H, C_PM[0], D3 + H, C_PT[1], "kp")
    m(D3 - H, C_PM[0], D6 + H + e, C_PM[1], "kp")

    # X: bump Cont at d5 up to the run, d0, d2 and d7 down to it, the run to g9's pad
    m(D5 - H, C_NT[0] - e, D5 + H, X_RUN[1], "X")
    for d in (D0, D2, D7):
        pad(d, C_PM, "X")
        m(d - H, X_RUN[0], d + H, C_PM[1], "X")
    m(D0 - H, X_RUN[0], XX + H, X_RUN[1], "X")
    m(XX - H, rows.x_cont[0] - e, XX + H, X_RUN[1], "X")

    # Q: the two halves of g6, the run to d9, the output column
    m(QX - H, q_lo[0] - e, QX + H, rows.q_hi[1] + e, "Q")
    m(QX - H, C_NT[0], D9 + H, C_NT[1], "Q")
    m(D9 - H, q_n[0][0] - e, D9 + H, q_p[-1][1] + e, "Q")

    # B: g4's pad up to the run from g1
    pad(G4, rows.b_cont4, "B")
    low, high = sorted((rows.b_cont4[0], rows.b_run[1]))
    m(G4 - H, low, G4 + H, high, "B")

    # RESET_B (SET): the pad on g8 out to the landing, under the C pin
    m(RX - H - e, rows.r_cont[0], rows.r_pin[2], rows.r_cont[1], "RESET_B")

    # pins
    a_pin = m(*rows.a_pin, "A")
    b_pin = m(*rows.b_pin, "B")
    c_pin = m(*rows.c_pin, "C")
    r_pin = m(*rows.r_pin, "RESET_B")
    q_pin = m(*rows.q_pin, "Q")
    for label, rect, direction, (x, y) in (
            ("A", a_pin, "INPUT", rows.a_access), ("B", b_pin, "INPUT", rows.b_access),
            ("C", c_pin, "INPUT", rows.c_access), ("RESET_B", r_pin, "INPUT", rows.r_access),
            ("Q", q_pin, "OUTPUT", rows.q_access)):
        c.pin(pins.get(label, label), rect, direction, (x, kit.ROW_H - y if mirror else y))
    return c


def layout() -> Cell:
    return draw(NAME, SITES, ROWS, False, {}, {})
