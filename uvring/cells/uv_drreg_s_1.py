# ----------------------------------------------------------------------------------------
# uv_drreg_s_1.py  Dual-rail register bit with SET, x1 drive
# ----------------------------------------------------------------------------------------
from __future__ import annotations

from ..netlist import Device
from ..template import Cell, landing, row_cell
from .. import kit
from . import uv_c2s_1 as c2s

NAME = "uv_drreg_s_1"
FUNCTION = "DRREG_S"
FORM = ('dual-rail register bit, QT = C(DT, EN) and QF = C(DF, EN), two uv_c2s_1 structures '
        'sharing EN and SET (SET high gives the spacer 11) as "Return-to-One Protocol for '
        'Reducing Static Power in C-Elements of QDI Circuits Employing m-of-n Codes", section '
        'III, with blocks and set devices as its section IV, Figures 7(a) and 8(b)')
PORTS = ["DT", "DF", "EN", "SET", "QT", "QF", "VDD", "VSS"]
DIRECTIONS = {"DT": "I", "DF": "I", "EN": "I", "SET": "I", "QT": "O", "QF": "O",
              "VDD": "B", "VSS": "B"}
SITES = 19

# ----------------------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------------------
# Each rail is uv_c2s_1's device list, sizes included: A is the rail's data input, B is EN,
# Q is the rail's output, and the inner nets and device names take the rail's suffix.
RAILS = {"T": ("DT", "QT"), "F": ("DF", "QF")}
SHARED = {"B": "EN", "SET": "SET", "VDD": "VDD", "VSS": "VSS"}


def rail_nets(side: str) -> dict[str, str]:
    """uv_c2s_1's nets as named in one rail of the register."""
    data, out = RAILS[side]
    inner = {d for dev in c2s.DEVICES for d in (dev.d, dev.g, dev.s)} - set(SHARED) - {"A", "Q"}
    return {"A": data, "Q": out, **SHARED, **{net: f"{net}_{side}" for net in inner}}


def rail_devices(side: str) -> list[Device]:
    net = rail_nets(side)
    return [Device(f"{d.name}_{side}", d.kind, net[d.d], net[d.g], net[d.s], d.w_nm, d.block)
            for d in c2s.DEVICES]


DEVICES = rail_devices("T") + rail_devices("F")

# ----------------------------------------------------------------------------------------
# Euler paths and column budget
# ----------------------------------------------------------------------------------------
# Graphs of one rail, one edge a device (uv_c2s_1's):
#   P: VDD-sp (S), sp-fp (A), fp-X (B), sp-kp (A), sp-kp (B), kp-X (Q), VDD-Q (X)
#   N: X-VSS (S), X-fn (A), fn-VSS (B), kn-X (A), kn-X (B), VSS-kn (Q), VSS-Q (X)
# On one strip a rail's gate order always ends S, X (VDD has degree 2 in P), which is how
# uv_c2s_1 is drawn: two such rails side by side keep both inverters and both Q columns
# between their SET gates, and in uv_c2s_1's drawing B is closed in by Metal1 (X's risers
# at d1 and d5, X's run to g7 above, kn's rows below), so it cannot be brought out in
# Metal1 or GatPoly (every gate's GatPoly runs through both strips to its end caps).
# Here each rail's inverter is its own strip at the cell's side and the rest of the two
# rails is one strip that shares VDD and VSS between the two SET gates. Without the
# inverter the odd nodes are kp and VDD (P), kn and VSS (N); the path from the side to
# the middle (gates g1..g6, Cont columns d0..d6):
#   P: kp |Q| X   |B| fp |A| sp |A| kp |B| sp |S| VDD
#   N: kn |Q| VSS |B| fn |A| X  |A| kn |B| X  |S| VSS
#       g1    g2     g3    g4    g5    g6
# and its mirror image for rail F. This is the one order (with Q B A B A S) that puts the
# keeper's Q gate next to the inverter, so that Q and X reach the inverter strip side by
# side without crossing. The inverter strip is Q |X| VDD (VSS), Q at the cell's side.
# Strips: three a network, the two inverters and one shared by both rails.
# Width from the column budget (kit.py), a rail: the inverter strip, two strip ends and a
# gate (0.34 + 0.13 + 0.34 = 0.81 um), a strip break of 0.21 um, then half of the shared
# strip: a strip end, six gates, four contacted gaps of 0.38 (d1, d3, d4, d5), one series
# gap of 0.18 (d2) and half of the shared contacted gap (0.19):
#   0.34 + 6 x 0.13 + 4 x 0.38 + 0.18 + 0.19 = 3.01 um,
# and 0.105 um at the side: 2 x (0.105 + 0.81 + 0.21 + 3.01) = 8.27 um  ->  18 sites (8.64 um).
# Drawn: 19 sites (9.12 um), each rail 0.425 um wider than the budget. d1 takes 0.03 um for
# the step to block (0)'s Activ (Gat.d) and 0.17 um so that the EN pad on g2 sits M1.b from
# X's riser at d1, because the pad must shift 0.085 um off g2 to keep Gat.b from g3; d3
# takes 0.06 um for X's NMOS Cont on a tab of Activ (Gat.d on both sides); d5 takes 0.03 um
# for the step to MPS's Activ; the shared VDD and VSS column is 0.135 um wider on each side
# to give the SET landing M1.b from rail F's X riser at d5.

