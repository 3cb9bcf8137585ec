# ----------------------------------------------------------------------------------------
# datasheet.py  Cell datasheets from the committed views
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import cells, kit, liberty
from .charz.constraints import LOAD_FF as RACE_LOAD_FF, TRANSITION_PS as RACE_TRANSITION_PS
from .liberty import Group, LibertyError

ROOT = Path(__file__).resolve().parents[1]

POINT_TRANSITION_PS = 33.0       # the datasheet's point, as the Verilog models'
POINT_LOAD_FF       = 10.0
PICTURE_SCALE       = 80         # pixels an um, the same on every page
PICTURE_MARGIN_UM   = 0.2
COMMAND             = "python3 -m uvring.datasheet"
STALE_PCT           = 1.0        # a kit-gate report's uvring delays off the Liberty, as rebuilt
REPORTS             = "doc/datasheets/kitgates_{kind}_{corner}.json"
REPORT_KINDS        = ("c2", "reset_set", "registers")

# Decimals on the page: each figure at the precision the Liberty holds it, or with fewer
# digits where the Liberty's last ones are below what a user can act on. A Liberty change
# under half the last digit shown leaves the page unchanged.
DECIMALS = {"ps": 2, "fF": 3, "fJ": 3, "pW": 1, "constraint": 1, "um2": 4, "ratio": 2}

# Function of each kind in words: a title and the paragraph under the truth table
FUNCTIONS = {
    "C2": (
        "C-element of two inputs",
        "Q goes to 1 when A and B are both 1 and to 0 when both are 0. While A and B differ, "
        "Q holds its value (hold in the table, N in the Liberty statetable)."),
    "C2R": (
        "C-element of two inputs with an active-low reset",
        "With RESET_B high, Q goes to 1 when A and B are both 1, to 0 when both are 0, and "
        "holds its value while they differ (hold in the table, N in the Liberty statetable). "
        "RESET_B low forces Q to 0 whatever A and B are."),
    "C2S": (
        "C-element of two inputs with an active-high set",
        "With SET low, Q goes to 1 when A and B are both 1, to 0 when both are 0, and holds "
        "its value while they differ (hold in the table, N in the Liberty statetable). SET "
        "high forces Q to 1 whatever A and B are."),
    "DRREG_R": (
        "dual-rail register bit, return-to-zero, with an active-low reset",
        "QT is the C-element of DT and EN, and QF that of DF and EN. With EN high, a data word "
        "(DT or DF at 1) is taken on its rail, and with EN low and both data pins at 0 the "
        "outputs return to the spacer 00. A rail holds its value while its data pin and EN "
        "differ (hold in the table, N in the Liberty statetable). RESET_B low forces the "
        "spacer 00. DT and DF must not both be 1, and the table lists legal inputs only."),
    "DRREG_S": (
        "dual-rail register bit, return-to-one, with an active-high set",
        "QT is the C-element of DT and EN, and QF that of DF and EN. With EN low, a data word "
        "(DT or DF at 0) is taken on its rail, and with EN high and both data pins at 1 the "
        "outputs return to the spacer 11. A rail holds its value while its data pin and EN "
        "differ (hold in the table, N in the Liberty statetable). SET high forces the spacer "
        "11. DT and DF must not both be 0, and the table lists legal inputs only."),
}

# Kit-gate comparison of each kind: the arc timed and the cycle whose energy is compared
CYCLES = {
    "C2":      ("A -> Q", "one input cycle (B rises, A rises, B falls, A falls)"),
    "C2R":     ("A -> Q with RESET_B high", "one input cycle (B rises, A rises, B falls, A "
                "falls) with RESET_B high"),
    "C2S":     ("A -> Q with SET low", "one input cycle (B rises, A rises, B falls, A falls) "
                "with SET low"),
    "DRREG_R": ("DT -> QT", "one data cycle on QT from the spacer (DT rises, EN falls, DT "
                "falls, EN rises) with RESET_B high"),
    "DRREG_S": ("DT -> QT", "one data cycle on QT from the spacer (DT falls, EN rises, DT "
                "rises, EN falls) with SET low"),
}

SECTIONS = ("1 Function", "2 Pins", "3 Area and devices", "4 Timing", "5 Energy and leakage",
            "6 Constraints", "7 Beside the kit gates", "8 Layout")

TIMING_KIND = {"combinational": "data", "clear": "clear", "preset": "preset"}
EDGES       = {"rising": "rise", "falling": "fall"}
STATETABLE  = {"L": "0", "H": "1", "N": "hold"}


class DatasheetError(RuntimeError):
    """A committed view or report that gives no datasheet."""


# ----------------------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------------------
@dataclass
class Sources:
    root: Path
    corners: list[dict]                         # of the locked specification, in its order
    libraries: dict[str, Group]                 # corner -> library
    library_paths: dict[str, Path]
    reports: dict[tuple[str, str], dict] = field(default_factory=dict)   # (kind, corner)

    def path(self, text: str) -> str:
        return Path(text).relative_to(self.root).as_posix() if Path(text).is_absolute() else text


def load(root: Path = ROOT) -> Sources:
    """The locked corners, the committed Liberty of each and the kit-gate reports."""
    root = Path(root)
    try:
        corners = list(liberty.corners(root / "signoff" / "uvring.limits.toml").values())
    except LibertyError as exc:
        raise DatasheetError(str(exc)) from None
    if not corners:
        raise DatasheetError(f"{root / 'signoff' / 'uvring.limits.toml'}: no corner")
    libraries, paths = {}, {}
    for corner in corners:
        path = root / "lib" / f"uvring_{corner['name']}.lib"
        if not path.is_file():
            raise DatasheetError(f"{path}: not found (committed Liberty of corner "
                                 f"{corner['name']})")
        try:
            libraries[corner["name"]] = liberty.read_library(path)
        except LibertyError as exc:
            raise DatasheetError(str(exc)) from None
        paths[corner["name"]] = path
    sources = Sources(root, corners, libraries, paths)
    for kind in REPORT_KINDS:
        for corner in corners:
            path = root / REPORTS.format(kind=kind, corner=corner["name"])
            sources.reports[kind, corner["name"]] = read_report(path, corner["name"])
    return sources


