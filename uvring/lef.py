# ----------------------------------------------------------------------------------------
# lef.py  LEF abstract from a cell's drawn Metal1
# ----------------------------------------------------------------------------------------
from __future__ import annotations

from .netlist import Device
from .template import Cell, um as _um


def lef(cell: Cell, devices: list[Device], header: list[str]) -> str:
    m1 = [r for r in cell.rects if r.layer == "metal1"]
    unnamed = [r for r in m1 if r.net is None]
    if unnamed:
        raise ValueError(f"{cell.name}: Metal1 without a net: {unnamed[0]}")
    pins = {p.name: p for p in cell.pins}
    lines = [f"# {h}" if h else "#" for h in header]
    lines += [
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell.name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {_um(cell.width)} BY {_um(cell.height)} ;",
        "  SYMMETRY X Y ;",
        # CoreSite is defined in the kit's sg13g2_stdcell.lef, which the flow reads before ours
        "  SITE CoreSite ;",
    ]

    def rects(net):
        return [f"        RECT {_um(r.x0)} {_um(r.y0)} {_um(r.x1)} {_um(r.y1)} ;"
                for r in m1 if r.net == net]

    for name, p in pins.items():
        gate_um2 = sum(d.w_nm * d.l_nm for d in devices if d.g == name) / 1e6
        lines += [f"  PIN {name}", f"    DIRECTION {p.direction} ;", "    USE SIGNAL ;"]
        if p.direction == "INPUT":
            lines += ["    ANTENNAMODEL OXIDE1 ;",
                      f"      ANTENNAGATEAREA {gate_um2:.4f} LAYER Metal1 ;"]
        lines += ["    PORT", "      LAYER Metal1 ;", *rects(name), "    END", f"  END {name}"]
    for name, use in (("VDD", "POWER"), ("VSS", "GROUND")):
        lines += [f"  PIN {name}", "    DIRECTION INOUT ;", f"    USE {use} ;",
                  "    SHAPE ABUTMENT ;", "    PORT", "      LAYER Metal1 ;", *rects(name),
                  "    END", f"  END {name}"]
    # Metal1 of inner nets goes under OBS
    inner = sorted({r.net for r in m1} - set(pins) - {"VDD", "VSS"})
    if inner:
        lines += ["  OBS", "    LAYER Metal1 ;"]
        for net in inner:
            lines += [l.replace("        RECT", "      RECT") for l in rects(net)]
        lines += ["  END"]
    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
