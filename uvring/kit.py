# ----------------------------------------------------------------------------------------
# kit.py  IHP SG13G2 rule values and row numbers, in nm
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import os
from pathlib import Path

KIT = "ihp-sg13g2"

# Every length is an int in nm. Sources, cited per constant:
#   [rules]    SG13G2 layout rules, by rule name, as the kit's KLayout deck sg13g2_maximal
#              names and checks them
#   [inv_1]    the kit's sg13g2_inv_1, read from its GDS and LEF in libs.ref/sg13g2_stdcell
#   [techlef]  the kit's technology LEF, sg13g2_tech.lef


# ----------------------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------------------
# The kit's magicrc puts Magic's grid on 0.005 pitch, so every coordinate is a multiple of
# 5 nm.
GRID = 5                      # Magic internal unit on this kit; [rules] grid 0.005 um


# ----------------------------------------------------------------------------------------
# Row template ([inv_1], [techlef])
# ----------------------------------------------------------------------------------------
SITE_W = 480                  # CoreSite 0.48 um wide [inv_1 lef: SITE CoreSite]
ROW_H = 3780                  # CoreSite 3.78 um tall
RAIL_HALF = 220               # Metal1 rails 0.44 um, centred on y = 0 and y = ROW_H [inv_1]
TIE_HALF = 150                # tie Activ 0.30 um tall under each rail [inv_1]
TIE_CONT_X0 = 240             # tie Cont centres at x = 240 + 480 k [inv_1]
NWELL_X_OVER = 240            # NWell from -0.24 to width + 0.24 um [inv_1]
NWELL_Y0 = 1750               # NWell y 1.75 .. 4.17 um [inv_1]
NWELL_Y1 = 4170
PSD_X_OVER = 70               # pSD bands from -0.07 to width + 0.07 um [inv_1]
PSD_TIE = (-180, 180)         # pSD over the ptap strip [inv_1]
PSD_PMOS = (1760, 3600)       # pSD over the PMOS half [inv_1]
ACT_SIDE = 105                # device Activ at least 0.105 um from the cell side
                              # (half of Act.b, so abutting Activ keeps 0.21 um)
M1_TRACK_Y = 420              # Metal1 pitch 0.42 um, offset 0 [techlef LAYER Metal1]
M2_TRACK_X = 480              # Metal2 pitch 0.48 um, offset 0 [techlef LAYER Metal2]


# ----------------------------------------------------------------------------------------
# Layer rules ([rules])
# ----------------------------------------------------------------------------------------
ACT_A = 150                   # Act.a  min Activ width
ACT_B = 210                   # Act.b  min Activ space or notch
ACT_C = 230                   # Act.c  min Activ drain/source extension
GAT_A = 130                   # Gat.a  min GatPoly width (= L of sg13_lv_* at 1.2 V, Gat.a1/a2)
GAT_B = 180                   # Gat.b  min GatPoly space
GAT_C = 180                   # Gat.c  min GatPoly extension over Activ (end cap)
GAT_D = 70                    # Gat.d  min GatPoly space to Activ
GAT_E = 90_000                # Gat.e  min GatPoly area, nm^2 (0.09 um^2)
CNT_A = 160                   # Cnt.a  Cont width (min and max)
CNT_B = 180                   # Cnt.b  min Cont space
CNT_C = 70                    # Cnt.c  min Activ enclosure of Cont
CNT_D = 70                    # Cnt.d  min GatPoly enclosure of Cont
CNT_E = 140                   # Cnt.e  min Cont on GatPoly space to Activ
CNT_F = 110                   # Cnt.f  min Cont on Activ space to GatPoly
M1_A = 160                    # M1.a   min Metal1 width
M1_B = 180                    # M1.b   min Metal1 space
M1_C1 = 50                    # M1.c1  Metal1 endcap enclosure of Cont
M1_D = 90_000                 # M1.d   min Metal1 area, nm^2
M1_E = 220                    # M1.e   min Metal1 space beside a line wider than 0.3 um, parallel run over 1.0 um
V1_A = 190                    # V1.a   Via1 width
V1_C = 10                     # V1.c   min Metal1 enclosure of Via1
V1_C1 = 50                    # V1.c1  Metal1 endcap enclosure of Via1
NW_C = 310                    # NW.c   min NWell enclosure of P+Activ
NW_D = 310                    # NW.d   min NWell space to N+Activ
PSD_C = 180                   # pSD.c  min pSD enclosure of P+Activ in NWell
PSD_D = 180                   # pSD.d  min pSD space to N+Activ in PWell


# ----------------------------------------------------------------------------------------
# Column budget
# ----------------------------------------------------------------------------------------
CONTACTED_PITCH = GAT_A + 2 * CNT_F + CNT_A        # 510: gate, Cont, gate
SERIES_PITCH = GAT_A + GAT_B                       # 310: two gates, no Cont between
STRIP_END = CNT_C + CNT_A + CNT_F                  # 340: Activ edge to gate edge
STRIP_BREAK = ACT_B                                # 210: between two Activ strips


# ----------------------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------------------
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
DEVICES = (NMOS, PMOS)
L_MIN = GAT_A                 # 0.13 um


# ----------------------------------------------------------------------------------------
# Kit location
# ----------------------------------------------------------------------------------------
class KitMissing(RuntimeError):
    """$PDK_ROOT does not hold the ihp-sg13g2 kit."""


def pdk_root() -> Path:
    """The folder that holds ihp-sg13g2, from $PDK_ROOT; a one-line error if it does not."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitMissing("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    kit = Path(root) / KIT
    if not (kit / "libs.tech" / "magic" / f"{KIT}.magicrc").is_file():
        raise KitMissing(f"PDK_ROOT={root} holds no {KIT} kit ({kit}/libs.tech/magic/{KIT}.magicrc not found)")
    return kit


def magicrc() -> Path:
    return pdk_root() / "libs.tech" / "magic" / f"{KIT}.magicrc"