# ----------------------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------------------
# Vertical plan (nm): uv_c2s_1's Activ edges and Cont rows.
N_Y0, P_Y1 = c2s.N_Y0, c2s.P_Y1
N_Y1, N_K1, N_F1, N_S1 = c2s.N_Y1, c2s.N_K1, c2s.N_F1, c2s.N_S1   # 1220, 780, 960, 980
P_Y0, P_K0, P_F0 = c2s.P_Y0, c2s.P_K0, c2s.P_F0                   # 2180, 3000, 2060
C_N, C_N2 = c2s.C_N, c2s.C_N2                                     # (550, 710), (890, 1050)
C_P, C_P2, C_P3 = c2s.C_P, c2s.C_P2, c2s.C_P3                     # kp, sp, X rows
N_TAB = C_N2[1] + kit.CNT_C                                       # 1120: X tab at d3

# Metal1 tracks between the strips
X_RUN = (C_N2[1] + kit.M1_B, C_N2[1] + kit.M1_B + kit.M1_A)      # 1230..1390: X to g_X
EN_RUN = (X_RUN[1] + kit.M1_B + kit.M1_C1,
          X_RUN[1] + kit.M1_B + kit.M1_C1 + kit.M1_A)            # 1620..1780: EN
D_BRIDGE = (X_RUN[1] + kit.M1_C1, X_RUN[1] + kit.M1_C1 + kit.GAT_A)  # 1440..1570: g3-g4

# Via1 landings of rail T (rail F's mirror them), EN and SET
Q_LAND, D_LAND = (480, 2100), (3360, 2100)
EN_LAND, SET_LAND = (4320, 1680), (4800, 1260)
Y_SET = SET_LAND[1]


def layout() -> Cell:
    c = row_cell(NAME, SITES * kit.SITE_W)
    for side in RAILS:
        draw_rail(c, side)
    draw_middle(c)
    return c