def measured_by(path: Path, cell: str, corner: str) -> str:
    """The characterisation command that the Liberty's header names for the cell."""
    head = path.read_text().split("*/", 1)[0]
    m = re.search(rf"^\s*\*\s+{re.escape(cell)}_{re.escape(corner)}\.json: [^(\n]*\((.+)\)\s*$",
                  head, re.M)
    if not m:
        raise DatasheetError(f"{path}: the header names no measurement of {cell}")
    return m.group(1)


def read_report(path: Path, corner: str) -> dict:
    """One kit-gate report of uvring.kitgates --report, checked for what the page reads."""
    if not path.is_file():
        raise DatasheetError(f"{path}: not found (written by python3 -m uvring.kitgates "
                             "--report)")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise DatasheetError(f"{path}: not JSON ({exc})") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{path}: holds no report")
    for key in ("command", "commit", "kind", "corner", "point", "rows"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key}")
    if not isinstance(report["corner"], dict) or not isinstance(report["point"], dict):
        raise DatasheetError(f"{path}: corner or point is garbled")
    if report["corner"].get("name") != corner:
        raise DatasheetError(f"{path}: corner {report['corner'].get('name')}, not {corner}")
    point = report["point"]
    if (point.get("transition_ps") != POINT_TRANSITION_PS
            or point.get("load_fF") != POINT_LOAD_FF):
        raise DatasheetError(f"{path}: measured at {point}, not at {POINT_TRANSITION_PS:g} ps "
                             f"and {POINT_LOAD_FF:g} fF")
    if not isinstance(report["rows"], list) or not report["rows"]:
        raise DatasheetError(f"{path}: rows are missing or garbled")
    for row in report["rows"]:
        if not isinstance(row, dict) or "cell" not in row:
            raise DatasheetError(f"{path}: a row without a cell")
        if row.get("failed"):
            continue
        for key in ("area_um2", "delay_rise_ps", "delay_fall_ps", "energy_cycle_fJ"):
            if key == "energy_cycle_fJ" and key not in row:
                continue
            if not isinstance(row.get(key), (int, float)) or isinstance(row.get(key), bool):
                raise DatasheetError(f"{path}: row {row['cell']} has no number {key}")
    report["path"] = str(path)
    return report


# ----------------------------------------------------------------------------------------
# Committed views of one cell
# ----------------------------------------------------------------------------------------
def cell_group(library: Group, cell: str, where: str) -> Group:
    found = library.find("cell", cell)
    if len(found) != 1:
        raise DatasheetError(f"{where}: {len(found)} cells {cell}, not one")
    return found[0]


def lef_macro(path: Path, cell: str) -> dict:
    """SIZE, SITE and each PIN's DIRECTION and USE of the cell's MACRO."""
    if not path.is_file():
        raise DatasheetError(f"{path}: not found")
    text = path.read_text()
    body = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$",
                     text, re.M | re.S)
    if not body:
        raise DatasheetError(f"{path}: no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body.group(1), re.M)
    site = re.search(r"^\s*SITE\s+(\S+)\s*;", body.group(1), re.M)
    if not size or not site:
        raise DatasheetError(f"{path}: MACRO {cell} has no SIZE or no SITE")
    pins = {}
    for m in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", body.group(1), re.M | re.S):
        direction = re.search(r"DIRECTION\s+(\w+)\s*;", m.group(2))
        use = re.search(r"USE\s+(\w+)\s*;", m.group(2))
        if not direction or not use:
            raise DatasheetError(f"{path}: PIN {m.group(1)} has no DIRECTION or no USE")
        pins[m.group(1)] = (direction.group(1).lower(), use.group(1).lower())
    return {"width": float(size.group(1)), "height": float(size.group(2)),
            "site": site.group(1), "pins": pins}


def cdl_devices(path: Path, cell: str) -> dict:
    """Device count of the subcircuit by model, and its PININFO directions."""
    if not path.is_file():
        raise DatasheetError(f"{path}: not found")
    text = re.sub(r"\n\+", " ", path.read_text())
    body = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\b(.*?)^\.ENDS", text, re.M | re.S | re.I)
    if not body:
        raise DatasheetError(f"{path}: no .SUBCKT {cell}")
    models: dict[str, int] = {}
    pininfo = {}
    for line in body.group(1).splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].upper().startswith("*.PININFO"):
            for item in fields[1:]:
                pin, _, kind = item.partition(":")
                pininfo[pin] = {"I": "input", "O": "output", "B": "inout"}.get(kind, kind)
        elif fields[0][0] in "Mm":
            if len(fields) < 6:
                raise DatasheetError(f"{path}: unparsed device line {line.strip()!r}")
            models[fields[5]] = models.get(fields[5], 0) + 1
    if not models:
        raise DatasheetError(f"{path}: .SUBCKT {cell} holds no device")
    return {"models": models, "pininfo": pininfo}


