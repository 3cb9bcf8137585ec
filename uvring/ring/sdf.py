# ----------------------------------------------------------------------------------------
# sdf.py  Arc delays of the rings from Liberty, and their SDF
# ----------------------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass

from ..liberty import LibertyError
from .libcells import (KIT_LIBS, Arc, CellTiming, DelayError, kit_lib, libraries, lookup,
                       read_cells)
from .rings import OUTPUTS, TOP, Instance

INPUT_TRANSITION_NS = 0.033        # at the ports, and the first guess on every net
SLEW_PASSES = 20
SLEW_SETTLED_NS = 0.0001


# ----------------------------------------------------------------------------------------
# Delays of the written rings
# ----------------------------------------------------------------------------------------
@dataclass
class Delays:
    corner: str
    load: dict[str, float]                      # net -> pF
    transition: dict                            # (net, edge) -> ns
    arcs: dict[tuple[str, str, str], tuple[float, float]]   # (instance, from, to) -> rise, fall ns
    senses: dict[tuple[str, str, str], str]     # (instance, from, to) -> timing_sense


def net_loads(instances: list[Instance], cells: dict[str, CellTiming]) -> dict[str, float]:
    load: dict[str, float] = {}
    for inst in instances:
        for pin, net in inst.pins.items():
            if pin not in OUTPUTS:
                try:
                    load[net] = load.get(net, 0.0) + cells[inst.cell].capacitance[pin]
                except KeyError:
                    raise DelayError(f"{inst.name}: {inst.cell} has no input pin {pin} in "
                                     f"Liberty") from None
    return load


EDGES = (("rise", "cell_rise", "rise_transition"), ("fall", "cell_fall", "fall_transition"))


def input_edge(sense: str, output_edge: str) -> str:
    """The input edge that moves the output by OUTPUT_EDGE through an arc of SENSE."""
    if sense == "negative_unate":
        return "fall" if output_edge == "rise" else "rise"
    return output_edge


def output_transitions(instances: list[Instance], cells: dict[str, CellTiming],
                       load: dict[str, float], transition: dict) -> dict:
    """Each driven net's output transition of each edge, the larger over its driver's arcs."""
    found: dict = {}
    for inst in instances:
        for arc in cells[inst.cell].arcs:
            net, source = inst.pins.get(arc.output), inst.pins.get(arc.related)
            if net is None or source is None:
                continue
            where = f"{inst.cell} {arc.related}->{arc.output}"
            for edge, _, kind in EDGES:
                if kind in arc.tables:
                    slew = transition[source, input_edge(arc.sense, edge)]
                    value = lookup(arc.tables[kind], slew, load.get(net, 0.0), where)
                    found[net, edge] = max(found.get((net, edge), 0.0), value)
    return found


def calculate(instances: list[Instance], cells: dict[str, CellTiming], corner: str) -> Delays:
    """Each arc's rise and fall delay at its instance's load (pin capacitances, no wire).

    An arc's input transition is its driver's output transition of the edge that moves the
    output (by the arc's sense), found by passes over the netlist from INPUT_TRANSITION_NS
    until no net moves by SLEW_SETTLED_NS; a port's is INPUT_TRANSITION_NS. Where a pin pair
    has several arcs (conditions, a clear beside its release), each edge takes the largest."""
    load = net_loads(instances, cells)
    transition = {(net, edge): INPUT_TRANSITION_NS for inst in instances
                  for net in inst.pins.values() for edge in ("rise", "fall")}
    for _ in range(SLEW_PASSES):
        moved = 0.0
        for key, value in output_transitions(instances, cells, load, transition).items():
            moved = max(moved, abs(value - transition[key]))
            transition[key] = value
        if moved < SLEW_SETTLED_NS:
            break
    else:
        raise DelayError(f"transitions still moved by {moved * 1000:.2f} ps after "
                         f"{SLEW_PASSES} passes")
    delays: dict[tuple[str, str, str], list[float | None]] = {}
    senses = {}
    for inst in instances:
        for arc in cells[inst.cell].arcs:
            if arc.related not in inst.pins or arc.output not in inst.pins:
                raise DelayError(f"{inst.name}: {inst.cell} arc {arc.related}->{arc.output} "
                                 f"names a pin the instance does not connect")
            key = (inst.name, arc.related, arc.output)
            slot = delays.setdefault(key, [None, None])
            senses[key] = arc.sense
            cap = load.get(inst.pins[arc.output], 0.0)
            where = f"{inst.cell} {arc.related}->{arc.output}"
            for index, (edge, kind, _) in enumerate(EDGES):
                if kind in arc.tables:
                    slew = transition[inst.pins[arc.related], input_edge(arc.sense, edge)]
                    value = lookup(arc.tables[kind], slew, cap, where)
                    slot[index] = value if slot[index] is None else max(slot[index], value)
    arcs = {}
    for key, (rise, fall) in delays.items():
        if rise is None or fall is None:
            raise DelayError(f"{key[0]} {key[1]}->{key[2]}: Liberty gives no "
                             f"{'rise' if rise is None else 'fall'} delay")
        arcs[key] = (rise, fall)
    return Delays(corner, load, transition, arcs, senses)


