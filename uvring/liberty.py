# ----------------------------------------------------------------------------------------
# liberty.py  Statetable Liberty from characterisation, and its reader
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import cells, kit
from .charz.arcs import FUNCTIONS, held_states, levels_of, side_label, stored_values, vectors

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "uvring.limits.toml"
CHARZ = ROOT / "build" / "charz"

GRID_SHAPE = (3, 5)                  # input transitions x loads
LEAKAGE = "all_pW"                   # every source: VDD and the input drivers

# Reset and set pins: name and the level that forces every output
CONTROLS = {"C2R": ("RESET_B", 0), "C2S": ("SET", 1), "C3R": ("RESET_B", 0), "C3S": ("SET", 1),
            "DRREG_R": ("RESET_B", 0), "DRREG_S": ("SET", 1)}

# The kit's Liberty of each process corner, and the units that the writer converts to
KIT_PROCESS = {"tt": "typ", "ss": "slow", "ff": "fast"}
KIT_UNITS = {
    "time_unit":            "1ns",
    "capacitive_load_unit": "1,pf",
    "leakage_power_unit":   "1pW",
    "voltage_unit":         "1V",
    "current_unit":         "1uA",
}
KIT_HEADER = (
    "delay_model", "time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
    "capacitive_load_unit", "pulling_resistance_unit",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage",
    "default_cell_leakage_power", "default_fanout_load", "default_inout_pin_cap",
    "default_input_pin_cap", "default_leakage_power_density", "default_max_capacitance",
    "default_max_fanout", "default_max_transition", "default_output_pin_cap",
)
COMPLEX = ("capacitive_load_unit",)

MEASUREMENT_KEYS = ("cell", "function", "corner", "thresholds", "grid", "arcs", "static_power",
                    "capacitance", "constraints", "input_energy")

# Model delays of the Verilog: the point of the plan's sizing
MODEL_TRANSITION_PS = 33.0
MODEL_LOAD_FF = 10.0


class LibertyError(ValueError):
    """A measurement, kit file or Liberty that gives no valid library."""


# ----------------------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------------------
def ns(ps: float) -> str:
    return f"{ps / 1000:.5f}"


def pf(ff: float) -> str:
    return f"{ff / 1000:.7f}"


def pj(fj: float) -> str:
    return f"{fj / 1000:.7f}"


def index(values: list[float]) -> str:
    return ", ".join(f"{v / 1000:.6f}".rstrip("0") for v in values)


def number(value, where: str, positive: bool = False) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LibertyError(f"{where}: {value!r} is not a number")
    if not math.isfinite(value):
        raise LibertyError(f"{where}: {value} is not finite")
    if positive and value <= 0:
        raise LibertyError(f"{where}: {value} must be positive")
    return float(value)


def need(record: dict, key: str, where: str):
    if not isinstance(record, dict):
        raise LibertyError(f"{where}: not a JSON object (garbled)")
    if key not in record:
        raise LibertyError(f"{where}: no key {key!r}")
    return record[key]


def levels(text_or_dict, where: str) -> dict[str, int]:
    """A side state as {pin: level}, from a dict or a label such as "A=1 B=0"."""
    if isinstance(text_or_dict, dict):
        side = text_or_dict
    elif isinstance(text_or_dict, str):
        side = {}
        for item in text_or_dict.split():
            pin, _, level = item.partition("=")
            side[pin] = int(level) if level in ("0", "1") else level
    else:
        raise LibertyError(f"{where}: side state {text_or_dict!r} is garbled")
    if any(level not in (0, 1) or isinstance(level, bool) for level in side.values()):
        raise LibertyError(f"{where}: side state {text_or_dict!r} holds a level other than 0 or 1")
    return {pin: int(level) for pin, level in side.items()}


def when(side: dict[str, int]) -> str:
    return "&".join(pin if level else f"!{pin}" for pin, level in side.items())


# ----------------------------------------------------------------------------------------
# Corners and the kit's header
# ----------------------------------------------------------------------------------------
def corners(limits: Path = LIMITS) -> dict[str, dict]:
    try:
        spec = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise LibertyError(f"{limits}: {exc}") from None
    found = {}
    for corner in spec.get("corner", []):
        where = f"{limits}, corner {corner.get('name')!r}"
        found[need(corner, "name", where)] = {
            "name": corner["name"],
            "process": need(corner, "process", where),
            "vdd": number(need(corner, "vdd", where), where, positive=True),
            "temp": number(need(corner, "temp", where), where),
        }
    return found


def kit_liberty(corner: dict, pdk: Path) -> Path:
    if corner["process"] not in KIT_PROCESS:
        raise LibertyError(f"corner {corner['name']}: the kit has no Liberty of process "
                           f"{corner['process']!r}")
    volts = f"{corner['vdd']:.2f}".replace(".", "p")
    temp = f"{'m' if corner['temp'] < 0 else ''}{abs(corner['temp']):g}"
    name = f"sg13g2_stdcell_{KIT_PROCESS[corner['process']]}_{volts}V_{temp}C.lib"
    return pdk / "libs.ref" / "sg13g2_stdcell" / "lib" / name