def verilog_ports(path: Path, cell: str) -> dict[str, str]:
    """Direction of each port of the module."""
    if not path.is_file():
        raise DatasheetError(f"{path}: not found")
    text = path.read_text()
    body = re.search(rf"^module\s+{re.escape(cell)}\s*\((.*?)\);(.*?)^endmodule", text, re.M | re.S)
    if not body:
        raise DatasheetError(f"{path}: no module {cell}")
    ports = [p.strip() for p in body.group(1).split(",")]
    directions = {}
    for m in re.finditer(r"^\s*(input|output)\s+([\w\s,]+);", body.group(2), re.M):
        for name in m.group(2).split(","):
            directions[name.strip()] = m.group(1)
    if sorted(directions) != sorted(ports):
        raise DatasheetError(f"{path}: module {cell} declares {sorted(directions)}, ports "
                             f"{sorted(ports)}")
    return {port: directions[port] for port in ports}


# ----------------------------------------------------------------------------------------
# Liberty figures
# ----------------------------------------------------------------------------------------
def grid_point(table: Group, where: str) -> float:
    """A 2-D table's entry at the datasheet's point, which must be a grid point."""
    first, second, rows = liberty.table_grid(table, where)
    i = [k for k, x in enumerate(first) if math.isclose(x * 1000, POINT_TRANSITION_PS)]
    j = [k for k, x in enumerate(second) if math.isclose(x * 1000, POINT_LOAD_FF)]
    if not i or not j:
        raise DatasheetError(f"{where}: {POINT_TRANSITION_PS:g} ps, {POINT_LOAD_FF:g} fF is "
                             "not a grid point")
    return rows[i[0]][j[0]]


def transition_point(table: Group, where: str) -> float:
    """A 1-D table's entry at the datasheet's input transition."""
    try:
        index = liberty.floats(table.complex["index_1"][0][0], where)
        values = [liberty.floats(row, where) for row in table.complex["values"][0]]
    except (KeyError, IndexError):
        raise DatasheetError(f"{where}: table without index_1 or values") from None
    flat = [v for row in values for v in row]
    if len(flat) != len(index):
        raise DatasheetError(f"{where}: {len(flat)} values against {len(index)} index points")
    at = [k for k, x in enumerate(index) if math.isclose(x * 1000, POINT_TRANSITION_PS)]
    if not at:
        raise DatasheetError(f"{where}: {POINT_TRANSITION_PS:g} ps is not an index point")
    return flat[at[0]]


def scalar(table: Group, where: str) -> float:
    try:
        values = liberty.floats(table.complex["values"][0][0], where)
    except (KeyError, IndexError):
        raise DatasheetError(f"{where}: scalar without values") from None
    if len(values) != 1:
        raise DatasheetError(f"{where}: {len(values)} values, not one")
    return values[0]


def span(values: list[float]) -> tuple[float, float]:
    """Least and greatest of values."""
    if not values:
        raise DatasheetError("no values to span")
    return min(values), max(values)


def one(group: Group, kind: str, where: str) -> Group:
    found = group.find(kind)
    if len(found) != 1:
        raise DatasheetError(f"{where}: {len(found)} {kind} groups, not one")
    return found[0]


def number(text: str | None, where: str) -> float:
    try:
        return float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: {text!r} is not a number") from None


def pins_of(group: Group) -> list[Group]:
    """The cell's input and output pins, internal nodes aside, in the Liberty's order."""
    return [p for p in group.find("pin") if p.simple.get("direction") in ("input", "output")]


def output_pins(group: Group) -> list[Group]:
    return [p for p in pins_of(group) if p.simple["direction"] == "output"]


def arcs_of(group: Group, cell: str) -> list[dict]:
    """Each output edge of each timing group: its delay and transition at the point and its
    delay over the whole table."""
    arcs = []
    for pin in output_pins(group):
        out = pin.args[0]
        for k, timing in enumerate(pin.find("timing")):
            where = f"{cell}/{out} timing {k}"
            related = timing.simple.get("related_pin")
            kind = timing.simple.get("timing_type", "combinational")
            if not related or kind not in TIMING_KIND:
                raise DatasheetError(f"{where}: related pin {related!r}, type {kind!r}")
            when = timing.simple.get("when", "")
            for edge in ("rise", "fall"):
                delays = timing.find(f"cell_{edge}")
                if not delays:
                    continue
                transitions = timing.find(f"{edge}_transition")
                if len(delays) != 1 or len(transitions) != 1:
                    raise DatasheetError(f"{where}: cell_{edge} without one {edge}_transition")
                _, _, rows = liberty.table_grid(delays[0], f"{where} cell_{edge}")
                arcs.append({
                    "pin": related, "output": out, "edge": edge,
                    "kind": "release" if when else TIMING_KIND[kind], "when": when,
                    "delay_ns": grid_point(delays[0], f"{where} cell_{edge}"),
                    "transition_ns": grid_point(transitions[0], f"{where} {edge}_transition"),
                    "range_ns": span([v for row in rows for v in row]),
                })
    if not arcs:
        raise DatasheetError(f"{cell}: no timing arcs")
    return arcs


def arc_energies(group: Group, cell: str) -> list[dict]:
    """Internal energy of each output edge against each related pin at the point."""
    found = []
    for pin in output_pins(group):
        out = pin.args[0]
        for k, power in enumerate(pin.find("internal_power")):
            where = f"{cell}/{out} internal_power {k}"
            related = power.simple.get("related_pin")
            if not related:
                raise DatasheetError(f"{where}: no related_pin")
            for edge in ("rise", "fall"):
                tables = power.find(f"{edge}_power")
                if len(tables) != 1:
                    raise DatasheetError(f"{where}: {len(tables)} {edge}_power tables")
                found.append({"pin": related, "output": out, "edge": edge,
                              "energy_pJ": grid_point(tables[0], f"{where} {edge}_power")})
    if not found:
        raise DatasheetError(f"{cell}: no internal power of an output")
    return found


