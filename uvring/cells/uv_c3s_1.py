# ----------------------------------------------------------------------------------------
# uv_c3s_1.py  Three-input C-element with SET, x1 drive
# ----------------------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import replace

from ..netlist import Device
from ..template import Cell
from .. import kit
from . import uv_c3r_1 as c3r

NAME = "uv_c3s_1"
FUNCTION = "C3S"
FORM = ('conventional (Sutherland) C-element of three inputs, as uv_c3r_1, with a set PMOS '
        'and NMOS added to blocks (0) and (2) as "Return-to-One Protocol for Reducing Static '
        'Power in C-Elements of QDI Circuits Employing m-of-n Codes", section IV, Figures 7(a) '
        'and 8(b)')
PORTS = ["A", "B", "C", "SET", "Q", "VDD", "VSS"]
DIRECTIONS = {"A": "I", "B": "I", "C": "I", "SET": "I", "Q": "O", "VDD": "B", "VSS": "B"}
SITES = 11

# ----------------------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------------------
# The PMOS stacks of blocks (0) and (2) start at sp, which MPS ties to VDD while SET is low.
# While SET is high nothing can pull X up and MNS pulls it down, so Q = 1 for every input
# vector.
# Sized for equal rise and fall of Q at 33 ps and 10 fF, tt: the four-high PMOS path (MPS
# and three series devices) is as wide as the gap plan of uv_c3r_1 lets it be (block (0) to
# 1.03 um, under the C run; MPS to 0.92 um, under the SET pad), and block (0)'s NMOS is
# narrowed until the mean rise of the three pins matches their mean fall (one-point runs
# of uvring.charz on the extracted cell). MNS is as wide as the NMOS keeper band's reach
# (0.64 um), so that the band does not widen it, which also makes the preset fast.
N, P = kit.NMOS, kit.PMOS
W_N1, W_P1 = 740, 1120      # block (1): as sg13g2_inv_1
W_N0, W_P0 = 420, 1030      # block (0): each series device
W_K = 300                   # block (2): narrow keeper, N and P (least contacted Activ)
W_PS = 920                  # MPS: series header
W_NS = 640                  # MNS: parallel to X

DEVICES = [
    Device("MN0A", N, "X", "A", "fn1", W_N0, "0"),
    Device("MN0B", N, "fn1", "B", "fn2", W_N0, "0"),
    Device("MN0C", N, "fn2", "C", "VSS", W_N0, "0"),
    Device("MP0A", P, "fp1", "A", "sp", W_P0, "0"),
    Device("MP0B", P, "fp2", "B", "fp1", W_P0, "0"),
    Device("MP0C", P, "X", "C", "fp2", W_P0, "0"),
    Device("MN1", N, "Q", "X", "VSS", W_N1, "1"),
    Device("MP1", P, "Q", "X", "VDD", W_P1, "1"),
    Device("MN2A", N, "X", "A", "kn", W_K, "2"),
    Device("MN2B", N, "X", "B", "kn", W_K, "2"),
    Device("MN2C", N, "X", "C", "kn", W_K, "2"),
    Device("MN2Q", N, "kn", "Q", "VSS", W_K, "2"),
    Device("MP2A", P, "kp", "A", "sp", W_K, "2"),
    Device("MP2B", P, "kp", "B", "sp", W_K, "2"),
    Device("MP2C", P, "kp", "C", "sp", W_K, "2"),
    Device("MP2Q", P, "X", "Q", "kp", W_K, "2"),
    Device("MPS", P, "sp", "SET", "VDD", W_PS, "r"),
    Device("MNS", N, "X", "SET", "VSS", W_NS, "r"),
]

# ----------------------------------------------------------------------------------------
# Euler path and column budget
# ----------------------------------------------------------------------------------------
# Graphs (device gate in brackets):
#   P: sp-fp1 (A), fp1-fp2 (B), fp2-X (C), sp-kp (A), sp-kp (B), sp-kp (C), kp-X (Q),
#      sp-VDD (SET), VDD-Q (X)
#   N: X-fn1 (A), fn1-fn2 (B), fn2-VSS (C), X-kn (A), X-kn (B), X-kn (C), kn-VSS (Q),
#      X-VSS (SET), VSS-Q (X)
# These are uv_c3r_1's graphs with the networks exchanged (rn as sp, VSS as VDD), so the
# same gate order serves, B_k A_k A_f B_f C_f Q_k C_k SET X_inv:
#   P: sp |B| kp |A| sp |A| fp1 |B| fp2 |C| X   |Q| kp |C| sp |S| VDD |X| Q
#   N: X  |B| kn |A| X  |A| fn1 |B| fn2 |C| VSS |Q| kn |C| X  |S| VSS |X| Q
#      d0     d1     d2     d3      d4      d5      d6     d7     d8      d9
# The drawing is uv_c3r_1's plan mirrored about the middle of the row, with NMOS and PMOS
# exchanged: the sp run lies under the VDD rail, the kp run over sp's Cont at d2, X on a row
# above the NMOS band. The column budget is uv_c3r_1's: 5.00 um predicted, 11 sites (5.28
# um), under the locked goal of 12 sites.
#
# In the mirrored plan the role-N strip is the PMOS one, so its rows are uv_c3r_1's with the
# PMOS widths. A role-N block (0) taller than 1.51 um would reach the C run, and an MPS
# taller than 0.92 um the SET pad, which is what bounds the PMOS path.
ROWS = replace(
    c3r.ROWS,
    n_func=c3r.N_Y0 + W_P0, n_rail=c3r.N_Y0 + W_PS, n_inv=c3r.N_Y0 + W_P1,
    p_func=c3r.P_Y1 - W_N0, p_par=c3r.P_Y1 - W_NS, p_inv=c3r.P_Y1 - W_N1,
)
NETS = {"rn": "sp", "kn": "kp", "kp": "kn", "VSS": "VDD", "VDD": "VSS", "RESET_B": "SET"}


def layout() -> Cell:
    return c3r.draw(NAME, SITES, ROWS, True, NETS, {"RESET_B": "SET"})