def kit_header(path: Path) -> dict[str, str]:
    """Library-level attributes of a kit Liberty, up to its first group, as written there."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as exc:
        raise LibertyError(f"the kit's Liberty: {exc}") from None
    start = re.search(r"^\s*library\s*\([^)]*\)\s*\{", text, re.M)
    if not start:
        raise LibertyError(f"{path}: no library group")
    found = {}
    for line in text[start.end():].splitlines():
        if "{" in line:
            break
        simple = re.match(r"\s*(\w+)\s*:\s*(.*?)\s*;\s*$", line)
        complex_ = re.match(r"\s*(\w+)\s*\((.*)\)\s*;\s*$", line)
        if simple:
            found[simple[1]] = simple[2]
        elif complex_:
            found[complex_[1]] = complex_[2].replace(" ", "")
    missing = [k for k in KIT_HEADER if k not in found]
    if missing:
        raise LibertyError(f"{path}: header lacks {', '.join(missing)}")
    for key, unit in KIT_UNITS.items():
        if found[key].strip('"').lower() != unit.lower():
            raise LibertyError(f"{path}: {key} is {found[key]}, the writer converts to {unit}")
    return {k: found[k] for k in KIT_HEADER}


def check_header(header: dict[str, str], corner: dict, thresholds: dict, where: str) -> None:
    kit_values = {
        "nom_voltage": corner["vdd"], "nom_temperature": corner["temp"],
        "input_threshold_pct_rise": thresholds["delay_pct"],
        "input_threshold_pct_fall": thresholds["delay_pct"],
        "output_threshold_pct_rise": thresholds["delay_pct"],
        "output_threshold_pct_fall": thresholds["delay_pct"],
        "slew_lower_threshold_pct_rise": thresholds["slew_lower_pct"],
        "slew_lower_threshold_pct_fall": thresholds["slew_lower_pct"],
        "slew_upper_threshold_pct_rise": thresholds["slew_upper_pct"],
        "slew_upper_threshold_pct_fall": thresholds["slew_upper_pct"],
        "slew_derate_from_library": thresholds["slew_derate"],
    }
    for key, value in kit_values.items():
        if not math.isclose(float(header[key]), value, rel_tol=1e-9):
            raise LibertyError(f"{where}: {key} is {value} here and {header[key]} in the kit's "
                               f"Liberty of that corner")


# ----------------------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------------------
@dataclass
class Table:
    delay: list[list[float]]
    slew: list[list[float]]
    energy: list[list[float]]
    side_states: list[str]


def load_measurement(path: Path) -> dict:
    try:
        data = json.loads(Path(path).read_text())
    except OSError as exc:
        raise LibertyError(f"{path}: {exc}") from None
    except json.JSONDecodeError as exc:
        raise LibertyError(f"{path}: not valid JSON ({exc.msg} at line {exc.lineno}; truncated "
                           f"or garbled)") from None
    for key in MEASUREMENT_KEYS:
        need(data, key, str(path))
    return data


def grid(data: dict, where: str) -> tuple[list[float], list[float]]:
    g = need(data, "grid", where)
    transitions = need(g, "transitions_ps", f"{where}, grid")
    loads = need(g, "loads_fF", f"{where}, grid")
    if not isinstance(transitions, list) or not isinstance(loads, list):
        raise LibertyError(f"{where}: grid is garbled")
    if (len(transitions), len(loads)) != GRID_SHAPE:
        raise LibertyError(f"{where}: grid is {len(transitions)} x {len(loads)}, the library's "
                           f"tables are {GRID_SHAPE[0]} x {GRID_SHAPE[1]}")
    transitions = [number(t, f"{where}, grid", positive=True) for t in transitions]
    loads = [number(c, f"{where}, grid", positive=True) for c in loads]
    if transitions != sorted(set(transitions)) or loads != sorted(set(loads)):
        raise LibertyError(f"{where}: grid indices are not strictly rising")
    return transitions, loads


def point_table(points, transitions, loads, where: str) -> dict[tuple[float, float], dict]:
    """Points by (transition, load); every grid point once, each figure valid."""
    if not isinstance(points, list):
        raise LibertyError(f"{where}: points are garbled")
    found = {}
    for k, p in enumerate(points):
        at = f"{where}, point {k}"
        key = (number(need(p, "transition_ps", at), at), number(need(p, "load_fF", at), at))
        if key in found:
            raise LibertyError(f"{at}: {key[0]:g} ps, {key[1]:g} fF appears twice")
        found[key] = {
            "delay_ps": number(need(p, "delay_ps", at), f"{at}, delay_ps", positive=True),
            "slew_ps": number(need(p, "slew_ps", at), f"{at}, slew_ps", positive=True),
            "energy_fJ": number(need(p, "energy_fJ", at), f"{at}, energy_fJ"),
        }
    expected = {(t, c) for t in transitions for c in loads}
    if set(found) != expected:
        raise LibertyError(f"{where}: {len(found)} points do not fill the "
                           f"{len(transitions)} x {len(loads)} grid")
    return found


def arc_table(arc: dict, transitions, loads, where: str, several: bool = False) -> Table:
    """The arc's tables; where it has several side states, the slowest at each point. Where
    the cell has several outputs, the energy comes from the slowest side state that leaves
    the other outputs still, because an output that moves beside it has its own arc."""
    by_side = arc.get("by_side_state")
    sides = need(arc, "side_states", where)
    if by_side is None:
        if not isinstance(sides, list) or len(sides) != 1:
            raise LibertyError(f"{where}: {len(sides) if isinstance(sides, list) else 'garbled'} "
                               f"side states but no by_side_state figures")
        by_side = {side_label(levels(sides[0], where)): need(arc, "points", where)}
    if not isinstance(by_side, dict) or not by_side:
        raise LibertyError(f"{where}: by_side_state is garbled")

    # a side state without figures would drop what may be the slowest
    labels = {side_label(levels(s, where)) for s in sides}
    if set(by_side) != labels:
        raise LibertyError(f"{where}: figures of side states {sorted(by_side)} do not match "
                           f"the side states {sorted(labels)}")
    tables = {label: point_table(points, transitions, loads, f"{where}, side state {label}")
              for label, points in by_side.items()}
    still = list(tables)
    if several:
        others = need(arc, "other_outputs", where)
        if not isinstance(others, dict) or set(others) != set(tables):
            raise LibertyError(f"{where}: other_outputs do not match the side states "
                               f"{sorted(tables)}")
        still = [label for label in tables if others_still(others[label], f"{where}, {label}")]
        if not still:
            raise LibertyError(f"{where}: every side state moves another output, so the arc "
                               f"has no energy of its own output")
    delay, slew, energy = [], [], []
    for t in transitions:
        rows = ([], [], [])
        for c in loads:
            label = max(tables, key=lambda name: tables[name][(t, c)]["delay_ps"])
            quiet = max(still, key=lambda name: tables[name][(t, c)]["delay_ps"])
            p = tables[label][(t, c)]
            rows[0].append(p["delay_ps"])
            rows[1].append(p["slew_ps"])
            rows[2].append(tables[quiet][(t, c)]["energy_fJ"])
        delay.append(rows[0])
        slew.append(rows[1])
        energy.append(rows[2])
    return Table(delay, slew, energy, list(tables))


def others_still(moves, where: str) -> bool:
    """Whether the other outputs, as [level before, level after] by name, stay where they are."""
    if not isinstance(moves, dict) or not all(
            isinstance(m, list) and len(m) == 2 and all(v in (0, 1) for v in m)
            for m in moves.values()):
        raise LibertyError(f"{where}: other outputs {moves!r} are garbled")
    return all(before == after for before, after in moves.values())


def stored_levels(q, function, where: str) -> dict[str, int]:
    """A stored state of a measurement file (a level, or levels by output) as levels by output."""
    if len(function.outputs) == 1 and not isinstance(q, dict):
        q = {function.outputs[0]: q}
    if (not isinstance(q, dict) or sorted(q) != sorted(function.outputs)
            or any(v not in (0, 1) or isinstance(v, bool) for v in q.values())):
        raise LibertyError(f"{where}: q {q!r} is not a level of each of "
                           f"{' '.join(function.outputs)}")
    return {output: q[output] for output in function.outputs}


def check_pins(name: str, module, function) -> None:
    """The cell's input and output pins are the statetable's inputs and the outputs of its
    nodes, in order."""
    directions = getattr(module, "DIRECTIONS", None)
    if not isinstance(directions, dict):
        raise LibertyError(f"{name}: the cell module has no DIRECTIONS")
    inputs = [p for p in module.PORTS if directions.get(p) == "I"]
    outputs = [p for p in module.PORTS if directions.get(p) == "O"]
    if inputs != list(function.inputs):
        raise LibertyError(f"{name}: input pins {' '.join(inputs)} disagree with the statetable "
                           f"inputs {' '.join(function.inputs)} of {module.FUNCTION}")
    if outputs != list(function.outputs):
        raise LibertyError(f"{name}: output pins {' '.join(outputs)} disagree with the "
                           f"statetable nodes {' '.join(node(o) for o in function.outputs)} "
                           f"of {module.FUNCTION}")


def node(output: str) -> str:
    """The statetable's internal node of an output."""
    return f"I{output}"


