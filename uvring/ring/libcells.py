# ----------------------------------------------------------------------------------------
# libcells.py  Pin capacitances and delay tables of the ring cells
# ----------------------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..liberty import read_library, table_grid

KIT_LIBS = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}
DELAY_TYPES = ("combinational", "clear", "preset")


class DelayError(RuntimeError):
    """A cell, pin or table the delay calculation can't find."""


@dataclass(frozen=True)
class Arc:
    related: str
    output: str
    sense: str                     # positive_unate or negative_unate
    kind: str                      # combinational, clear or preset
    when: str                      # "" for an unconditional arc
    tables: dict                   # cell_rise, cell_fall, rise_transition, fall_transition


@dataclass
class CellTiming:
    capacitance: dict[str, float]  # input pin -> pF
    arcs: list[Arc]


# ----------------------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------------------
def kit_lib(corner: str) -> Path:
    return kit.pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / KIT_LIBS[corner]


def libraries(corner: str, project_lib: Path) -> list[Path]:
    return [kit_lib(corner), project_lib]


def read_cells(paths: list[Path], cells: set[str]) -> dict[str, CellTiming]:
    """Pin capacitances and delay arcs of CELLS from the Liberty files."""
    found: dict[str, CellTiming] = {}
    for path in paths:
        library = read_library(path)
        if library.simple.get("time_unit") != "1ns" or library.complex.get(
                "capacitive_load_unit") != [["1", "pf"]]:
            raise DelayError(f"{path}: units are not 1ns and 1pf")
        for group in library.find("cell"):
            name = group.args[0]
            if name not in cells:
                continue
            timing = CellTiming({}, [])
            for pin in group.find("pin"):
                direction = pin.simple.get("direction")
                if direction == "input":
                    timing.capacitance[pin.args[0]] = float(pin.simple["capacitance"])
                for arc in pin.find("timing"):
                    kind = arc.simple.get("timing_type", "combinational")
                    if kind not in DELAY_TYPES:
                        continue
                    timing.arcs.append(Arc(arc.simple["related_pin"], pin.args[0],
                                           arc.simple.get("timing_sense", ""), kind,
                                           arc.simple.get("when", ""),
                                           {t.kind: t for t in arc.groups}))
            found[name] = timing
    missing = sorted(cells - set(found))
    if missing:
        raise DelayError(f"no Liberty of {missing[0]} in {', '.join(str(p) for p in paths)}")
    return found


def lookup(table, transition_ns: float, load_pf: float, where: str) -> float:
    """A table at one point, bilinear inside the grid and linear beyond it, as STA does."""
    first, second, rows = table_grid(table, where)

    def segment(axis: list[float], x: float) -> tuple[int, float]:
        i = 0
        while i < len(axis) - 2 and x > axis[i + 1]:
            i += 1
        return i, (x - axis[i]) / (axis[i + 1] - axis[i])

    i, u = segment(first, transition_ns)
    j, v = segment(second, load_pf)
    low = rows[i][j] + v * (rows[i][j + 1] - rows[i][j])
    high = rows[i + 1][j] + v * (rows[i + 1][j + 1] - rows[i + 1][j])
    return low + u * (high - low)