def input_energies(group: Group, cell: str) -> list[dict]:
    """Each input edge's energy at the point over the held states of its internal power."""
    found = []
    for pin in pins_of(group):
        if pin.simple["direction"] != "input":
            continue
        name = pin.args[0]
        powers = pin.find("internal_power")
        if not powers:
            raise DatasheetError(f"{cell}/{name}: no internal power")
        for edge in ("rise", "fall"):
            values = []
            for k, power in enumerate(powers):
                where = f"{cell}/{name} internal_power {k}"
                values.append(transition_point(one(power, f"{edge}_power", where),
                                               f"{where} {edge}_power"))
            found.append({"pin": name, "edge": edge, "states": len(values),
                          "span_pJ": span(values)})
    return found


def leakages(group: Group, cell: str) -> list[tuple[str, float]]:
    found = []
    for k, power in enumerate(group.find("leakage_power")):
        where = f"{cell} leakage_power {k}"
        when = power.simple.get("when")
        if not when:
            raise DatasheetError(f"{where}: no when")
        found.append((when, number(power.simple.get("value"), where)))
    if not found:
        raise DatasheetError(f"{cell}: no leakage_power")
    return found


def constraints(group: Group, cell: str) -> list[dict]:
    """Recovery, removal and least pulse width of the cell's pins, as scalars in ns."""
    found = []
    for pin in pins_of(group):
        name = pin.args[0]
        for k, timing in enumerate(pin.find("timing")):
            where = f"{cell}/{name} timing {k}"
            kind = timing.simple.get("timing_type", "")
            if kind.startswith(("recovery_", "removal_")):
                check, _, related_edge = kind.partition("_")
                if related_edge not in EDGES:
                    raise DatasheetError(f"{where}: timing type {kind!r}")
                tables = [t for t in timing.groups if t.kind in ("rise_constraint",
                                                                  "fall_constraint")]
                if len(tables) != 1:
                    raise DatasheetError(f"{where}: {len(tables)} constraint tables, not one")
                found.append({"kind": check, "pin": name,
                              "pin_edge": tables[0].kind.split("_")[0],
                              "related": timing.simple.get("related_pin"),
                              "related_edge": EDGES[related_edge],
                              "value_ns": scalar(tables[0], where)})
            elif kind == "min_pulse_width":
                for table in timing.groups:
                    level = {"rise_constraint": "high", "fall_constraint": "low"}.get(table.kind)
                    if level is None:
                        raise DatasheetError(f"{where}: {table.kind} in a min_pulse_width")
                    found.append({"kind": "min_pulse_width", "pin": name, "level": level,
                                  "value_ns": scalar(table, where)})
    return found


def truth_table(group: Group, cell: str, control: tuple[str, int] | None) -> dict:
    """The statetable as rows of input levels and next outputs (0, 1 or hold)."""
    tables = group.find("statetable")
    if len(tables) != 1 or len(tables[0].args) != 2:
        raise DatasheetError(f"{cell}: {len(tables)} statetables, not one")
    inputs = tables[0].args[0].split()
    nodes = tables[0].args[1].split()
    outputs = {p.simple.get("function"): p.args[0] for p in output_pins(group)}
    if sorted(nodes) != sorted(outputs):
        raise DatasheetError(f"{cell}: statetable nodes {nodes}, output functions "
                             f"{sorted(outputs)}")
    text = tables[0].simple.get("table", "").replace("\\\n", " ")
    rows = []
    for k, line in enumerate(text.split(",")):
        parts = [p.split() for p in line.split(":")]
        if (len(parts) != 3 or len(parts[0]) != len(inputs) or len(parts[2]) != len(nodes)
                or any(v not in "LH" for v in parts[0])
                or any(v not in STATETABLE for v in parts[2])):
            raise DatasheetError(f"{cell}: statetable row {k} unparsed: {line.strip()!r}")
        levels = {pin: int(v == "H") for pin, v in zip(inputs, parts[0])}
        forced = control is not None and levels[control[0]] == control[1]
        next_levels = {}
        for node, v in zip(nodes, parts[2]):
            shown = STATETABLE[v]
            if forced:
                if v == "N":
                    raise DatasheetError(f"{cell}: statetable row {k} holds with "
                                         f"{control[0]} active")
                shown += " (reset)" if control[1] == 0 else " (set)"
            next_levels[outputs[node]] = shown
        rows.append((levels, next_levels))
    return {"inputs": inputs, "outputs": [outputs[n] for n in nodes], "rows": rows}


# ----------------------------------------------------------------------------------------
# One cell's figures
# ----------------------------------------------------------------------------------------
@dataclass
class Cell:
    name: str
    function: str
    control: tuple[str, int] | None
    lef: dict
    cdl: dict
    verilog: dict[str, str]
    area_um2: float
    sites: int
    pins: list[dict]                             # name, direction, capacitance by corner
    truth: dict
    arcs: dict[str, list[dict]]                  # corner -> arcs
    energies: dict[str, list[dict]]
    inputs: dict[str, list[dict]]
    leakage: dict[str, list[tuple[str, float]]]
    mean_leakage: dict[str, float]
    constraints: dict[str, list[dict]]