# ----------------------------------------------------------------------------------------
# One cell
# ----------------------------------------------------------------------------------------
@dataclass
class CellData:
    name: str
    function: str
    area_um2: float
    inputs: list[str]
    outputs: list[str]
    transitions: list[float]
    loads: list[float]
    arcs: list[dict] = field(default_factory=list)            # arc record + Table
    leakage: list[tuple[dict, dict, float]] = field(default_factory=list)   # inputs, outputs
    capacitance: dict[str, tuple[float, float, str]] = field(default_factory=dict)
    constraints: list[dict] = field(default_factory=list)
    input_energy: list[dict] = field(default_factory=list)
    source: str = ""


def read_cell(name: str, corner: dict, charz: Path, header: dict[str, str],
              transitions=None, loads=None) -> CellData:
    path = Path(charz) / f"{name}_{corner['name']}.json"
    where = str(path)
    data = load_measurement(path)
    thresholds = need(data, "thresholds", where)
    check_header(header, corner, {k: number(need(thresholds, k, f"{where}, thresholds"), where)
                                  for k in ("delay_pct", "slew_lower_pct", "slew_upper_pct",
                                            "slew_derate")}, where)
    module = cells.get(name)
    function = FUNCTIONS[module.FUNCTION]
    if data["cell"] != name or data["function"] != module.FUNCTION:
        raise LibertyError(f"{where}: holds {data['cell']} ({data['function']}), not {name} "
                           f"({module.FUNCTION})")
    check_pins(name, module, function)
    measured = data["corner"]
    if (need(measured, "name", where) != corner["name"]
            or not math.isclose(number(need(measured, "vdd_V", where), where), corner["vdd"])
            or not math.isclose(number(need(measured, "temp_C", where), where), corner["temp"])):
        raise LibertyError(f"{where}: measured at {measured}, not at corner {corner['name']} "
                           f"({corner['vdd']} V, {corner['temp']} C)")
    g = grid(data, where)
    if transitions is not None and g != (transitions, loads):
        raise LibertyError(f"{where}: grid {g} differs from the library's {(transitions, loads)}")
    transitions, loads = g
    cell = CellData(name, module.FUNCTION, module.SITES * kit.SITE_W * kit.ROW_H / 1e6,
                    list(function.inputs), list(function.outputs), transitions, loads,
                    source=f"{path.name}: {data.get('generated_by', 'uvring.charz')}")

    # arcs: each of the function's once, nothing else
    records = need(data, "arcs", where)
    if not isinstance(records, list):
        raise LibertyError(f"{where}: arcs are garbled")
    seen = set()
    for k, record in enumerate(records):
        at = f"{where}, arc {k}"
        key = tuple(need(record, f, at) for f in ("pin", "pin_edge", "output", "output_edge", "type"))
        if key in seen:
            raise LibertyError(f"{at}: arc {' '.join(key)} appears twice")
        seen.add(key)
    for arc in function.arcs:
        key = (arc.pin, arc.pin_edge, function.measured(arc), arc.out_edge, arc.kind)
        label = f"{arc.pin} {arc.pin_edge} -> {key[2]} {arc.out_edge} ({arc.kind})"
        if key not in seen:
            raise LibertyError(f"{where}: arc {label} is missing")
        record = next(r for r in records if tuple(r[f] for f in ("pin", "pin_edge", "output",
                                                                   "output_edge", "type")) == key)
        table = arc_table(record, transitions, loads, f"{where}, arc {label}",
                          len(function.outputs) > 1)
        sides = [levels(s, where) for s in record["side_states"]]
        cell.arcs.append({"pin": arc.pin, "pin_edge": arc.pin_edge, "output": key[2],
                          "out_edge": arc.out_edge, "type": arc.kind, "sides": sides,
                          "table": table})
    extra = seen - {(a.pin, a.pin_edge, function.measured(a), a.out_edge, a.kind)
                    for a in function.arcs}
    if extra:
        raise LibertyError(f"{where}: arcs {sorted(extra)} are not arcs of {module.FUNCTION}")

    # leakage: every held state once, and no input vector that is not legal
    states = {}
    for k, s in enumerate(need(data, "static_power", where)):
        at = f"{where}, static_power {k}"
        inputs = levels(need(s, "inputs", at), at)
        if sorted(inputs) != sorted(function.inputs):
            raise LibertyError(f"{at}: inputs {side_label(inputs)} are not those of "
                               f"{module.FUNCTION} ({' '.join(function.inputs)})")
        if not function.legal(**inputs):
            raise LibertyError(f"{at}: input state {side_label(inputs)} is not legal for "
                               f"{module.FUNCTION}, so it can be no leakage when")
        q = tuple(need(s, output, at) for output in function.outputs)
        states[(tuple(sorted(inputs.items())), q)] = number(need(s, LEAKAGE, at), f"{at}, {LEAKAGE}",
                                                            positive=True)
    for inputs, q in held_states(function):
        outputs = levels_of(function, q)
        key = (tuple(sorted(inputs.items())), tuple(outputs.values()))
        if key not in states:
            raise LibertyError(f"{where}: static_power lacks {side_label(inputs)} "
                               f"{side_label(outputs)}")
        cell.leakage.append((inputs, outputs, states.pop(key)))
    if states:
        raise LibertyError(f"{where}: static_power holds states that the function does not hold: "
                           f"{sorted(states)}")

    # pin capacitance
    caps = need(data, "capacitance", where)
    if not isinstance(caps, dict):
        raise LibertyError(f"{where}: capacitance is garbled")
    for pin in function.inputs:
        at = f"{where}, capacitance of {pin}"
        c = need(caps, pin, f"{where}, capacitance")
        cell.capacitance[pin] = (number(need(c, "rise_fF", at), at, positive=True),
                                 number(need(c, "fall_fF", at), at, positive=True),
                                 side_text(need(c, "state", at)))
    if set(caps) - set(function.inputs):
        raise LibertyError(f"{where}: capacitance of {sorted(set(caps) - set(function.inputs))}, "
                           f"which are not inputs")

    cell.constraints = read_constraints(data, function, where)
    cell.input_energy = read_input_energy(data, function, transitions, where)
    return cell


