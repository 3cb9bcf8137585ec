# ----------------------------------------------------------------------------------------
# uv_c2s_1.py  Two-input C-element with SET, x1 drive
# ----------------------------------------------------------------------------------------
from __future__ import annotations

from ..netlist import Device
from ..template import Cell, row_cell
from .. import kit

NAME = "uv_c2s_1"
FUNCTION = "C2S"
FORM = ('conventional (Sutherland) C-element, as uv_c2_1, with a set PMOS and NMOS added to '
        'blocks (0) and (2) as "Return-to-One Protocol for Reducing Static Power in '
        'C-Elements of QDI Circuits Employing m-of-n Codes", section IV, Figures 7(a) and 8(b)')
PORTS = ["A", "B", "SET", "Q", "VDD", "VSS"]
DIRECTIONS = {"A": "I", "B": "I", "SET": "I", "Q": "O", "VDD": "B", "VSS": "B"}
SITES = 9

# ----------------------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------------------
# The PMOS stacks of blocks (0) and (2) start at sp, which MPS ties to VDD while SET is low.
# While SET is high nothing can pull X up and MNS pulls it down, so Q = 1 for every A and B.
# Sized for equal rise and fall of Q at 33 ps and 10 fF, tt: the three-high PMOS path is as
# wide as the row allows (block (0) to NW.c, MPS at block (1)'s width because the X pad on
# g7 stops its Activ), and block (0)'s NMOS stack is narrowed to match it. MNS is widened
# so that the preset is faster than every data arc; more width adds X capacitance to every
# data arc.
N, P = kit.NMOS, kit.PMOS
W_N1, W_P1 = 740, 1120      # block (1): as sg13g2_inv_1
W_N0, W_P0 = 480, 1240      # block (0): each series device
W_K = 300                   # block (2): narrow keeper, N and P (least contacted Activ)
W_PS = 1120                 # set header, in series with block (0)'s PMOS
W_NS = 500                  # set pull-down, parallel to the stacks

# Series order (chosen for the common gate order below): the NMOS function stack has A at X,
# the PMOS one has B at X; the NMOS keeper has (A || B) at X and Q at VSS, the PMOS keeper
# (A || B) at sp and Q at X, as uv_c2_1.
DEVICES = [
    Device("MN0A", N, "X", "A", "fn", W_N0, "0"),
    Device("MN0B", N, "fn", "B", "VSS", W_N0, "0"),
    Device("MP0A", P, "fp", "A", "sp", W_P0, "0"),
    Device("MP0B", P, "X", "B", "fp", W_P0, "0"),
    Device("MN1", N, "Q", "X", "VSS", W_N1, "1"),
    Device("MP1", P, "Q", "X", "VDD", W_P1, "1"),
    Device("MN2A", N, "X", "A", "kn", W_K, "2"),
    Device("MN2B", N, "X", "B", "kn", W_K, "2"),
    Device("MN2Q", N, "kn", "Q", "VSS", W_K, "2"),
    Device("MP2A", P, "kp", "A", "sp", W_K, "2"),
    Device("MP2B", P, "kp", "B", "sp", W_K, "2"),
    Device("MP2Q", P, "X", "Q", "kp", W_K, "2"),
    Device("MPS", P, "sp", "SET", "VDD", W_PS, "r"),
    Device("MNS", N, "X", "SET", "VSS", W_NS, "r"),
]

# ----------------------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------------------
# Vertical plan (nm), as uv_c2_1: NMOS gates start at 480 (pSD.j), PMOS gates end at 3300
# (pSD.i); keeper Activ at the outer edge of each strip.
N_Y0, P_Y1 = 480, 3300
N_Y1, N_K1 = N_Y0 + W_N1, N_Y0 + W_K                  # NMOS Activ: 1220 block (1) top, 780 keeper top
N_F1, N_S1 = N_Y0 + W_N0, N_Y0 + W_NS                 # 960 block (0) top, 980 MNS top
P_Y0, P_K0 = P_Y1 - W_P1, P_Y1 - W_K                  # PMOS Activ: 2180 block (1) and MPS bottom, 3000 keeper
P_F0 = P_Y1 - W_P0                                    # 2060: block (0) bottom, NW.c inside the NWell