def read_cell(sources: Sources, name: str) -> Cell:
    root = sources.root
    module = cells.get(name)
    control = liberty.CONTROLS.get(module.FUNCTION)
    lef = lef_macro(root / "lef" / f"{name}.lef", name)
    cdl = cdl_devices(root / "cdl" / f"{name}.cdl", name)
    ports = verilog_ports(root / "verilog" / f"{name}.v", name)
    groups = {c["name"]: cell_group(sources.libraries[c["name"]], name,
                                    str(sources.library_paths[c["name"]]))
              for c in sources.corners}

    # one pin list in every view
    for corner, group in groups.items():
        signals = {p.args[0]: p.simple["direction"] for p in pins_of(group)}
        if signals != ports:
            raise DatasheetError(f"{name}: pins {signals} at {corner} differ from "
                                 f"verilog/{name}.v {ports}")
    lef_signals = {p: d for p, (d, use) in lef["pins"].items() if use == "signal"}
    cdl_signals = {p: d for p, d in cdl["pininfo"].items() if d != "inout"}
    for view, found in (("LEF", lef_signals), ("CDL", cdl_signals)):
        if found != ports:
            raise DatasheetError(f"{name}: {view} pins {found} differ from verilog/{name}.v "
                                 f"{ports}")

    # area: the LEF's SIZE in whole sites, as the Liberty states it
    site_um = kit.SITE_W / 1000
    sites = lef["width"] / site_um
    if lef["site"] != "CoreSite" or not math.isclose(sites, round(sites), abs_tol=1e-6):
        raise DatasheetError(f"lef/{name}.lef: {lef['width']} um is not whole {site_um} um "
                             f"sites of CoreSite")
    area = round(lef["width"] * lef["height"], 6)
    for corner, group in groups.items():
        stated = number(group.simple.get("area"), f"{name} area at {corner}")
        if not math.isclose(stated, area, abs_tol=1e-6):
            raise DatasheetError(f"{name}: Liberty area {stated} um2 at {corner}, LEF "
                                 f"{area} um2")

    pins = []
    for pin in pins_of(groups[sources.corners[0]["name"]]):
        entry = {"name": pin.args[0], "direction": pin.simple["direction"], "cap_pF": {},
                 "max_pF": {}}
        for corner, group in groups.items():
            found = group.find("pin", pin.args[0])
            if len(found) != 1:
                raise DatasheetError(f"{name}: {len(found)} pins {pin.args[0]} at {corner}")
            found = found[0]
            key = "cap_pF" if entry["direction"] == "input" else "max_pF"
            attribute = "capacitance" if key == "cap_pF" else "max_capacitance"
            entry[key][corner] = number(found.simple.get(attribute),
                                        f"{name}/{pin.args[0]} {attribute} at {corner}")
        pins.append(entry)

    leakage = {c: leakages(g, name) for c, g in groups.items()}
    states = [[when for when, _ in found] for found in leakage.values()]
    if any(s != states[0] for s in states):
        raise DatasheetError(f"{name}: the corners' Liberty hold different leakage states")
    return Cell(
        name=name, function=module.FUNCTION, control=control, lef=lef, cdl=cdl,
        verilog=ports, area_um2=area, sites=round(sites), pins=pins,
        truth=truth_table(groups[sources.corners[0]["name"]], name, control),
        arcs={c: arcs_of(g, name) for c, g in groups.items()},
        energies={c: arc_energies(g, name) for c, g in groups.items()},
        inputs={c: input_energies(g, name) for c, g in groups.items()},
        leakage=leakage,
        mean_leakage={c: number(g.simple.get("cell_leakage_power"), f"{name} at {c}")
                      for c, g in groups.items()},
        constraints={c: constraints(g, name) for c, g in groups.items()})


# ----------------------------------------------------------------------------------------
# Kit-gate ratios
# ----------------------------------------------------------------------------------------
def worst_delay(row: dict) -> float:
    """The slower of the row's two output edges."""
    return max(row["delay_rise_ps"], row["delay_fall_ps"])


def ratio(ours: float | None, theirs: float | None) -> float | None:
    if ours is None or theirs is None:
        return None
    if theirs <= 0:
        raise DatasheetError(f"a kit-gate figure of {theirs} gives no ratio")
    return ours / theirs


def check_reference(mine: dict, cell: "Cell", corner: str, path: str) -> None:
    """The uvring cell's figures in a kit-gate report against the Liberty of the page: its
    area, and its data arc within STALE_PCT, so that a report of an older characterisation
    is refused."""
    if not math.isclose(mine["area_um2"], cell.area_um2, abs_tol=1e-6):
        raise DatasheetError(f"{path}: {cell.name} area {mine['area_um2']} um2, LEF "
                             f"{cell.area_um2} um2")
    pin, output = ("DT", "QT") if cell.function.startswith("DRREG") else ("A", "Q")
    for edge in ("rise", "fall"):
        arcs = [a for a in cell.arcs[corner] if (a["pin"], a["output"], a["edge"], a["kind"])
                == (pin, output, edge, "data")]
        if len(arcs) != 1:
            raise DatasheetError(f"{cell.name}: {len(arcs)} data arcs {pin} -> {output} {edge} "
                                 f"at {corner}")
        stated = arcs[0]["delay_ns"] * 1000
        reported = mine[f"delay_{edge}_ps"]
        if abs(reported / stated - 1) * 100 > STALE_PCT:
            raise DatasheetError(
                f"{path}: {cell.name} {pin} -> {output} {edge} {reported:g} ps against "
                f"{stated:g} ps in the Liberty at {corner}; the report comes from another "
                "characterisation, so run its command again")


def beside(sources: Sources, cell: "Cell") -> list[dict]:
    """Each kit-gate form measured beside the cell, with the ratios at each corner."""
    found = []
    for kind in REPORT_KINDS:
        reports = [sources.reports[kind, c["name"]] for c in sources.corners]
        ours = [next((r for r in report["rows"] if r["cell"] == cell.name), None)
                for report in reports]
        if all(o is None for o in ours):
            continue
        if any(o is None or o.get("failed") for o in ours):
            raise DatasheetError(f"{cell.name}: a kit-gate report lacks its figures "
                                 f"({', '.join(r['path'] for r in reports)})")
        for corner, report, mine in zip(sources.corners, reports, ours):
            check_reference(mine, cell, corner["name"], report["path"])
        forms = [r["cell"] for r in reports[0]["rows"] if r.get("uvring") == cell.name]
        if not forms:
            raise DatasheetError(f"{reports[0]['path']}: {cell.name} stands beside no kit-gate "
                                 "form")
        for form in forms:
            entry = {"form": form, "reports": reports, "corners": {}}
            for corner, report, mine in zip(sources.corners, reports, ours):
                theirs = next((r for r in report["rows"] if r["cell"] == form), None)
                if theirs is None or theirs.get("failed"):
                    raise DatasheetError(f"{report['path']}: no figures of {form}")
                entry["gates"] = theirs["gates"]
                entry["title"] = theirs.get("form")
                entry["corners"][corner["name"]] = {
                    "area":   ratio(mine["area_um2"], theirs["area_um2"]),
                    "delay":  ratio(worst_delay(mine), worst_delay(theirs)),
                    "energy": ratio(mine.get("energy_cycle_fJ"), theirs.get("energy_cycle_fJ")),
                }
            found.append(entry)
    return found


