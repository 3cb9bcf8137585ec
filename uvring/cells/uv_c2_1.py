# ----------------------------------------------------------------------------------------
# uv_c2_1.py  Two-input C-element, x1 drive
# ----------------------------------------------------------------------------------------
from __future__ import annotations

from ..netlist import Device
from ..template import Cell, TemplateError, row_cell
from .. import kit

NAME = "uv_c2_1"
FUNCTION = "C2"
FORM = ('conventional C-element credited to Sutherland ("Micropipelines"), as drawn in Shams, '
        'Ebergen and Elmasry, "Modeling and comparing CMOS implementations of the C-element", '
        'and in Sparsø and Furber, "Principles of Asynchronous Circuit Design", chapter 2; '
        'blocks as "Return-to-One Protocol for Reducing Static Power in C-Elements of QDI '
        'Circuits Employing m-of-n Codes", section IV, Figure 7(a)')
PORTS = ["A", "B", "Q", "VDD", "VSS"]
DIRECTIONS = {"A": "I", "B": "I", "Q": "O", "VDD": "B", "VSS": "B"}
SITES = 8

# ----------------------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------------------
# Block (2) only holds X while A and B differ, so it never fights block (0) and is drawn
# narrow. Block (0) is sized for equal rise and fall of Q at 33 ps and 10 fF, tt: its PMOS
# stack as wide as NW.c lets the PMOS Activ reach into the gap, its NMOS stack narrowed to
# match.
N, P = kit.NMOS, kit.PMOS
W_N1, W_P1 = 740, 1120      # block (1): as sg13g2_inv_1
W_N0, W_P0 = 640, 1240      # block (0): each series device
W_K = 300                   # block (2): narrow keeper, N and P (least contacted Activ)

DEVICES = [
    Device("MN0A", N, "fn", "A", "VSS", W_N0, "0"),
    Device("MN0B", N, "X", "B", "fn", W_N0, "0"),
    Device("MP0A", P, "fp", "A", "VDD", W_P0, "0"),
    Device("MP0B", P, "X", "B", "fp", W_P0, "0"),
    Device("MN1", N, "Q", "X", "VSS", W_N1, "1"),
    Device("MP1", P, "Q", "X", "VDD", W_P1, "1"),
    Device("MN2A", N, "kn", "A", "VSS", W_K, "2"),
    Device("MN2B", N, "kn", "B", "VSS", W_K, "2"),
    Device("MN2Q", N, "X", "Q", "kn", W_K, "2"),
    Device("MP2A", P, "kp", "A", "VDD", W_K, "2"),
    Device("MP2B", P, "kp", "B", "VDD", W_K, "2"),
    Device("MP2Q", P, "X", "Q", "kp", W_K, "2"),
]

# ----------------------------------------------------------------------------------------
# Vertical plan (nm)
# ----------------------------------------------------------------------------------------
# NMOS gates start at 480 (pSD.j: 300 clear of the tie's pSD band, which ends at 180) and
# PMOS gates end at 3300 (pSD.i: 300 inside the pSD band's 3600). Block (0)'s PMOS Activ
# starts at 2060, NW.c inside the NWell's 1750.
N_Y0, N_K1 = 480, 780                      # NMOS Activ: bottom, keeper top
N_Y1 = N_Y0 + W_N1                         # 1220: block (1) top
N_F1 = N_Y0 + W_N0                         # 1120: block (0) top
P_Y1, P_K0 = 3300, 3000                    # PMOS Activ: top, keeper bottom
P_Y0 = P_Y1 - W_P1                         # 2180: block (1) bottom
P_F0 = P_Y1 - W_P0                         # 2060: block (0) bottom
C_N = (550, 710)                           # low Cont row in the NMOS strip
C_N2 = (890, 1050)                         # second row (X, Q)
C_P = (3070, 3230)                         # high Cont row in the PMOS strip
C_P2 = (2730, 2890)                        # second row (X)