def read_constraints(data: dict, function, where: str) -> list[dict]:
    control = CONTROLS.get(data["function"])
    found = []
    records = need(data, "constraints", where)
    if not isinstance(records, list):
        raise LibertyError(f"{where}: constraints are garbled")
    for k, c in enumerate(records):
        at = f"{where}, constraint {k}"
        kind = need(c, "kind", at)
        if kind not in ("recovery", "removal", "min_pulse_width"):
            raise LibertyError(f"{at}: kind {kind!r} is not recovery, removal or min_pulse_width")
        item = {f: need(c, f, at) for f in ("kind", "pin", "pin_edge", "related_pin",
                                            "related_edge", "side")}
        item["value_ps"] = number(need(c, "value_ps", at), f"{at}, value_ps")
        item["boundary_ps"] = number(need(c, "boundary_ps", at), f"{at}, boundary_ps")
        item["resolution_ps"] = number(need(c, "resolution_ps", at), f"{at}, resolution_ps",
                                       positive=True)
        if control is None or item["pin"] != control[0]:
            raise LibertyError(f"{at}: {kind} on {item['pin']}, which is no reset or set pin "
                               f"of {data['function']}")
        active = control[1]
        release = "rise" if active == 0 else "fall"
        if kind == "min_pulse_width":
            level = need(c, "level", at)
            level = {"low": 0, "high": 1}.get(level, level)
            if level not in (0, 1) or isinstance(level, bool):
                raise LibertyError(f"{at}: level {c['level']!r} is not 0, 1, low or high")
            if item["value_ps"] <= 0:
                raise LibertyError(f"{at}: pulse width {item['value_ps']} ps must be positive")
            item["level"] = level
        else:
            storing = "fall" if release == "rise" else "rise"
            if item["related_pin"] not in function.inputs or item["related_pin"] == item["pin"]:
                raise LibertyError(f"{at}: related pin {item['related_pin']!r} is no data pin")
            if item["pin_edge"] != release or item["related_edge"] != storing:
                raise LibertyError(f"{at}: {kind} of {item['pin']} {item['pin_edge']} against "
                                   f"{item['related_pin']} {item['related_edge']}; the release is "
                                   f"{item['pin']} {release} against the data pin's {storing}")
        found.append(item)

    # Signoff passes a library without these, so they are required here.
    if control is not None:
        pin, active = control
        data_pins = [p for p in function.inputs if p != pin]
        for kind in ("recovery", "removal"):
            for related in data_pins:
                if not any(c["kind"] == kind and c["related_pin"] == related for c in found):
                    raise LibertyError(f"{where}: no {kind} of {pin} against {related}")
        if not any(c["kind"] == "min_pulse_width" and c["level"] == active for c in found):
            raise LibertyError(f"{where}: no min_pulse_width of {pin} at level {active}")
    return found