# ----------------------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------------------
def fixed(value: float, decimals: int) -> str:
    text = f"{value:.{decimals}f}"
    return text[1:] if re.fullmatch(r"-0\.?0*", text) else text


def ps(ns: float) -> str:
    return fixed(ns * 1000, DECIMALS["ps"])


def ff(pf: float) -> str:
    return fixed(pf * 1000, DECIMALS["fF"])


def fj(pj: float) -> str:
    return fixed(pj * 1000, DECIMALS["fJ"])


def list_table(header: list[str], rows: list[list[str]]) -> list[str]:
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        if len(row) != len(header):
            raise DatasheetError(f"a table row of {len(row)} cells under {len(header)} columns")
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def title(text: str, rule: str) -> list[str]:
    return [text, rule * len(text), ""]


def words(text: str, width: int = 92) -> list[str]:
    lines, line = [], ""
    for word in text.split():
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + [line, ""] if line else lines


def when_levels(when: str, where: str) -> dict[str, int]:
    """Levels of a Liberty when that is a product of pins and inverted pins."""
    levels = {}
    for term in when.split("&"):
        m = re.fullmatch(r"\s*(!?)\s*(\w+)\s*", term)
        if not m or m.group(2) in levels:
            raise DatasheetError(f"{where}: when {when!r} is not a product of pins")
        levels[m.group(2)] = 0 if m.group(1) else 1
    return levels


def condition(when: str) -> str:
    return when.replace("&", " & ")


def corner_text(corner: dict) -> str:
    return f"{corner['name']} ({corner['vdd']:g} V, {corner['temp']:g} C)"


