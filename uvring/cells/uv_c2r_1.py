# ----------------------------------------------------------------------------------------
# uv_c2r_1.py  Two-input C-element with active-low reset, x1 drive
# ----------------------------------------------------------------------------------------
from __future__ import annotations

from ..netlist import Device
from ..template import Cell, TemplateError, row_cell
from .. import kit

NAME = "uv_c2r_1"
FUNCTION = "C2R"
FORM = ('conventional (Sutherland) C-element with reset: Shams, Ebergen and Elmasry, "Modeling '
        'and comparing CMOS implementations of the C-element"; Sparsø and Furber, "Principles '
        'of Asynchronous Circuit Design", chapter 2; blocks and reset devices as "Return-to-One '
        'Protocol for Reducing Static Power in C-Elements of QDI Circuits Employing m-of-n '
        'Codes", section IV, Figures 7(a) and 8(a)')
PORTS = ["A", "B", "RESET_B", "Q", "VDD", "VSS"]
DIRECTIONS = {"A": "I", "B": "I", "RESET_B": "I", "Q": "O", "VDD": "B", "VSS": "B"}
SITES = 9

# ----------------------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------------------
# The NMOS pull-downs of blocks (0) and (2) end at rn, which MNR ties to VSS while RESET_B
# is high; MPR pulls X up while RESET_B is low, so Q = 0 for every input vector.
# Sized for equal rise and fall of Q at 33 ps and 10 fF, tt: block (0)'s PMOS stack is as
# wide as NW.c lets its Activ reach into the gap, and MNR is widened into the gap until the
# three-high NMOS path matches it. MPR is widened so that the clear is about as fast as a
# data arc's fall; more width adds X capacitance to every data arc.
N, P = kit.NMOS, kit.PMOS
W_N1, W_P1 = 740, 1120      # block (1): as sg13g2_inv_1
W_N0, W_P0 = 740, 1240      # block (0): each series device
W_K = 300                   # block (2): narrow keeper, N and P (least contacted Activ)
W_NR = 900                  # MNR: series foot
W_PR = 740                  # MPR: parallel to X

DEVICES = [
    Device("MN0A", N, "fn", "A", "rn", W_N0, "0"),
    Device("MN0B", N, "X", "B", "fn", W_N0, "0"),
    Device("MP0A", P, "X", "A", "fp", W_P0, "0"),
    Device("MP0B", P, "fp", "B", "VDD", W_P0, "0"),
    Device("MN1", N, "Q", "X", "VSS", W_N1, "1"),
    Device("MP1", P, "Q", "X", "VDD", W_P1, "1"),
    Device("MN2A", N, "kn", "A", "rn", W_K, "2"),
    Device("MN2B", N, "kn", "B", "rn", W_K, "2"),
    Device("MN2Q", N, "X", "Q", "kn", W_K, "2"),
    Device("MP2A", P, "X", "A", "kp", W_K, "2"),
    Device("MP2B", P, "X", "B", "kp", W_K, "2"),
    Device("MP2Q", P, "kp", "Q", "VDD", W_K, "2"),
    Device("MNR", N, "rn", "RESET_B", "VSS", W_NR, "r"),
    Device("MPR", P, "X", "RESET_B", "VDD", W_PR, "r"),
]

# ----------------------------------------------------------------------------------------
# Vertical plan (nm)
# ----------------------------------------------------------------------------------------
# NMOS gates start at 480 (pSD.j: 300 clear of the tie's pSD band) and PMOS gates end at
# 3300 (pSD.i: 300 inside the PMOS pSD band).
N_Y0 = 480                      # NMOS Activ: bottom
N_Y1 = N_Y0 + W_N1              # 1220: block (1) top
N_F1 = N_Y0 + W_N0              # 1220: block (0) top
N_R1 = N_Y0 + W_NR              # 1380: MNR top (1430 at most, Gat.d under the RESET_B pad)
N_K1 = 780                      # keeper band under A_k: top
N_K2 = (710, 1010)              # keeper band under Q_k and B_k, raised so rn passes under it
N_BUMP = 1400                   # X contact bump at d3: top
P_Y1 = 3300                     # PMOS Activ: top
P_Y0 = P_Y1 - W_P1              # 2180: block (1) bottom
P_F0 = P_Y1 - W_P0              # 2060: block (0) bottom, NW.c inside the NWell
P_R0 = P_Y1 - W_PR              # 2560: MPR bottom (2350 at least, Gat.d over the B pad)
P_K = (2660, 2960)              # PMOS keeper band