# Metal1 rows: two in the NMOS strip, three in the PMOS strip
C_N = (550, 710)            # kn, VSS, X at d5
C_N2 = (890, 1050)          # kn over d3, X at d1
C_P = (3070, 3230)          # kp, VDD
C_P2 = (2730, 2890)         # sp, VDD
C_P3 = (2340, 2500)         # X at d3

# Metal1 tracks in and beside the gap between the strips
X_RUN = (1965, 2125)        # X: d1, d3 and d5 to the inverter's gate
Q_RUN = (2355, 2515)        # Q: keeper gate to the output column
B_RUN = (1360, 1520)        # B: function gate to keeper gate


def layout() -> Cell:
    c = row_cell(NAME, SITES * kit.SITE_W)
    H = kit.CNT_A // 2                                     # 80: half a Cont
    hg = kit.GAT_A // 2                                    # 65: half a gate
    e = kit.M1_C1                                          # 50: Metal1 endcap

    # ------------------------------------------------------------------------------------
    # Euler path and column budget
    # ------------------------------------------------------------------------------------
    # Graphs, one edge a device:
    #   P: VDD-sp (S), sp-fp (A), fp-X (B), sp-kp (A), sp-kp (B), kp-X (Q), VDD-Q (X)
    #   N: X-VSS (S), X-fn (A), fn-VSS (B), kn-X (A), kn-X (B), VSS-kn (Q), VSS-Q (X)
    # Odd nodes kp and Q (P), kn and Q (N), so each network is one path from the keeper
    # node to Q, with one gate order for both (7 gates, g1..g7):
    #   P: kp |A| sp |A| fp |B| X |Q| kp |B| sp |S| VDD |X| Q
    #   N: kn |A| X  |A| fn |B| VSS |Q| kn |B| X |S| VSS |X| Q
    #       g1    g2    g3     g4     g5    g6     g7
    # One Activ strip a network. In the P strip kp (d0, d4) and sp (d1, d5) interleave, so they
    # run on two rows (kp outer, sp inner) and X leaves d3 from a third row below both.
    # Width from the column budget (kit.py): strip ends 2 x 0.34, seven gates, five
    # contacted gaps of 0.38, one series gap of 0.18, 0.105 um at each side:
    #   0.105 + 0.34 + 7 x 0.13 + 5 x 0.38 + 0.18 + 0.34 + 0.105 = 3.88 um  ->  9 sites (4.32 um).
    # Drawn: 9 sites. Slack used: d3 and d5 are 0.03 um wider than a contacted gap each
    # (their Cont sits on the tall Activ, 0.07 um past a keeper gate, Gat.d), and d1 is
    # 0.06 um wider: X's NMOS Cont sits on a tab of Activ taller than block (0), Cnt.c inside
    # the tab's edge and Gat.d clear of g2, so that block (0)'s NMOS can be narrower than the
    # Cont row. The Activ spans 3.79 um; it starts 0.20 um from the left side, so that the A
    # pad at x = 0.48 um reaches g1, and ends 0.33 um from the right side.

    # Columns (nm): Activ edges a and aR, gate centres g1..g7, Cont centres d0..d7,
    # keeper-to-tall Activ steps s1, s3, s5 (both strips) and s6 (NMOS), the X tab's edge t1.
    a = 200
    g1 = a + kit.STRIP_END + hg                            # 605
    s1 = g1 + hg + kit.GAT_D                               # 740
    d1 = s1 + kit.CNT_C + H                                # 890
    t1 = d1 + H + kit.CNT_C                                # 1040: X tab -> block (0) step
    g2 = t1 + kit.GAT_D + hg                               # 1175
    g3 = g2 + kit.SERIES_PITCH                             # 1485
    d3 = g3 + hg + kit.CNT_F + H                           # 1740
    s3 = d3 + H + kit.CNT_C                                # 1890
    g4 = s3 + kit.GAT_D + hg                               # 2025
    g5 = g4 + kit.CONTACTED_PITCH                          # 2535
    s5 = g5 + hg + kit.GAT_D                               # 2670
    d5 = s5 + kit.CNT_C + H                                # 2820: sp (P)
    g6 = d5 + H + kit.CNT_F + hg                           # 3075
    g7 = g6 + kit.CONTACTED_PITCH                          # 3585
    d7 = g7 + hg + kit.CNT_F + H                           # 3840
    aR = d7 + H + kit.CNT_C                                # 3990
    d0 = a + kit.CNT_C + H                                 # 350
    d2 = (g2 + g3) // 2                                    # 1330
    d4 = (g4 + g5) // 2                                    # 2280
    d5n = g5 + hg + kit.CNT_F + H                          # 2790: X (N)
    d6 = (g6 + g7) // 2                                    # 3330

    # Gate contacts, each shifted off its gate where a neighbour needs the room. The SET pad
    # sits above the NMOS strip (Cnt.e), so that the inverter's NMOS Activ starts 0.23 um
    # before g7 (Act.c).
    xb3 = g3 + 85                                          # 1570: B on g3
    xb5 = g5 - 85                                          # 2450: B on g5
    xq4 = g4 + 105                                         # 2130: Q on g4
    xs6 = g6 + 85                                          # 3160: SET on g6
    xx7 = g7 - 85                                          # 3500: X on g7
    s6 = g7 - hg - kit.ACT_C                               # 3290: NMOS inverter Activ
    a_c = (1600, 1760)                                     # A Cont, left of g1
    s_c = (N_Y1 + kit.CNT_E, N_Y1 + kit.CNT_E + kit.CNT_A)  # SET Cont: 1360, 1520
    x_c = (X_RUN[0] - 85, X_RUN[1] - 85)                   # X Cont: 1880, 2040

    # ------------------------------------------------------------------------------------
    # Activ
    # ------------------------------------------------------------------------------------
    c.add("ndiff", a, N_Y0, aR, N_K1)                      # keeper band
    c.add("ndiff", s1, N_K1, t1, C_N2[1] + kit.CNT_C)      # X tab at d1
    c.add("ndiff", s1, N_K1, s3, N_F1)                     # block (0)
    c.add("ndiff", s5, N_K1, s6, N_S1)                     # MNS
    c.add("ndiff", s6, N_K1, aR, N_Y1)                     # block (1)
    c.add("pdiff", a, P_K0, aR, P_Y1)                      # keeper band
    c.add("pdiff", s1, P_F0, s3, P_K0)                     # block (0)
    c.add("pdiff", s5, P_Y0, aR, P_K0)                     # MPS, block (1)

    # ------------------------------------------------------------------------------------
    # GatPoly
    # ------------------------------------------------------------------------------------
    pb, pt = N_Y0 - kit.GAT_C, P_Y1 + kit.GAT_C            # 300, 3480
    for g in (g1, g2, g3, g4, g5, g6, g7):
        c.add("poly", g - hg, pb, g + hg, pt)

    pad = lambda x, y0: c.add("poly", x - H - kit.CNT_D, y0 - kit.CNT_D,
                              x + H + kit.CNT_D, y0 + kit.CNT_A + kit.CNT_D)

    # A: pad left of g1 and a bridge g1-g2 above the B pad on g3
    pad(480, a_c[0])
    c.add("poly", g1 - hg, 1770, g2 + hg, 1900)

    # B, Q, SET and X pads
    pad(xb3, B_RUN[0])
    pad(xb5, B_RUN[0])
    pad(xq4, Q_RUN[0])
    pad(xs6, s_c[0])
    pad(xx7, x_c[0])

    # ------------------------------------------------------------------------------------
    # Contacts
    # ------------------------------------------------------------------------------------
    def cut(layer, x, y0):
        c.add(layer, x - H, y0, x + H, y0 + kit.CNT_A)

    cut("ndiffc", d0, C_N[0])          # kn
    cut("ndiffc", d1, C_N2[0])         # X
    cut("ndiffc", d3, C_N[0])          # VSS
    cut("ndiffc", d4, C_N[0])          # kn
    cut("ndiffc", d5n, C_N[0])         # X
    cut("ndiffc", d6, C_N[0])          # VSS
    cut("ndiffc", d7, C_N[0])          # Q
    cut("ndiffc", d7, C_N2[0])         # Q
    cut("pdiffc", d0, C_P[0])          # kp
    cut("pdiffc", d1, C_P2[0])         # sp
    cut("pdiffc", d3, C_P3[0])         # X
    cut("pdiffc", d4, C_P[0])          # kp
    cut("pdiffc", d5, C_P2[0])         # sp
    cut("pdiffc", d6, C_P[0])          # VDD
    cut("pdiffc", d6, C_P2[0])         # VDD
    for y0 in (2250, 2590, 2930):
        cut("pdiffc", d7, y0)          # Q
    cut("polycont", 480, a_c[0])       # A
    cut("polycont", xb3, B_RUN[0])     # B, function
    cut("polycont", xb5, B_RUN[0])     # B, keeper
    cut("polycont", xq4, Q_RUN[0])     # Q, keeper
    cut("polycont", xs6, s_c[0])       # SET
    cut("polycont", xx7, x_c[0])       # X, inverter

    # ------------------------------------------------------------------------------------
    # Metal1
    # ------------------------------------------------------------------------------------
    m = lambda x0, y0, x1, y1, net: c.add("metal1", x0, y0, x1, y1, net)

    # rails' drops
    m(d3 - H - e, 0, d3 + H + e, C_N[1], "VSS")
    m(d6 - H - e, 0, d6 + H + e, C_N[1], "VSS")
    m(d6 - H - e, C_P2[0], d6 + H + e, kit.ROW_H, "VDD")

    # kn, kp and sp stay inside their strips
    # kn: d0 under X at d1, up at d2, over VSS at d3, down to d4
    m(d0 - H - e, C_N[0], d2 + H, C_N[1], "kn")
    m(d2 - H, C_N[0], d2 + H, C_N2[1], "kn")
    m(d2 - H, C_N2[0], d4 + H, C_N2[1], "kn")
    m(d4 - H, C_N[0], d4 + H, C_N2[1], "kn")
    m(d4 - H - e, C_N[0], d4 + H + e, C_N[1], "kn")

    # kp: outer row d0 to d4, over sp at d1 and X at d3
    m(d0 - H - e, C_P[0], d4 + H + e, C_P[1], "kp")

    # sp: middle row d1 to d5
    m(d1 - H - e, C_P2[0], d5 + H + e, C_P2[1], "sp")

    # X: risers from d1 (N), d3 (P) and d5 (N) to a run under the P strip and g4's Q pad,
    # to g7's pad
    m(d1 - H - e, C_N2[0], d1 + H + e, C_N2[1], "X")
    m(d1 - H, C_N2[0], d1 + H, X_RUN[1], "X")
    m(d1 - H, X_RUN[0], xx7 + H, X_RUN[1], "X")
    m(d3 - H, X_RUN[0], d3 + H, C_P3[1] + e, "X")
    m(d5n - H - e, C_N[0], d5n + H + e, C_N[1], "X")
    m(d5n - H, C_N[0], d5n + H, X_RUN[1], "X")
    m(xx7 - H, x_c[0] - e, xx7 + H, X_RUN[1], "X")

    # Q: g4's pad, a run above X's run, the output column
    m(xq4 - H - e, Q_RUN[0], d7 + H, Q_RUN[1], "Q")
    m(d7 - H, C_N[0] - e, d7 + H, 2930 + kit.CNT_A + e, "Q")

    # B: g3's pad to g5's pad in Metal1, so that g4 (Q) stays whole, and a landing at
    # (1.92, 1.68)
    m(xb3 - H - e, B_RUN[0], xb5 + H, B_RUN[1], "B")
    m(xb5 - H, B_RUN[0] - e, xb5 + H, B_RUN[1] + e, "B")

    # pads with a landing each
    a_pin = m(335, 1520, 625, 1840, "A")
    b_pin = m(1775, B_RUN[0], 2065, 1785, "B")
    m(xs6 - H, s_c[0] - e, xs6 + H, s_c[1] + e, "SET")
    s_pin = m(xs6 - H, 1155, 3505, 1365, "SET")
    q_pin = m(3735, 1115, 3945, 1405, "Q")

    c.pin("A", a_pin, "INPUT", (480, 1680))
    c.pin("B", b_pin, "INPUT", (1920, 1680))
    c.pin("SET", s_pin, "INPUT", (3360, 1260))
    c.pin("Q", q_pin, "OUTPUT", (3840, 1260))
    return c