def page(sources: Sources, cell: Cell) -> str:
    name = cell.name
    corners = sources.corners
    names = [c["name"] for c in corners]
    both = " and ".join(corner_text(c) for c in corners)
    libs = " and ".join(sources.path(str(sources.library_paths[n])) for n in names)
    subtitle, meaning = FUNCTIONS[cell.function]
    lines = [
        "..",
        "   " + "-" * 88,
        f"   {name}.rst  Datasheet of {name}",
        "   " + "-" * 88,
        "",
        "=" * len(name), name, "=" * len(name), "",
        *words(f"{name} is a {subtitle} for the IHP SG13G2 sg13g2_stdcell rows. This page is "
               f"written by uvring.datasheet ({COMMAND}, make datasheets) from the committed "
               f"views and must not be edited: {libs}, lef/{name}.lef, cdl/{name}.cdl, "
               f"verilog/{name}.v, the corners of the locked specification "
               f"(signoff/uvring.limits.toml) and the kit-gate reports "
               f"{REPORTS.format(kind='*', corner='*')}. The corners are {both}. Timing and "
               f"energy figures are Liberty entries at {POINT_TRANSITION_PS:g} ps input "
               f"transition (20% to 80%) and {POINT_LOAD_FF:g} fF load."),
    ]
    commands = {measured_by(sources.library_paths[n], name, n) for n in names}
    lines += words(f"The Liberty headers name the characterisation that measured {name}: "
                   + " and ".join(f"``{c}``" for c in sorted(commands)) + ". They do not "
                   "name its commit.")

    # function
    truth = cell.truth
    lines += title(SECTIONS[0], "-")
    lines += words(meaning)
    lines += words("The table below is the Liberty statetable, one row an input vector, with "
                   "the next level of each output.")
    lines += list_table(truth["inputs"] + [f"{o} next" for o in truth["outputs"]],
                        [[str(levels[p]) for p in truth["inputs"]]
                         + [nexts[o] for o in truth["outputs"]]
                         for levels, nexts in truth["rows"]])

    # pins
    lines += title(SECTIONS[1], "-")
    lines += words("Input capacitance is the charge drawn from the input's source over the "
                   "swing, in the held state with the most. An output's limit is the largest "
                   "load of the Liberty tables.")
    rows = []
    for pin in cell.pins:
        if pin["direction"] == "input":
            rows.append([pin["name"], "input"] + [ff(pin["cap_pF"][n]) for n in names] + ["-"])
        else:
            limits = {ff(pin["max_pF"][n]) for n in names}
            if len(limits) != 1:
                raise DatasheetError(f"{name}/{pin['name']}: max_capacitance differs by corner")
            rows.append([pin["name"], "output"] + ["-" for _ in names]
                        + [f"{float(limits.pop()):g}"])
    for pin, (direction, use) in cell.lef["pins"].items():
        if use in ("power", "ground"):
            rows.append([pin, use] + ["-" for _ in names] + ["-"])
    lines += list_table(["pin", "direction"] + [f"capacitance {n} (fF)" for n in names]
                        + ["largest load (fF)"], rows)

    # area
    models = cell.cdl["models"]
    devices = sum(models.values())
    lines += title(SECTIONS[2], "-")
    lines += words("The table below gives the cell's footprint from its LEF and the devices "
                   "of its CDL netlist.")
    lines += list_table(["figure", "value"], [
        ["area (um2)", fixed(cell.area_um2, DECIMALS["um2"])],
        ["width x height (um)", f"{cell.lef['width']:g} x {cell.lef['height']:g}"],
        ["sites of CoreSite", str(cell.sites)],
        ["transistors", f"{devices} ("
         + ", ".join(f"{count} {model}" for model, count in sorted(models.items())) + ")"],
    ])

    # timing
    lines += title(SECTIONS[3], "-")
    lines += words(
        f"Delay is input 50% to output 50%, and transition is the output's 20% to 80% time, in "
        f"ps. A data arc is the slowest of its side states. The range is the delay over the "
        f"whole table (input transitions 16.5 ps to 66 ps, loads 2.5 fF to 40 fF).")
    rows = []
    keys = [(a["pin"], a["output"], a["edge"], a["kind"], a["when"]) for a in cell.arcs[names[0]]]
    for n in names[1:]:
        if [(a["pin"], a["output"], a["edge"], a["kind"], a["when"])
                for a in cell.arcs[n]] != keys:
            raise DatasheetError(f"{name}: the corners' Liberty hold different arcs")
    for k, (pin, out, edge, kind, when) in enumerate(keys):
        label = kind if not when else f"release when {condition(when)}"
        row = [f"{pin} -> {out}", edge, label]
        for n in names:
            arc = cell.arcs[n][k]
            row += [ps(arc["delay_ns"]), ps(arc["transition_ns"])]
        for n in names:
            low, high = cell.arcs[n][k]["range_ns"]
            row.append(f"{ps(low)} to {ps(high)}")
        rows.append(row)
    lines += list_table(["arc", "output", "kind"]
                        + [f"{h} {n} (ps)" for n in names for h in ("delay", "transition")]
                        + [f"delay range {n} (ps)" for n in names], rows)

    # energy and leakage
    lines += title(SECTIONS[4], "-")
    lines += words(
        "The internal energy of an output edge is the supply energy of the arc, less the "
        "load's C VDD^2 for a rising output and less leakage over the window, in fJ.")
    rows = []
    energy_keys = [(e["pin"], e["output"], e["edge"]) for e in cell.energies[names[0]]]
    for n in names[1:]:
        if [(e["pin"], e["output"], e["edge"]) for e in cell.energies[n]] != energy_keys:
            raise DatasheetError(f"{name}: the corners' Liberty hold different internal power")
    for k, (pin, out, edge) in enumerate(energy_keys):
        rows.append([f"{pin} -> {out}", edge]
                    + [fj(cell.energies[n][k]["energy_pJ"]) for n in names])
    lines += list_table(["arc", "output"] + [f"energy {n} (fJ)" for n in names], rows)
    lines += words(
        "An input edge that leaves the outputs still draws the energy below from VDD (fJ, "
        "negative where the edge returns charge). It is stated for each held state of the "
        "other pins, and the table gives the least and the greatest of them.")
    rows = []
    for k, entry in enumerate(cell.inputs[names[0]]):
        row = [entry["pin"], entry["edge"], str(entry["states"])]
        for n in names:
            low, high = cell.inputs[n][k]["span_pJ"]
            row.append(f"{fj(low)} to {fj(high)}")
        rows.append(row)
    lines += list_table(["input", "edge", "held states"] + [f"energy {n} (fJ)" for n in names],
                        rows)
    lines += words(
        "Leakage is the static power of each legal held state from every source (VDD and "
        "the input drivers' gate current), in pW.")
    signals = truth["inputs"] + truth["outputs"]
    rows = []
    for k, (when, _) in enumerate(cell.leakage[names[0]]):
        levels = when_levels(when, f"{name} leakage_power {k}")
        if sorted(levels) != sorted(signals):
            raise DatasheetError(f"{name} leakage_power {k}: when {when!r} does not name "
                                 f"{' '.join(signals)}")
        rows.append([str(levels[p]) for p in signals]
                    + [fixed(cell.leakage[n][k][1], DECIMALS["pW"]) for n in names])
    rows.append(["mean of the states"] + ["" for _ in signals[1:]]
                + [fixed(cell.mean_leakage[n], DECIMALS["pW"]) for n in names])
    lines += list_table(signals + [f"leakage {n} (pW)" for n in names], rows)

    # constraints
    lines += title(SECTIONS[5], "-")
    found = cell.constraints[names[0]]
    if not found:
        lines += words(f"{name} has no reset or set pin, so it has no recovery, removal or "
                       "pulse width constraint.")
    else:
        pin = cell.control[0]
        lines += words(
            f"Recovery is the time by which the release of {pin} must lead the data edge named "
            f"in the table, and removal the time by which it must follow that edge (a negative "
            f"removal allows the release that long before the edge). Both are searched with "
            f"{RACE_TRANSITION_PS:g} ps edges and {RACE_LOAD_FF:g} fF on each "
            f"output. Each race was searched from two histories of "
            f"{pin}, held long and a pulse of the least width below, and the worse is stated. "
            f"Note that the Liberty does not record which history sets each value. Values are "
            f"in ps.")
        rows = []
        for k, c in enumerate(found):
            if c["kind"] == "min_pulse_width":
                label = [f"least pulse width, {c['pin']} {c['level']}", "-"]
            else:
                label = [f"{c['kind']}, {c['pin']} {c['pin_edge']}",
                         f"{c['related']} {c['related_edge']}"]
            values = []
            for n in names:
                other = cell.constraints[n]
                if len(other) != len(found) or {**other[k], "value_ns": 0} != {**c, "value_ns": 0}:
                    raise DatasheetError(f"{name}: the corners' Liberty hold different "
                                         "constraints")
                values.append(fixed(other[k]["value_ns"] * 1000, DECIMALS["constraint"]))
            rows.append(label + values)
        lines += list_table(["constraint", "against"] + [f"{n} (ps)" for n in names], rows)

    # kit gates
    lines += title(SECTIONS[6], "-")
    forms = beside(sources, cell)
    if not forms:
        lines += words(f"No kit-gate form has been measured beside {name} "
                       f"({REPORTS.format(kind='*', corner='*')} hold none).")
    else:
        lines += words(
            f"The table below sets {name} beside the kit-gate forms of the same function, as "
            f"ratios of {name}'s figure to the form's. Area is the sum of the kit cells' LEF "
            f"sizes. Worst delay is the slower output edge of {CYCLES[cell.function][0]} at "
            f"{POINT_TRANSITION_PS:g} ps and {POINT_LOAD_FF:g} fF. Energy per cycle is the VDD "
            f"energy of {CYCLES[cell.function][1]}, less leakage and the load's C VDD^2. "
            f"{name}'s figures in these ratios are those of the characterisation that the "
            f"kit-gate run read (build/charz at that run), not the Liberty entries above. The "
            f"kit-gate netlists carry no wiring capacitance, but they give each device its own "
            f"diffusion and leave pre_layout at 1, so which way they bias these ratios is not "
            f"settled.")
        rows = []
        for entry in forms:
            row = [entry["form"], str(entry["gates"]),
                   fixed(entry["corners"][names[0]]["area"], DECIMALS["ratio"])]
            for n in names:
                figures = entry["corners"][n]
                row.append(fixed(figures["delay"], DECIMALS["ratio"]))
                row.append("not measured" if figures["energy"] is None
                           else fixed(figures["energy"], DECIMALS["ratio"]))
            rows.append(row)
        lines += list_table(["kit-gate form", "gates", "area ratio"]
                            + [f"{h} {n}" for n in names
                               for h in ("worst delay ratio", "energy ratio")], rows)
        described = [entry for entry in forms if entry["title"]]
        if described:
            lines += words("The kit-gate forms are built as follows.")
            for entry in described:
                lines += [f"- {line}" if k == 0 else f"  {line}" for k, line in enumerate(
                    words(f"{entry['form']} ({entry['gates']} gates): {entry['title']}.", 90))
                          if line]
            lines.append("")
        runs = []
        for report in forms[0]["reports"]:
            runs.append(f"``{report['command']}`` at commit {report['commit']}")
        lines += words(f"Figures from {' and '.join(runs)}.")

    # layout
    lines += title(SECTIONS[7], "-")
    lines += words(f"The picture shows {name}'s layout with the kit's layer colours and the "
                   f"Metal1 pin labels, drawn by KLayout from build/gds/{name}.gds.")
    lines += [f".. image:: {name}.png", f"   :alt: layout of {name}", ""]
    return "\n".join(lines).rstrip("\n") + "\n"