def read_input_energy(data: dict, function, transitions, where: str) -> list[dict]:
    records = need(data, "input_energy", where)
    if not isinstance(records, list):
        raise LibertyError(f"{where}: input_energy is garbled")
    found = []
    for k, e in enumerate(records):
        at = f"{where}, input_energy {k}"
        pin, edge = need(e, "pin", at), need(e, "pin_edge", at)
        if pin not in function.inputs or edge not in ("rise", "fall"):
            raise LibertyError(f"{at}: {pin} {edge} is no input edge")
        side = levels(need(e, "side", at), at)
        q = stored_levels(need(e, "q", at), function, at)
        points = need(e, "points", at)
        if not isinstance(points, list):
            raise LibertyError(f"{at}: points are garbled")
        energy = {}
        for p in points:
            t = number(need(p, "transition_ps", at), at)
            if t in energy:
                raise LibertyError(f"{at}: {t:g} ps appears twice")
            energy[t] = number(need(p, "energy_fJ", at), f"{at}, energy_fJ")
        if sorted(energy) != list(transitions):
            raise LibertyError(f"{at}: transitions {sorted(energy)} ps, not the grid's "
                               f"{list(transitions)} ps")
        found.append({"pin": pin, "edge": edge, "side": side, "q": q,
                      "energy": [energy[t] for t in transitions]})
    for pin in function.inputs:
        for edge in ("rise", "fall"):
            if not any(e["pin"] == pin and e["edge"] == edge for e in found):
                raise LibertyError(f"{where}: input_energy lacks {pin} {edge}")
    return found


# ----------------------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------------------
def table_text(kind: str, template: str, rows: list[list[float]], unit, indices: list[str],
               pad: str) -> list[str]:
    lines = [f"{pad}{kind} ({template}) {{"]
    for k, idx in enumerate(indices, start=1):
        lines.append(f'{pad}  index_{k} ("{idx}");')
    lines.append(f"{pad}  values ( \\")
    for k, row in enumerate(rows):
        end = ", \\" if k < len(rows) - 1 else " \\"
        lines.append(f'{pad}    "{", ".join(unit(v) for v in row)}"{end}')
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def scalar_text(kind: str, value_ps: float, pad: str) -> list[str]:
    return [f"{pad}{kind} (scalar) {{", f'{pad}  values ("{ns(value_ps)}");', f"{pad}}}"]


def statetable(function) -> list[str]:
    """Rows of the statetable from the next-state function: every legal input vector once,
    or once a current state where a node's next value depends on another node."""
    rows = []
    states = stored_values(function)
    for vector in vectors(function):
        nexts = {}
        for q in states:
            after = function.next_state(q, **vector)
            if after not in states:
                raise LibertyError(f"{' '.join(function.inputs)}: next state {after!r} is no "
                                   f"state of the nodes {' '.join(map(node, function.outputs))}")
            nexts[q] = (levels_of(function, q), levels_of(function, after))
        inputs = " ".join("H" if vector[p] else "L" for p in function.inputs)
        columns = []
        for output in function.outputs:
            pairs = {(now[output], then[output]) for now, then in nexts.values()}
            if len({then for _, then in pairs}) == 1:
                columns.append("H" if pairs.pop()[1] else "L")
            elif all(now == then for now, then in pairs):
                columns.append("N")
            elif len({now for now, _ in pairs}) == len(pairs):
                raise LibertyError(f"{' '.join(function.inputs)}: next state inverts "
                                   f"{node(output)}")
            else:
                columns = None
                break
        if columns is not None:
            rows.append(f"{inputs} : {' '.join('-' * len(function.outputs))} : {' '.join(columns)}")
            continue
        for now, then in nexts.values():
            rows.append(f"{inputs} : {' '.join('H' if now[o] else 'L' for o in function.outputs)}"
                        f" : {' '.join('H' if then[o] else 'L' for o in function.outputs)}")
    return rows


def statetable_text(inputs: list[str], nodes: list[str], rows: list[str],
                    legal_only: bool = False) -> list[str]:
    """The statetable group and its internal node pins; every row must give a value of each
    input, then of each node twice (current and next)."""
    values = {0: set("LH-"), 1: set("LHN-"), 2: set("LHNX-")}
    for k, row in enumerate(rows):
        parts = [part.split() for part in row.split(":")]
        counts = [len(part) for part in parts]
        if counts != [len(inputs), len(nodes), len(nodes)]:
            raise LibertyError(f"statetable row {k} ({row!r}) gives {counts} values, and the "
                               f"statetable names the inputs {' '.join(inputs)} and the nodes "
                               f"{' '.join(nodes)}")
        for column, part in enumerate(parts):
            if not set(part) <= values[min(column, 2)]:
                raise LibertyError(f"statetable row {k} ({row!r}) holds a value other than "
                                   f"{' '.join(sorted(values[min(column, 2)]))}")
    lines = ["    /* rows for the legal input vectors only */"] if legal_only else []
    lines += [f'    statetable ("{" ".join(inputs)}", "{" ".join(nodes)}") {{',
              "      table : \""
              + (", \\\n               ".join(rows)) + "\";",
              "    }"]
    for name in nodes:
        lines += [f"    pin ({name}) {{", "      direction : internal;",
                  f'      internal_node : "{name}";', "    }"]
    return lines