# ----------------------------------------------------------------------------------------
# SDF
# ----------------------------------------------------------------------------------------
def sdf(instances: list[Instance], delays: Delays, header: str) -> str:
    """One unconditional IOPATH a pin pair, the same value as min, typ and max: Icarus takes
    no COND IOPATH (it leaves such a path at the model's zero delay)."""
    cell_of = {inst.name: inst.cell for inst in instances}
    lines = ["(DELAYFILE", ' (SDFVERSION "3.0")', f' (DESIGN "{TOP}")',
             f' (VENDOR "{header}")', " (DIVIDER /)", " (TIMESCALE 1ns)"]
    by_instance: dict[str, list[tuple[str, str, float, float]]] = {}
    for (name, source, sink), (rise, fall) in delays.arcs.items():
        by_instance.setdefault(name, []).append((source, sink, rise, fall))
    for inst in instances:
        paths = by_instance.get(inst.name)
        if not paths:
            continue
        lines += [" (CELL", f'  (CELLTYPE "{cell_of[inst.name]}")', f"  (INSTANCE {inst.name})",
                  "  (DELAY", "   (ABSOLUTE"]
        for source, sink, rise, fall in sorted(paths):
            lines.append(f"    (IOPATH {source} {sink} ({rise:.4f}:{rise:.4f}:{rise:.4f}) "
                         f"({fall:.4f}:{fall:.4f}:{fall:.4f}))")
        lines += ["   )", "  )", " )"]
    lines.append(")")
    return "\n".join(lines) + "\n"


def iopaths(text: str) -> dict[tuple[str, str, str], tuple[float, float]]:
    """IOPATH entries of an SDF written here: (instance, from, to) -> rise, fall."""
    found, instance = {}, None
    for line in text.splitlines():
        words = line.replace("(", " ( ").replace(")", " ) ").split()
        if words[:2] == ["(", "INSTANCE"]:
            instance = words[2]
        elif words[:2] == ["(", "COND"]:
            raise DelayError(f"COND in the SDF: {line.strip()}")
        elif words[:2] == ["(", "IOPATH"]:
            try:
                rise = float(words[5].split(":")[1])
                fall = float(words[8].split(":")[1])
            except (IndexError, ValueError):
                raise DelayError(f"unparsed IOPATH: {line.strip()}") from None
            found[instance, words[2], words[3]] = (rise, fall)
    return found


def check(instances: list[Instance], cells: dict[str, CellTiming], text: str) -> list[str]:
    """Each cell arc of each instance must hold an IOPATH with both delays above zero."""
    found = iopaths(text)
    failures = []
    for inst in instances:
        for arc in cells[inst.cell].arcs:
            key = (inst.name, arc.related, arc.output)
            if key not in found:
                failures.append(f"{inst.name} ({inst.cell}): no IOPATH {arc.related} {arc.output}")
            elif min(found[key]) <= 0.0:
                failures.append(f"{inst.name} ({inst.cell}): IOPATH {arc.related} {arc.output} "
                                f"holds {found[key][0]:g} / {found[key][1]:g} ns")
    return sorted(set(failures))