# ----------------------------------------------------------------------------------------
# Picture
# ----------------------------------------------------------------------------------------
def picture(gds: Path, png: Path, scale: float = PICTURE_SCALE) -> None:
    """The cell's GDS with the kit's layer properties, drawn by KLayout."""
    import klayout.db as db
    import klayout.lay as lay

    properties = kit.pdk_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    for needed in (gds, properties):
        if not Path(needed).is_file():
            raise DatasheetError(f"{needed}: not found")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "0")
    view.set_config("text-color", "#000000")
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    if box.empty():
        raise DatasheetError(f"{gds}: the top cell is empty")
    frame = box.enlarged(PICTURE_MARGIN_UM, PICTURE_MARGIN_UM)
    view.zoom_box(frame)
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), round(scale * frame.width()), round(scale * frame.height()))


# ----------------------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------------------
def write(names: list[str], out: Path, root: Path = ROOT, gds: Path | None = None,
          named: bool = True) -> list[Path]:
    """Each cell's page under out, and its picture from gds/CELL.gds where gds is given.

    A cell of a function that has no page text and no kit-gate comparison yet (the C3 cells)
    fails where it is named, and is left out with a printed line where NAMED is false (every
    cell of the library); signoff/pending lists its page under brief:view:datasheets."""
    sources = load(root)
    written = []
    pages = {}
    for name in names:
        cell = read_cell(sources, name)
        if cell.function not in FUNCTIONS or cell.function not in CYCLES:
            if named:
                raise DatasheetError(f"{name}: no page text or kit-gate comparison for "
                                     f"function {cell.function}")
            print(f"uvring.datasheet: {name} ({cell.function}) left out: no page text or "
                  f"kit-gate comparison yet (signoff/pending, brief:view:datasheets)")
            continue
        pages[name] = page(sources, cell)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in pages.items():
        path = out / f"{name}.rst"
        path.write_text(text)
        written.append(path)
        if gds is not None:
            picture(gds / f"{name}.gds", out / f"{name}.png")
            written.append(out / f"{name}.png")
    return written


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog=COMMAND, description="cell datasheets from the "
                                 "committed views")
    ap.add_argument("cells", nargs="*", help=f"default: {' '.join(cells.NAMES)}")
    ap.add_argument("--out", type=Path, required=True)
    ap.add_argument("--gds", type=Path, help="folder of CELL.gds; draws CELL.png beside each page")
    args = ap.parse_args(argv)
    names = args.cells or list(cells.NAMES)
    unknown = [n for n in names if n not in cells.NAMES]
    if unknown:
        print(f"uvring.datasheet: no cell {' '.join(unknown)}", file=sys.stderr)
        return 2
    try:
        written = write(names, args.out, ROOT, args.gds, named=bool(args.cells))
    except kit.KitMissing as exc:
        print(f"uvring.datasheet: {exc}", file=sys.stderr)
        return 2
    except (DatasheetError, LibertyError) as exc:
        print(f"uvring.datasheet: {exc}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