def cell_text(cell: CellData, transitions, loads) -> list[str]:
    function = FUNCTIONS[cell.function]
    grid_index = [index(transitions), index(loads)]
    lines = [f"  cell ({cell.name}) {{", f"    area : {cell.area_um2:.4f};"]

    # leakage
    mean = sum(value for _, _, value in cell.leakage) / len(cell.leakage)
    lines.append(f"    /* every source: VDD and the input drivers, mean of the held states */")
    lines.append(f"    cell_leakage_power : {mean:.4f};")
    for inputs, outputs, value in cell.leakage:
        lines += ["    leakage_power () {", f"      value : {value:.4f};",
                  f'      when : "{when({**inputs, **outputs})}";', "    }"]

    # state
    legal_only = len(list(vectors(function))) < 2 ** len(function.inputs)
    lines += statetable_text(list(function.inputs), [node(o) for o in cell.outputs],
                             statetable(function), legal_only)

    # inputs
    for pin in cell.inputs:
        rise, fall, state = cell.capacitance[pin]
        lines += [f"    pin ({pin}) {{", "      direction : input;",
                  f"      /* charge over swing, {state} */",
                  f"      capacitance : {pf((rise + fall) / 2)};",
                  f"      rise_capacitance : {pf(rise)};",
                  f"      fall_capacitance : {pf(fall)};"]
        lines += constraint_text(cell, pin)
        for key in _energy_groups(cell, pin):
            side, q = key
            lines += ["      internal_power () {", f'        when : "{when({**side, **q})}";']
            for e in cell.input_energy:
                if e["pin"] == pin and (tuple(sorted(e["side"].items())), e["q"]) == \
                        (tuple(sorted(side.items())), q):
                    lines += table_text(f"{e['edge']}_power", "power_3", [e["energy"]], pj,
                                        [grid_index[0]], "        ")
            lines.append("      }")
        lines.append("    }")

    # outputs
    for out in cell.outputs:
        lines += output_text(cell, out, grid_index, loads)
    lines.append("  }")
    return lines


def output_text(cell: CellData, out: str, grid_index: list[str], loads) -> list[str]:
    lines = [f"    pin ({out}) {{", "      direction : output;", f'      function : "{node(out)}";',
             "      /* the tables end at the grid's last load */",
             f"      max_capacitance : {pf(loads[-1])};"]
    for group in timing_groups(cell, out):
        lines += ["      timing () {", f'        related_pin : "{group["pin"]}";']
        if group["when"]:
            lines.append(f'        when : "{group["when"]}";')
        lines += ["        timing_sense : positive_unate;",
                  f"        timing_type : {group['type']};"]
        for arc in group["arcs"]:
            t = arc["table"]
            if len(t.side_states) > 1:
                lines.append(f"        /* slowest of {', '.join(t.side_states)} at each point */")
            edge = arc["out_edge"]
            lines += table_text(f"cell_{edge}", "delay_3x5", t.delay, ns, grid_index, "        ")
            lines += table_text(f"{edge}_transition", "delay_3x5", t.slew, ns, grid_index,
                                "        ")
        lines.append("      }")
    for pin in cell.inputs:
        arcs = [a for a in cell.arcs if a["pin"] == pin and a["output"] == out]
        if not arcs:
            continue
        lines += ["      internal_power () {", f'        related_pin : "{pin}";']
        for arc in sorted(arcs, key=lambda a: a["out_edge"] != "rise"):
            lines += table_text(f"{arc['out_edge']}_power", "power_3x5", arc["table"].energy,
                                pj, grid_index, "        ")
        lines.append("      }")
    lines.append("    }")
    return lines


def _energy_groups(cell: CellData, pin: str) -> list[tuple[dict, dict]]:
    keys = []
    for e in cell.input_energy:
        if e["pin"] != pin:
            continue
        key = (e["side"], e["q"])
        if key not in keys:
            keys.append(key)
    return keys


def timing_groups(cell: CellData, output: str) -> list[dict]:
    """Arcs of one output: those of one related pin, type and condition share a timing group.
    A release's condition names the inputs of its side state."""
    groups: list[dict] = []
    control = CONTROLS.get(cell.function)
    for arc in cell.arcs:
        if arc["output"] != output:
            continue
        release = control is not None and arc["pin"] == control[0] and arc["type"] == "combinational"
        if release and len(arc["sides"]) != 1:
            raise LibertyError(f"{cell.name}: the release of {arc['pin']} has "
                               f"{len(arc['sides'])} side states, not one")
        condition = (when({p: v for p, v in arc["sides"][0].items() if p in cell.inputs})
                     if release else "")
        for g in groups:
            if (g["pin"], g["type"], g["when"]) == (arc["pin"], arc["type"], condition):
                g["arcs"].append(arc)
                break
        else:
            groups.append({"pin": arc["pin"], "type": arc["type"], "when": condition, "arcs": [arc]})
    for g in groups:
        g["arcs"].sort(key=lambda a: a["out_edge"] != "rise")
    return groups


def constraint_text(cell: CellData, pin: str) -> list[str]:
    lines = []
    for kind in ("recovery", "removal"):
        for c in cell.constraints:
            if c["pin"] != pin or c["kind"] != kind:
                continue
            edge = "rising" if c["related_edge"] == "rise" else "falling"
            lines += ["      timing () {", f'        related_pin : "{c["related_pin"]}";',
                      f"        timing_type : {kind}_{edge};",
                      f"        /* boundary {c['boundary_ps']:g} ps, resolution "
                      f"{c['resolution_ps']:g} ps, side {side_text(c['side'])} */"]
            lines += scalar_text(f"{c['pin_edge']}_constraint", c["value_ps"], "        ")
            lines.append("      }")
    widths = [c for c in cell.constraints if c["pin"] == pin and c["kind"] == "min_pulse_width"]
    if widths:
        lines += ["      timing () {", f'        related_pin : "{pin}";',
                  "        timing_type : min_pulse_width;"]
        for c in sorted(widths, key=lambda c: -c["level"]):
            lines.append(f"        /* {'high' if c['level'] else 'low'} pulse: boundary "
                         f"{c['boundary_ps']:g} ps, resolution {c['resolution_ps']:g} ps */")
            lines += scalar_text("rise_constraint" if c["level"] else "fall_constraint",
                                 c["value_ps"], "        ")
        lines.append("      }")
    return lines