def draw_middle(c: Cell) -> None:
    """The shared VDD and VSS column, the SET pad and the EN and SET landings."""
    H = kit.CNT_A // 2
    e = kit.M1_C1
    mid = c.width // 2

    cut = lambda layer, x, y0: c.add(layer, x - H, y0, x + H, y0 + kit.CNT_A)
    cut("ndiffc", mid, C_N[0])
    cut("pdiffc", mid, C_P[0])
    cut("pdiffc", mid, C_P2[0])
    c.add("metal1", mid - H - e, 0, mid + H + e, C_N[1], "VSS")
    c.add("metal1", mid - H - e, C_P2[0] - e, mid + H + e, kit.ROW_H, "VDD")

    # SET: one pad on the bridge beside rail F's g6, with its landing
    xs, y0 = SET_LAND[0], SET_LAND[1] - H
    c.add("poly", xs - H - kit.CNT_D, y0 - kit.CNT_D, xs + H + kit.CNT_D, y0 + kit.CNT_A + kit.CNT_D)
    cut("polycont", xs, y0)
    # The landing alone is under M1.d, so it is lengthened downwards.
    x0, y0, x1, y1 = landing(*SET_LAND)
    steps = -(-kit.M1_D // ((x1 - x0) * kit.GRID))         # 63 grid steps of 5 nm
    y0 = y1 - steps * kit.GRID                             # 1050
    s_pin = c.add("metal1", x0, y0, x1, y1, "SET")

    # EN: a landing on the run
    en_pin = c.add("metal1", *landing(*EN_LAND), "EN")

    c.pin("EN", en_pin, "INPUT", EN_LAND)
    c.pin("SET", s_pin, "INPUT", SET_LAND)


def draw_rail(c: Cell, side: str) -> None:
    """One rail from the cell's side to the middle column; rail F is rail T's mirror image."""
    net = rail_nets(side)
    W = c.width
    mid = W // 2
    H = kit.CNT_A // 2                                     # 80: half a Cont
    hg = kit.GAT_A // 2                                    # 65: half a gate
    e = kit.M1_C1                                          # 50: Metal1 endcap

    def add(layer, x0, y0, x1, y1, name=None):
        if side == "F":
            x0, x1 = W - x1, W - x0
        return c.add(layer, x0, y0, x1, y1, None if name is None else net.get(name, name))

    # ------------------------------------------------------------------------------------
    # Columns (nm), rail T
    # ------------------------------------------------------------------------------------
    # Inverter strip: Activ from ai to ei, Q Cont at dq, gate gx, VSS and VDD Cont at dv.
    # Shared strip: Activ from a0, gate centres g1..g6, Cont centres d0..d5 (d6 is the
    # middle), steps to block (0)'s Activ s1 and s3, to MPS's and MNS's Activ s5, the X
    # tab's left edge t3.
    ai = kit.ACT_SIDE                                      # 105
    dq = ai + kit.CNT_C + H                                # 255
    gx = dq + H + kit.CNT_F + hg                           # 510
    dv = gx + hg + kit.CNT_F + H                           # 765
    ei = dv + H + kit.CNT_C                                # 915
    a0 = ei + kit.STRIP_BREAK                              # 1125
    d0 = a0 + kit.CNT_C + H                                # 1275
    g1 = a0 + kit.STRIP_END + hg                           # 1530
    s1 = g1 + hg + kit.GAT_D                               # 1665
    d1 = s1 + kit.CNT_C + H                                # 1815: X (P), VSS (N)
    xb2 = d1 + H + kit.M1_B + H                            # 2155: EN pad, M1.b from d1
    g2 = xb2 + H + kit.CNT_D - hg                          # 2240: the pad ends at g2's edge
    g3 = g2 + kit.SERIES_PITCH                             # 2550
    t3 = g3 + hg + kit.GAT_D                               # 2685
    d3 = t3 + kit.CNT_C + H                                # 2835: sp (P), X (N)
    s3 = d3 + H + kit.CNT_C                                # 2985
    g4 = s3 + kit.GAT_D + hg                               # 3120
    d4 = g4 + hg + kit.CNT_F + H                           # 3375: kp, kn
    g5 = d4 + H + kit.CNT_F + hg                           # 3630
    s5 = g5 + hg + kit.GAT_D                               # 3765
    d5 = s5 + kit.CNT_C + H                                # 3915: sp (P), X (N)
    g6 = d5 + H + kit.CNT_F + hg                           # 4170
    d2 = (g2 + g3) // 2                                    # 2395

    # Gate contacts: Q on g1 and EN on g2 shift away from X's riser at d1, D on g4 shifts
    # to Cnt.e from block (0)'s Activ, EN on g5 to Gat.b from the D pad, X on gx to M1.b
    # from the Q column.
    xq1 = g1 - (kit.CNT_D + H - hg)                        # 1445
    xa4 = s3 + kit.CNT_E + H                               # 3205
    xb5 = g5 + (kit.CNT_D + H - hg)                        # 3715
    xxg = gx + (kit.CNT_D + H - hg)                        # 595
    y_dq = Q_LAND[1] - H                                   # 2020: Q and D Cont rows
    y_x = N_Y1 + kit.CNT_E                                 # 1360: X Cont on gx
    y_en = EN_RUN[0]                                       # 1620: EN Cont rows

    # ------------------------------------------------------------------------------------
    # Activ
    # ------------------------------------------------------------------------------------
    add("ndiff", ai, N_Y0, ei, N_Y1)                       # block (1)
    add("pdiff", ai, P_Y0, ei, P_Y1)
    add("ndiff", a0, N_Y0, mid, N_K1)                      # keeper band
    add("ndiff", s1, N_K1, s3, N_F1)                       # block (0)
    add("ndiff", t3, N_F1, s3, N_TAB)                      # X tab at d3
    add("ndiff", s5, N_K1, mid, N_S1)                      # MNS
    add("pdiff", a0, P_K0, mid, P_Y1)                      # keeper band
    add("pdiff", s1, P_F0, s3, P_K0)                       # block (0)
    add("pdiff", s5, P_Y0, mid, P_K0)                      # MPS

    # ------------------------------------------------------------------------------------
    # GatPoly
    # ------------------------------------------------------------------------------------
    pb, pt = N_Y0 - kit.GAT_C, P_Y1 + kit.GAT_C            # 300, 3480
    for g in (gx, g1, g2, g3, g4, g5, g6):
        add("poly", g - hg, pb, g + hg, pt)

    def pad(x, y0):
        add("poly", x - H - kit.CNT_D, y0 - kit.CNT_D, x + H + kit.CNT_D, y0 + kit.CNT_A + kit.CNT_D)

    pad(xxg, y_x)                                          # X on gx
    pad(xq1, y_dq)                                         # Q on g1
    pad(xb2, y_en)                                         # EN on g2
    pad(xa4, y_dq)                                         # D on g4
    pad(xb5, y_en)                                         # EN on g5

    # D: bridge g3-g4 between X's run and EN's; SET: bridge g6 to the middle under the
    # SET pad's row
    add("poly", g3 - hg, D_BRIDGE[0], g4 + hg, D_BRIDGE[1])
    add("poly", g6 - hg, Y_SET - hg, mid, Y_SET + hg)

    # ------------------------------------------------------------------------------------
    # Contacts
    # ------------------------------------------------------------------------------------
    def cut(layer, x, y0):
        add(layer, x - H, y0, x + H, y0 + kit.CNT_A)

    cut("ndiffc", dq, C_N[0])          # Q
    cut("ndiffc", dq, C_N2[0])         # Q
    cut("ndiffc", dv, C_N[0])          # VSS
    q_rows = [P_Y0 + kit.CNT_C + k * (kit.CNT_A + kit.CNT_B) for k in range(3)]
    for y0 in q_rows:
        cut("pdiffc", dq, y0)          # Q: 2250, 2590, 2930
    cut("pdiffc", dv, C_P[0])          # VDD
    cut("pdiffc", dv, C_P2[0])         # VDD
    cut("ndiffc", d0, C_N[0])          # kn
    cut("ndiffc", d1, C_N[0])          # VSS
    cut("ndiffc", d3, C_N2[0])         # X
    cut("ndiffc", d4, C_N[0])          # kn
    cut("ndiffc", d5, C_N[0])          # X
    cut("pdiffc", d0, C_P[0])          # kp
    cut("pdiffc", d1, C_P3[0])         # X
    cut("pdiffc", d3, C_P2[0])         # sp
    cut("pdiffc", d4, C_P[0])          # kp
    cut("pdiffc", d5, C_P2[0])         # sp
    cut("polycont", xxg, y_x)          # X, inverter
    cut("polycont", xq1, y_dq)         # Q, keeper
    cut("polycont", xb2, y_en)         # EN
    cut("polycont", xa4, y_dq)         # D
    cut("polycont", xb5, y_en)         # EN

    # ------------------------------------------------------------------------------------
    # Metal1
    # ------------------------------------------------------------------------------------
    m = lambda x0, y0, x1, y1, name: add("metal1", x0, y0, x1, y1, name)

    # rails' drops
    m(dv - H - e, 0, dv + H + e, C_N[1], "VSS")
    m(dv - H - e, C_P2[0] - e, dv + H + e, kit.ROW_H, "VDD")
    m(d1 - H - e, 0, d1 + H + e, C_N[1], "VSS")

    # kn: d0 up, over VSS at d1, down at d2, under X at d3, to d4
    m(d0 - H - e, C_N[0], d0 + H + e, C_N[1], "kn")
    m(d0 - H, C_N[0], d0 + H, C_N2[1], "kn")
    m(d0 - H, C_N2[0], d2 + H, C_N2[1], "kn")
    m(d2 - H, C_N[0], d2 + H, C_N2[1], "kn")
    m(d2 - H, C_N[0], d4 + H + e, C_N[1], "kn")

    # kp: outer row d0 to d4, over X at d1 and sp at d3
    m(d0 - H - e, C_P[0], d4 + H + e, C_P[1], "kp")

    # sp: middle row d3 to d5
    m(d3 - H - e, C_P2[0], d5 + H + e, C_P2[1], "sp")

    # Q: the output column, a run to g1's pad with the landing at x = 0.48 um
    m(dq - H, C_N[0] - e, dq + H, q_rows[-1] + kit.CNT_A + e, "Q")
    m(dq - H, y_dq - e, xq1 + H, y_dq + kit.CNT_A + e, "Q")

    # X: gx's pad, a run under EN's to d1's riser (P) and d3 (N), on C_N2's row to d5 (N)
    m(xxg - H, y_x - e, xxg + H, y_x + kit.CNT_A + e, "X")
    m(xxg - H, X_RUN[0], d3 + H, X_RUN[1], "X")
    m(d1 - H, X_RUN[0], d1 + H, C_P3[1] + e, "X")
    m(d3 - H - e, C_N2[0], d3 + H + e, C_N2[1], "X")
    m(d3 - H, C_N2[0], d3 + H, X_RUN[1], "X")
    m(d3 - H, C_N2[0], d5 + H, C_N2[1], "X")
    m(d5 - H - e, C_N[0], d5 + H + e, C_N[1], "X")
    m(d5 - H, C_N[0], d5 + H, C_N2[1], "X")

    # EN: g2's pad, the run over g5's pad to the middle
    m(xb2 - H, y_en - e, xb2 + H, y_en + kit.CNT_A + e, "EN")
    m(xb2 - H, EN_RUN[0], mid, EN_RUN[1], "EN")

    # D: g4's pad widened to its landing; Q: the landing on the run
    x0, y0, x1, y1 = landing(*D_LAND)
    d_pin = m(xa4 - H - e, y0, x1, y1, "A")
    q_pin = m(*landing(*Q_LAND), "Q")

    data, out = RAILS[side]
    mirror = lambda x, y: (W - x if side == "F" else x, y)
    c.pin(data, d_pin, "INPUT", mirror(*D_LAND))
    c.pin(out, q_pin, "OUTPUT", mirror(*Q_LAND))