RN_RUN = (kit.RAIL_HALF + kit.M1_E, kit.RAIL_HALF + kit.M1_E + kit.M1_A)   # rn wire, M1.e clear of the rail
C_NL = (550, 710)               # NMOS low Cont row (kn, rn at d1, VSS, Q)
C_NM = (780, 940)               # NMOS keeper band Cont row (kn, rn at d5), and kn run from d2
C_N2 = (890, 1050)              # second NMOS Cont row (Q), and kn run over rn's Cont at d1
C_NT = (1170, 1330)             # X Cont at d3, Q_k contact and Q run
X_RUN = (2390, 2550)            # X wire in the PMOS strip
C_PM = (2730, 2890)             # PMOS band Cont row (kp, X, VDD at d6)
C_PT = (3070, 3230)             # PMOS top Cont row (VDD at d3), and kp run over X at d1


def layout() -> Cell:
    c = row_cell(NAME, SITES * kit.SITE_W)
    H = kit.CNT_A // 2                                     # 80: half a Cont
    hg = kit.GAT_A // 2                                    # 65: half a gate
    e = kit.M1_C1                                          # 50: Metal1 endcap

    # ------------------------------------------------------------------------------------
    # Euler path and column budget
    # ------------------------------------------------------------------------------------
    # Graphs (device gate in brackets):
    #   N: rn-fn (A), fn-X (B), rn-kn (A), rn-kn (B), kn-X (Q), rn-VSS (RESET_B), VSS-Q (X)
    #   P: X-fp (A), fp-VDD (B), X-kp (A), X-kp (B), kp-VDD (Q), X-VDD (RESET_B), VDD-Q (X)
    # The NMOS keeper has Q at X, the PMOS keeper has Q at VDD and the PMOS function stack A
    # at X, so both networks have odd nodes at the keeper node and Q, and one path each in
    # the common gate order A_k A_f B_f Q_k B_k RESET_B X_inv:
    #   N: kn |A| rn |A| fn |B| X   |Q| kn |B| rn |R| VSS |X| Q
    #   P: kp |A| X  |A| fp |B| VDD |Q| kp |B| X  |R| VDD |X| Q
    #      d0     d1     d2     d3      d4     d5     d6      d7
    # One Activ strip a network, seven gates, fn and fp without Cont.
    # Width from the column budget: strip ends 2 x 0.34, five contacted gaps 5 x 0.38, one
    # series gap 0.18, seven gates, 0.105 um at each side:
    #   0.105 + 0.34 + 7 x 0.13 + 5 x 0.38 + 0.18 + 0.34 + 0.105 = 3.88 um  ->  9 sites (4.32 um).
    # Drawn: d3 is 0.06 um wider than a contacted gap (X's Cont sits on a bump of Activ above
    # the NMOS strip, Gat.d clear of g3, and both strips step down to the keeper band Gat.d
    # clear of g4), so Activ takes 3.73 um, 3.94 um with the sides. Activ starts 0.485 um from
    # the left side so that the four landings fall on separate Metal2 tracks.
    #
    # Metal1 crossings: kn (d0-d4) and rn (d1-d5) interleave, and X leaves d3 between them.
    # The NMOS strip holds three levels at d3: rn on a run below kn and X, kn over rn's
    # Cont at d1 and then down under X, X on a bump above both. The PMOS strip holds the same
    # three at d3: X on a run near the gap, kp over X's Cont at d1 and then down, VDD's Cont on
    # top. B crosses X as a GatPoly run through a split in g4, whose halves Q joins in Metal1.

    # Columns (nm): Activ edge, gate centres g1..g7, Cont centres d0..d7.
    a = 485
    g1 = a + kit.STRIP_END + hg                            # 890
    g2 = g1 + kit.CONTACTED_PITCH                          # 1400
    g3 = g2 + kit.SERIES_PITCH                             # 1710
    d3 = g3 + hg + kit.GAT_D + kit.CNT_C + H               # 1995: bump Gat.d clear of g3
    s3 = d3 + H + kit.CNT_C                                # 2145: function -> keeper step
    g4 = s3 + kit.GAT_D + hg                               # 2280
    g5 = g4 + kit.CONTACTED_PITCH                          # 2790
    g6 = g5 + kit.CONTACTED_PITCH                          # 3300
    g7 = g6 + kit.CONTACTED_PITCH                          # 3810
    d0 = a + kit.CNT_C + H                                 # 635
    d1 = (g1 + g2) // 2                                    # 1145
    d2 = (g2 + g3) // 2                                    # 1555
    d4 = (g4 + g5) // 2                                    # 2535
    d5 = (g5 + g6) // 2                                    # 3045
    d6 = (g6 + g7) // 2                                    # 3555
    d7 = g7 + hg + kit.CNT_F + H                           # 4065
    aR = d7 + H + kit.CNT_C                                # 4215
    s1 = g1 + hg + kit.GAT_D                               # 1025: keeper -> function step
    s5 = g5 + hg + kit.GAT_D                               # 2925: keeper -> MNR and MPR step
    s6 = g6 + hg + kit.GAT_D                               # 3435: MPR -> inverter step (PMOS)
    s6n = g6 + hg + kit.ACT_C                              # 3595: MNR -> inverter step (NMOS)
    if aR > SITES * kit.SITE_W - kit.ACT_SIDE:
        raise TemplateError(f"{NAME}: Activ ends at {aR} nm, within {kit.ACT_SIDE} nm of the side")

    # ------------------------------------------------------------------------------------
    # Activ
    # ------------------------------------------------------------------------------------
    c.add("ndiff", a, N_Y0, s1, N_K1)                      # A_k band
    c.add("ndiff", s1, N_Y0, s3, N_F1)                     # block (0)
    c.add("ndiff", d3 - H - kit.CNT_C, N_F1, s3, N_BUMP)   # X bump
    c.add("ndiff", d3, N_K2[0], aR, N_K2[1])               # Q_k, B_k band
    c.add("ndiff", s5, N_Y0, s6n, N_R1)                    # MNR
    c.add("ndiff", s5, N_Y0, aR, N_Y1)                     # block (1)
    c.add("pdiff", a, P_K[0], aR, P_K[1])                  # keeper band
    c.add("pdiff", s1, P_F0, s3, P_Y1)                     # block (0)
    c.add("pdiff", s5, P_R0, s6, P_Y1)                     # MPR
    c.add("pdiff", s6, P_Y0, aR, P_Y1)                     # block (1)

    # ------------------------------------------------------------------------------------
    # GatPoly
    # ------------------------------------------------------------------------------------
    pb, pt = N_Y0 - kit.GAT_C, P_Y1 + kit.GAT_C            # 300, 3480
    for g in (g1, g2, g3, g5, g6, g7):
        c.add("poly", g - hg, pb, g + hg, pt)

    # g4 (Q) split in two, each half with a pad shifted towards d4
    q_lo = (C_NT[0], C_NT[1])                              # Cont on the NMOS half
    q_hi = (1960, 2120)                                    # Cont on the PMOS half
    qx = s3 + kit.CNT_E + H                                # 2365: Cnt.e clear of the bump
    pad = H + kit.CNT_D
    c.add("poly", g4 - hg, pb, g4 + hg, q_lo[1] + kit.CNT_D)
    c.add("poly", g4 - hg, q_lo[0] - kit.CNT_D, qx + pad, q_lo[1] + kit.CNT_D)
    c.add("poly", g4 - hg, q_hi[0] - kit.CNT_D, g4 + hg, pt)
    c.add("poly", g4 - hg, q_hi[0] - kit.CNT_D, qx + pad, q_hi[1] + kit.CNT_D)

    # A: bridge g1-g2
    a_c = (1600, 1760)
    c.add("poly", g1 - hg, a_c[0] - kit.CNT_D, g2 + hg, a_c[1] + kit.CNT_D)

    # B: run g3 -> g5 through the split in g4, and a pad on g5 shifted towards d5
    b_run = (q_lo[1] + kit.CNT_D + kit.GAT_B, q_lo[1] + kit.CNT_D + kit.GAT_B + kit.GAT_A)
    c.add("poly", g3 - hg, b_run[0], g5 + hg, b_run[1])
    b_c = (2050, 2210)
    bx = g5 + 85
    c.add("poly", g5 - hg, b_c[0] - kit.CNT_D, bx + pad, b_c[1] + kit.CNT_D)

    # RESET_B: pad on g6 shifted towards d5, Gat.b clear of the X pad on g7
    r_c = (1570, 1730)
    rx = g6 - 55
    c.add("poly", rx - pad, r_c[0] - kit.CNT_D, rx + pad, r_c[1] + kit.CNT_D)

    # X: pad on g7 shifted towards d6
    x_c = (1880, 2040)
    xx = g7 - 85
    c.add("poly", xx - pad, x_c[0] - kit.CNT_D, g7 + hg, x_c[1] + kit.CNT_D)

    # ------------------------------------------------------------------------------------
    # Contacts
    # ------------------------------------------------------------------------------------
    def cut(layer, x, y0):
        c.add(layer, x - H, y0, x + H, y0 + kit.CNT_A)

    cut("ndiffc", d0, C_NL[0])         # kn
    cut("ndiffc", d1, C_NL[0])         # rn
    cut("ndiffc", d3, C_NT[0])         # X
    cut("ndiffc", d4, C_NM[0])         # kn
    cut("ndiffc", d5, C_NM[0])         # rn
    cut("ndiffc", d6, C_NL[0])         # VSS
    cut("ndiffc", d7, C_NL[0])         # Q
    cut("ndiffc", d7, C_N2[0])         # Q
    cut("pdiffc", d0, C_PM[0])         # kp
    cut("pdiffc", d1, C_PM[0])         # X
    cut("pdiffc", d3, C_PT[0])         # VDD
    cut("pdiffc", d4, C_PM[0])         # kp
    cut("pdiffc", d5, C_PM[0])         # X
    cut("pdiffc", d6, C_PM[0])         # VDD
    for y0 in (2250, 2590, 2930):
        cut("pdiffc", d7, y0)          # Q
    cut("polycont", d1, a_c[0])        # A
    cut("polycont", qx, q_lo[0])       # Q, NMOS half of g4
    cut("polycont", qx, q_hi[0])       # Q, PMOS half of g4
    cut("polycont", bx, b_c[0])        # B
    cut("polycont", rx, r_c[0])        # RESET_B
    cut("polycont", xx, x_c[0])        # X

    # ------------------------------------------------------------------------------------
    # Metal1
    # ------------------------------------------------------------------------------------
    m = lambda x0, y0, x1, y1, net: c.add("metal1", x0, y0, x1, y1, net)

    # rails' drops
    m(d6 - H, 0, d6 + H, C_NL[1] + e, "VSS")
    m(d3 - H - e, C_PT[0], d3 + H + e, C_PT[1], "VDD")
    m(d3 - H, C_PT[0], d3 + H, kit.ROW_H, "VDD")
    m(d6 - H - e, C_PM[0], d6 + H + e, C_PM[1], "VDD")
    m(d6 - H, C_PM[0], d6 + H, kit.ROW_H, "VDD")

    # rn: d1 down to the run, under X and kn, up to d5
    m(d1 - H - e, C_NL[0], d1 + H + e, C_NL[1], "rn")
    m(d1 - H - e, RN_RUN[0], d5 + H, RN_RUN[1], "rn")
    m(d5 - H, RN_RUN[0], d5 + H, C_NM[1], "rn")
    m(d5 - H - e, C_NM[0], d5 + H + e, C_NM[1], "rn")

    # kn: d0 up, over rn at d1, down at d2, under X, to d4
    m(d0 - H, C_NL[0] - e, d0 + H, C_N2[1], "kn")
    m(d0 - H, C_N2[0], d2 + H, C_N2[1], "kn")
    m(d2 - H, C_NM[0], d2 + H, C_N2[1], "kn")
    m(d2 - H, C_NM[0], d4 + H + e, C_NM[1], "kn")

    # kp: d0 up, over X at d1, down at d2, under VDD, to d4
    m(d0 - H, C_PM[0] - e, d0 + H, C_PT[1], "kp")
    m(d0 - H, C_PT[0], d2 + H, C_PT[1], "kp")
    m(d2 - H, C_PM[0], d2 + H, C_PT[1], "kp")
    m(d2 - H, C_PM[0], d4 + H + e, C_PM[1], "kp")

    # X: bump Cont at d3 up to the PMOS run, d1 and d5 down to it, the run to g7's pad
    m(d3 - H, C_NT[0] - e, d3 + H, X_RUN[1], "X")
    m(d1 - H - e, C_PM[0], d1 + H + e, C_PM[1], "X")
    m(d1 - H, X_RUN[0], d1 + H, C_PM[1], "X")
    m(d5 - H - e, C_PM[0], d5 + H + e, C_PM[1], "X")
    m(d5 - H, X_RUN[0], d5 + H, C_PM[1], "X")
    m(d1 - H, X_RUN[0], xx + H, X_RUN[1], "X")
    m(xx - H, x_c[0] - e, xx + H, X_RUN[1], "X")

    # Q: the two halves of g4, the run to d7, the output column
    m(qx - H, q_lo[0] - e, qx + H, q_hi[1] + e, "Q")
    m(qx - H, C_NT[0], d7 + H, C_NT[1], "Q")
    m(d7 - H, C_NL[0] - e, d7 + H, 2930 + kit.CNT_A + e, "Q")

    # A pad, landing at (0.96, 1.68)
    a_pin = m(815, a_c[0] - e, d1 + H + e, a_c[1] + e, "A")

    # B pad, landing at (2.88, 2.10), widened to the left for M1.d
    b_pin = m(2625, 1960, 3025, b_c[1], "B")

    # RESET_B pad, landing at (3.36, 1.68)
    r_pin = m(rx - H, r_c[0] - e, 3465, 1825, "RESET_B")

    # Q landing at (3.84, 1.26)
    q_pin = m(3735, 1115, d7 + H, 1405, "Q")

    c.pin("A", a_pin, "INPUT", (960, 1680))
    c.pin("B", b_pin, "INPUT", (2880, 2100))
    c.pin("RESET_B", r_pin, "INPUT", (3360, 1680))
    c.pin("Q", q_pin, "OUTPUT", (3840, 1260))
    return c