def side_text(side) -> str:
    if isinstance(side, dict):
        return side_label(side) or "none"
    return str(side)


def library_text(corner: dict, header: dict[str, str], cell_data: list[CellData],
                 transitions, loads, command: str) -> str:
    name = f"uvring_{corner['name']}"
    lines = [
        "/* ----------------------------------------------------------------------------------------",
        f" * {name}.lib  Statetable Liberty of the uvring cells, corner {corner['name']}",
        " * ----------------------------------------------------------------------------------------",
        " * Generated by uvring.liberty; do not edit. Command:",
        f" *   {command}",
        " * Measurements:",
        *[f" *   {c.source}" for c in cell_data],
        f" * Corner {corner['name']}: {corner['vdd']:g} V, {corner['temp']:g} C (the locked "
        "specification).",
        " * Units, thresholds and defaults are those of the kit's Liberty at that corner.",
        " * Leakage counts every source (VDD and the input drivers, the characteriser's all_pW);",
        " * cell_leakage_power is the mean of the held states.",
        " */",
        f"library ({name}) {{",
    ]
    for key in KIT_HEADER:
        value = header[key]
        if key in COMPLEX:
            lines.append(f"  {key} ({value});")
        else:
            lines.append(f"  {key} : {value};")
    lines += [
        f"  operating_conditions ({corner['name']}) {{",
        f"    process : {header['nom_process']};",
        f"    temperature : {corner['temp']:g};",
        f"    voltage : {corner['vdd']:g};",
        "  }",
        f"  default_operating_conditions : {corner['name']};",
        "  lu_table_template (delay_3x5) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{index(transitions)}");',
        f'    index_2 ("{index(loads)}");',
        "  }",
        "  power_lut_template (power_3x5) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{index(transitions)}");',
        f'    index_2 ("{index(loads)}");',
        "  }",
        "  power_lut_template (power_3) {",
        "    variable_1 : input_transition_time;",
        f'    index_1 ("{index(transitions)}");',
        "  }",
    ]
    for cell in cell_data:
        lines += cell_text(cell, transitions, loads)
    lines += ["}", ""]
    return "\n".join(lines)


def write_library(corner_name: str, charz: Path = CHARZ, out: Path | None = None,
                  limits: Path = LIMITS, pdk: Path | None = None, names: list[str] | None = None,
                  command: str | None = None) -> str:
    """The library of one corner from CELL_CORNER.json of every cell; written to out if given."""
    table = corners(limits)
    if corner_name not in table:
        raise LibertyError(f"corner {corner_name!r} is not in {limits} ({', '.join(table)})")
    corner = table[corner_name]
    header = kit_header(kit_liberty(corner, pdk if pdk is not None else kit.pdk_root()))
    cell_data: list[CellData] = []
    transitions = loads = None
    for name in names if names is not None else cells.NAMES:
        cell = read_cell(name, corner, charz, header, transitions, loads)
        transitions, loads = cell.transitions, cell.loads
        cell_data.append(cell)
    command = command or f"python3 -m uvring.liberty --corner {corner_name}"
    text = library_text(corner, header, cell_data, transitions, loads, command)
    if out is not None:
        Path(out).parent.mkdir(parents=True, exist_ok=True)
        Path(out).write_text(text)
    return text


# ----------------------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------------------
@dataclass
class Group:
    kind: str
    args: list[str]
    simple: dict[str, str] = field(default_factory=dict)
    complex: dict[str, list[list[str]]] = field(default_factory=dict)
    groups: list["Group"] = field(default_factory=list)

    def find(self, kind: str, name: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (name is None or g.args[:1] == [name])]


TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


def line_of(text: str, offset: int) -> int:
    return text.count("\n", 0, offset) + 1


def tokens(text: str, where: str = "Liberty", offsets: list[int] | None = None) -> list[str]:
    """The tokens of TEXT; OFFSETS, when given, gets each token's character offset."""
    found, pos = [], 0
    while pos < len(text):
        m = TOKEN.match(text, pos)
        if not m:
            raise LibertyError(f"{where}: unreadable text at line {line_of(text, pos)} "
                               f"(truncated or garbled): {text[pos:pos + 30]!r}")
        t = m.group()
        if t.startswith("/*") and not (len(t) >= 4 and t.endswith("*/")):
            raise LibertyError(f"{where}: the comment at line {line_of(text, pos)} is not closed "
                               f"(truncated or garbled)")
        pos = m.end()
        if t.isspace() or t.startswith(("/*", "//", "\\")):
            continue
        found.append(t)
        if offsets is not None:
            offsets.append(m.start())
    return found


def unquote(t: str) -> str:
    return t[1:-1] if t.startswith('"') and t.endswith('"') else t