def layout() -> Cell:
    c = row_cell(NAME, SITES * kit.SITE_W)
    H = kit.CNT_A // 2                                     # 80: half a Cont
    if N_F1 < C_N2[1] + kit.CNT_C:
        raise TemplateError(f"{NAME}: block (0) NMOS top {N_F1} leaves X's Cont at d3 unenclosed")

    # ------------------------------------------------------------------------------------
    # Euler path and column budget
    # ------------------------------------------------------------------------------------
    # Graph of the NMOS network (device gate in brackets); the PMOS graph is its mirror, with
    # VDD, kp and fp for VSS, kn and fn:
    #   VSS-fn (A), fn-X (B), VSS-kn (A), VSS-kn (B), kn-X (Q), VSS-Q (X, block 1)
    # Odd nodes kn and Q, so one path runs from kn to Q, the same gate order in both networks:
    #   kn | A | VSS | A | fn | B | X | Q | kn | B | VSS | X | Q
    #       g1        g2       g3     g4       g5        g6
    # One Activ strip a network, six gates, diffusion nodes d0..d6, only fn (d2) without Cont.
    # Width from the column budget: strip ends 2 x 0.34, four contacted pitches 4 x 0.51, one
    # series pitch 0.31, plus gate widths and 0.105 um at each side:
    #   0.105 + 0.34 + 0.13 + 4 x 0.51 + 0.31 + 0.34 + 0.105 = 3.37 um  ->  8 sites (3.84 um).
    # Drawn: 8 sites. The X node d3 is 0.03 um wider than a contacted pitch, so that the narrow
    # keeper Activ can step down 0.07 um clear of g4 (Gat.d), and d5 is 0.05 um wider, so that
    # the B Cont on g5 keeps Cnt.e from the inverter's Activ. Activ starts 0.30 um from the left
    # side so that the A and Q landings fall on the track grid.

    # Columns (nm): Activ edge, gate centres g1..g6, Cont centres d0..d6.
    a = 300
    g1 = a + kit.STRIP_END + kit.GAT_A // 2                # 705
    g2 = g1 + kit.CONTACTED_PITCH                          # 1215
    g3 = g2 + kit.SERIES_PITCH                             # 1525
    hg = kit.GAT_A // 2
    d3 = g3 + hg + kit.CNT_F + H                           # 1780
    s3 = d3 + H + kit.CNT_C                                # 1930: function -> keeper step
    g4 = s3 + kit.GAT_D + hg                               # 2065: Gat.d clear of the step
    g5 = g4 + kit.CONTACTED_PITCH                          # 2575
    g6 = g5 + kit.CONTACTED_PITCH + 50                     # 3135
    d0 = a + kit.CNT_C + H                                 # 450
    d1 = (g1 + g2) // 2                                    # 960
    d2 = (g2 + g3) // 2                                    # 1370
    d4 = (g4 + g5) // 2                                    # 2320
    d5 = (g5 + g6) // 2                                    # 2855
    d6 = g6 + hg + kit.CNT_F + H                           # 3390
    aR = d6 + H + kit.CNT_C                                # 3540
    s1 = g1 + hg + kit.GAT_D                               # 840: keeper -> function step
    s5 = g5 + 150 + kit.GAT_D                              # 2795: keeper -> inverter step (B pad)

    # ------------------------------------------------------------------------------------
    # Activ
    # ------------------------------------------------------------------------------------
    c.add("ndiff", a, N_Y0, aR, N_K1)
    c.add("ndiff", s1, N_K1, s3, N_F1)
    c.add("ndiff", s5, N_K1, aR, N_Y1)
    c.add("pdiff", a, P_K0, aR, P_Y1)
    c.add("pdiff", s1, P_F0, s3, P_K0)
    c.add("pdiff", s5, P_Y0, aR, P_K0)

    # ------------------------------------------------------------------------------------
    # GatPoly
    # ------------------------------------------------------------------------------------
    pb, pt = N_Y0 - kit.GAT_C, P_Y1 + kit.GAT_C            # 300, 3480
    for g in (g1, g2, g3, g5, g6):
        c.add("poly", g - hg, pb, g + hg, pt)

    # g4 (Q) split in two, each half with a pad shifted towards d4
    q_lo = (1280, 1440)                                    # Cont on the NMOS half
    q_hi = (2070, 2230)                                    # Cont on the PMOS half
    c.add("poly", g4 - hg, pb, g4 + hg, q_lo[1] + kit.CNT_D)
    c.add("poly", g4 - hg, q_lo[0] - kit.CNT_D, g4 + 235, q_lo[1] + kit.CNT_D)
    c.add("poly", g4 - hg, q_hi[0] - kit.CNT_D, g4 + hg, pt)
    c.add("poly", g4 - hg, q_hi[0] - kit.CNT_D, g4 + 235, q_hi[1] + kit.CNT_D)

    # A: bridge g1-g2
    a_c = (1600, 1760)
    c.add("poly", g1 - hg, a_c[0] - kit.CNT_D, g2 + hg, a_c[1] + kit.CNT_D)

    # B: run g3 -> g5 through the split in g4
    b_run = (1690, 1820)
    c.add("poly", g3 - hg, b_run[0], g5 + hg, b_run[1])

    # B pad on g5, and X pad on g6 (shifted towards d5)
    b_c = (2540, 2700)
    c.add("poly", g5 - 150, b_c[0] - kit.CNT_D, g5 + 150, b_c[1] + kit.CNT_D)
    x_c = (1360, 1520)
    c.add("poly", g6 - 235, x_c[0] - kit.CNT_D, g6 + hg, x_c[1] + kit.CNT_D)

    # ------------------------------------------------------------------------------------
    # Contacts
    # ------------------------------------------------------------------------------------
    def cut(layer, x, y0):
        c.add(layer, x - H, y0, x + H, y0 + kit.CNT_A)

    cut("ndiffc", d0, C_N[0])          # kn
    cut("ndiffc", d1, C_N[0])          # VSS
    cut("ndiffc", d3, C_N2[0])         # X
    cut("ndiffc", d4, C_N[0])          # kn
    cut("ndiffc", d5, C_N[0])          # VSS
    cut("ndiffc", d6, C_N[0])          # Q
    cut("ndiffc", d6, C_N2[0])         # Q
    cut("pdiffc", d0, C_P[0])          # kp
    cut("pdiffc", d1, C_P[0])          # VDD
    cut("pdiffc", d3, C_P2[0])         # X
    cut("pdiffc", d4, C_P[0])          # kp
    cut("pdiffc", d5, C_P[0])          # VDD
    for y0 in (2250, 2590, 2930):
        cut("pdiffc", d6, y0)          # Q
    cut("polycont", d1, a_c[0])                    # A
    cut("polycont", g4 + 85, q_lo[0])              # Q, NMOS half of g4
    cut("polycont", g4 + 85, q_hi[0])              # Q, PMOS half of g4
    cut("polycont", g5, b_c[0])                    # B
    cut("polycont", g6 - 85, x_c[0])               # X

    # ------------------------------------------------------------------------------------
    # Metal1
    # ------------------------------------------------------------------------------------
    m = lambda x0, y0, x1, y1, net: c.add("metal1", x0, y0, x1, y1, net)
    e = kit.M1_C1

    # rails' drops
    m(d1 - H - e, 0, d1 + H + e, C_N[1], "VSS")
    m(d5 - H - e, 0, d5 + H + e, C_N[1], "VSS")
    m(d1 - H - e, C_P[0], d1 + H + e, kit.ROW_H, "VDD")
    m(d5 - H - e, C_P[0], d5 + H + e, kit.ROW_H, "VDD")

    # kn: d0 up, over d1's rail Cont, down at d2, under X, to d4
    m(d0 - H, C_N[0] - e, d0 + H, C_N2[1], "kn")
    m(d0 - H, C_N2[0], d2 + H, C_N2[1], "kn")
    m(d2 - H, C_N[0], d2 + H, C_N2[1], "kn")
    m(d2 - H, C_N[0], d4 + H + e, C_N[1], "kn")

    # kp: mirror
    m(d0 - H, C_P2[0], d0 + H, C_P[1] + e, "kp")
    m(d0 - H, C_P2[0], d2 + H, C_P2[1], "kp")
    m(d2 - H, C_P2[0], d2 + H, C_P[1], "kp")
    m(d2 - H, C_P[0], d4 + H + e, C_P[1], "kp")

    # X: column at d3, NMOS run under the Q Cont to g6's pad
    m(d3 - H, C_N2[0], d3 + H, C_P2[1], "X")
    m(d3 - H - e, C_N2[0], d3 + H + e, C_N2[1], "X")
    m(d3 - H - e, C_P2[0], d3 + H + e, C_P2[1], "X")
    m(d3 - H - e, C_N2[0], g6 - 5, C_N2[1], "X")
    m(g6 - 165, C_N2[0], g6 - 5, x_c[1] + e, "X")

    # Q: the two halves of g4 joined over the B run, a run to d6, the output column
    m(g4 + 5, q_lo[0] - e, g4 + 165, q_hi[1] + e, "Q")
    m(g4 + 5, 1750, d6 + H, 1910, "Q")
    m(d6 - H, C_N[0] - e, d6 + H, 2930 + kit.CNT_A + e, "Q")

    # A pad
    a_pin = m(815, 1520, 1105, 1840, "A")

    # B pad: Cont on g5 and a landing on the grid at (2.88, 2.52)
    b_pin = m(g5 - H - e, 2415, 3025, b_c[1] + e, "B")

    # Q landing at (3.36, 2.52)
    q_pin = m(3255, 2375, 3465, 2665, "Q")

    c.pin("A", a_pin, "INPUT", (960, 1680))
    c.pin("B", b_pin, "INPUT", (2880, 2520))
    c.pin("Q", q_pin, "OUTPUT", (3360, 2520))
    return c
