# ----------------------------------------------------------------------------------------
# netlist.py  Hand-entered device lists and their CDL
# ----------------------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass

from . import kit

# ----------------------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------------------
# The schematic is entered by hand in each cell's file and never extracted from the layout,
# so LVS compares the layout with an independent description. Blocks (0) to (2) are those of
# "Return-to-One Protocol for Reducing Static Power in C-Elements of QDI Circuits Employing
# m-of-n Codes", section IV, Figure 7.
BLOCKS = {
    "0": "block (0), inverted function",
    "1": "block (1), output inverter",
    "2": "block (2), state keeper",
    "r": "reset or set device",
}


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str       # instance name, M...
    kind: str       # sg13_lv_nmos or sg13_lv_pmos
    d: str
    g: str
    s: str
    w_nm: int
    block: str      # key of BLOCKS
    l_nm: int = kit.L_MIN

    def __post_init__(self):
        if self.kind not in kit.DEVICES:
            raise NetlistError(f"device {self.name}: unknown device kind {self.kind!r}; "
                               f"uvring uses {', '.join(kit.DEVICES)} only")
        if not self.name.upper().startswith("M"):
            raise NetlistError(f"device {self.name}: a MOS instance name starts with M")
        if self.block not in BLOCKS:
            raise NetlistError(f"device {self.name}: unknown block {self.block!r}")
        if self.w_nm < kit.ACT_A or self.l_nm < kit.L_MIN:
            raise NetlistError(f"device {self.name}: W {self.w_nm} nm or L {self.l_nm} nm under the kit's minimum")

    @property
    def bulk(self) -> str:
        return "VSS" if self.kind == kit.NMOS else "VDD"


# ----------------------------------------------------------------------------------------
# CDL
# ----------------------------------------------------------------------------------------
def _n(v_nm: int) -> str:
    return f"{v_nm / 1000:.2f}u" if v_nm >= 1000 else f"{v_nm:.2f}n"


def cdl(name: str, ports: list[str], directions: dict[str, str], devices: list[Device],
        header: list[str]) -> str:
    """The CDL of one cell: a header saying what made it, PININFO, one line a device with its
    block in a comment."""
    names = [d.name for d in devices]
    if len(set(names)) != len(names):
        raise NetlistError(f"{name}: repeated device names")
    lines = [f"* {h}" if h else "*" for h in header]
    lines.append(f".SUBCKT {name} {' '.join(ports)}")
    lines.append("*.PININFO " + " ".join(f"{p}:{directions[p]}" for p in ports))
    for block in BLOCKS:
        group = [d for d in devices if d.block == block]
        if not group:
            continue
        lines.append(f"* {BLOCKS[block]}")
        for d in group:
            lines.append(f"{d.name} {d.d} {d.g} {d.s} {d.bulk} {d.kind} m=1 w={_n(d.w_nm)} "
                         f"l={_n(d.l_nm)} ng=1")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"