def parse(text: str, where: str = "Liberty") -> Group:
    """A Liberty text as groups with simple and complex attributes."""
    offsets: list[int] = []
    items = tokens(text, where, offsets)
    pos = 0
    opened: list[Group] = []

    def truncated() -> LibertyError:
        line = line_of(text, offsets[-1]) if offsets else 1
        inside = ", ".join(f"{g.kind} {g.args[0]}" if g.args and g.args[0] else g.kind
                           for g in opened)
        return LibertyError(f"{where}: ends early at line {line}, "
                            f"{'inside ' + inside if inside else 'in a statement'} (truncated)")

    def take(expected: str | None = None) -> str:
        nonlocal pos
        if pos >= len(items):
            raise truncated()
        t = items[pos]
        if expected is not None and t != expected:
            raise LibertyError(f"{where}: {expected!r} expected, {t!r} found at line "
                               f"{line_of(text, offsets[pos])}")
        pos += 1
        return t

    def body(group: Group) -> None:
        opened.append(group)
        while True:
            if pos >= len(items):
                raise truncated()
            if items[pos] == "}":
                take()
                opened.pop()
                return
            statement(group)

    def statement(parent: Group) -> None:
        name = take()
        t = take()
        if t == ":":
            value = []
            while pos < len(items) and items[pos] != ";":
                value.append(take())
            take(";")
            parent.simple[name] = unquote(" ".join(value))
            return
        if t != "(":
            raise LibertyError(f"{where}: ':' or '(' expected after {name!r}, {t!r} found at "
                               f"line {line_of(text, offsets[pos - 1])}")
        args, current = [], []
        while True:
            t = take()
            if t == ")":
                break
            if t == ",":
                args.append(" ".join(current))
                current = []
            else:
                current.append(unquote(t))
        if current or args:
            args.append(" ".join(current))
        t = take()
        if t == "{":
            group = Group(name, args)
            parent.groups.append(group)
            body(group)
        elif t == ";":
            parent.complex.setdefault(name, []).append(args)
        else:
            raise LibertyError(f"{where}: '{{' or ';' expected after {name}(...), {t!r} found "
                               f"at line {line_of(text, offsets[pos - 1])}")

    top = Group("file", [])
    while pos < len(items):
        statement(top)
    libraries = top.find("library")
    if len(libraries) != 1:
        raise LibertyError(f"{where}: {len(libraries)} library groups, not one")
    return libraries[0]


def read_library(path: Path) -> Group:
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise LibertyError(f"{path}: {exc}") from None
    return parse(text, str(path))


def floats(text: str, where: str) -> list[float]:
    try:
        return [float(v) for v in text.replace(" ", "").split(",") if v != ""]
    except ValueError:
        raise LibertyError(f"{where}: {text!r} is not a list of numbers") from None


def table_grid(table: Group, where: str) -> tuple[list[float], list[float], list[list[float]]]:
    """index_1, index_2 and values of a 2-D table, in the library's units."""
    try:
        first = floats(table.complex["index_1"][0][0], where)
        second = floats(table.complex["index_2"][0][0], where)
        rows = [floats(row, where) for row in table.complex["values"][0]]
    except (KeyError, IndexError):
        raise LibertyError(f"{where}: table without index_1, index_2 or values") from None
    if len(rows) != len(first) or any(len(r) != len(second) for r in rows):
        raise LibertyError(f"{where}: values are not {len(first)} x {len(second)}")
    return first, second, rows


def lookup(table: Group, transition_ns: float, load_pf: float, where: str) -> float:
    """The table at one point, bilinear between grid points; no extrapolation."""
    first, second, rows = table_grid(table, where)

    def bracket(axis: list[float], x: float) -> tuple[int, float]:
        tol = 1e-12
        if x < axis[0] - tol or x > axis[-1] + tol:
            raise LibertyError(f"{where}: {x} lies outside the index {axis[0]} .. {axis[-1]}")
        for i in range(len(axis) - 1):
            if x <= axis[i + 1] + tol:
                share = (x - axis[i]) / (axis[i + 1] - axis[i])
                return i, min(max(share, 0.0), 1.0)
        return len(axis) - 2, 1.0

    i, u = bracket(first, transition_ns)
    j, v = bracket(second, load_pf)
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


@dataclass
class ModelDelay:
    pin: str             # related pin
    kind: str            # combinational, clear or preset
    when: str            # Liberty condition, "" when none
    rise_ns: float | None
    fall_ns: float | None


def model_delays(library: Group, cell: str, output: str = "Q",
                 transition_ps: float = MODEL_TRANSITION_PS,
                 load_fF: float = MODEL_LOAD_FF) -> list[ModelDelay]:
    """Each timing group of the output: its cell_rise and cell_fall at one point."""
    found = library.find("cell", cell)
    if len(found) != 1:
        raise LibertyError(f"cell {cell} is not in the library")
    pins = found[0].find("pin", output)
    if len(pins) != 1:
        raise LibertyError(f"{cell}: no pin {output}")
    delays = []
    for k, timing in enumerate(pins[0].find("timing")):
        where = f"{cell}/{output} timing {k}"
        pin = timing.simple.get("related_pin")
        if not pin:
            raise LibertyError(f"{where}: no related_pin")
        values = {}
        for edge in ("rise", "fall"):
            tables = timing.find(f"cell_{edge}")
            values[edge] = (lookup(tables[0], transition_ps / 1000, load_fF / 1000,
                                   f"{where} cell_{edge}") if tables else None)
        delays.append(ModelDelay(pin, timing.simple.get("timing_type", "combinational"),
                                 timing.simple.get("when", ""), values["rise"], values["fall"]))
    if not delays:
        raise LibertyError(f"{cell}: {output} has no timing groups")
    return delays


# ----------------------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------------------
def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m uvring.liberty",
                                 description="statetable Liberty of one corner from build/charz")
    ap.add_argument("--corner", required=True)
    ap.add_argument("--charz", type=Path, default=Path("build/charz"),
                    help="folder of CELL_CORNER.json (default: build/charz)")
    ap.add_argument("--out", type=Path, required=True)
    args = ap.parse_args(argv)
    command = f"python3 -m uvring.liberty --corner {args.corner} --charz {args.charz} --out {args.out}"
    try:
        write_library(args.corner, args.charz, args.out, command=command)
    except kit.KitMissing as exc:
        print(f"uvring.liberty: {exc}", file=sys.stderr)
        return 2
    except (LibertyError, KeyError) as exc:
        print(f"uvring.liberty: {exc}", file=sys.stderr)
        return 1
    print(f"uvring.liberty: {args.out} ({args.corner})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
