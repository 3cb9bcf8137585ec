# ----------------------------------------------------------------------------------------
# deck.py  ngspice decks for arcs, held states and copies
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from .arcs import DRIVER_INPUT, Arc, Function, levels_of, side_label, state_label
from .measure import RAMP_SHARE
from .runner import MODELS, Corner

# ----------------------------------------------------------------------------------------
# Time plan (ps)
# ----------------------------------------------------------------------------------------
STEP_PS   = 10.0              # largest time step of every transient deck
PERIOD_PS = 600.0             # from one setup vector to the next, and to the measured edge
LEAD_PS   = 200.0             # an arc deck's first vector, from its operating point
WINDOW_PS = 1600.0            # from the measured edge to the end of the run
QUIET_PS  = 200.0             # before the edge and before the end: leakage of each state

GRID_TRANSITIONS_PS = (16.5, 33.0, 66.0)       # input 20-80%, the characteriser's default

# A node inside an off stack still drifts through its off device after PERIOD_PS, so the
# measured delay depends a little on the setup's pace: uv_c2_1, A rise, ss, moved by up to
# 0.44 ps (0.3%) between 1200 ps and 6 ns a vector. On uv_c2_1 at tt and ss over the whole
# grid, a 5 ps step and 600 ps a vector against 2 ps and 1200 ps moved delays by up to 0.35 ps
# (0.12%), slews by up to 0.22 ps and energies by up to 0.45%, at half the run time. The
# window stays: at 1000 ps the slowest edges at ss still settle in the last QUIET_PS, which
# took 47% off the energy of B rise at 66 ps and 40 fF.
#
# The first vector holds its operating point, where nothing moves, so the second follows it
# after LEAD_PS instead of a period; it was 600 ps. LEAD_PS stays at least QUIET_PS: a deck of
# two vectors takes the old state's leakage from the lead.
#
# The step was 5 ps. At 10 ps, with outputs read on a cubic between samples (measure's smooth
# crossings) and every arc deck on the grid's time base, the five cells at tt and ss moved
# Liberty delays by up to 0.62%, slews by up to 0.71% and energies by up to 0.49% against the
# 5 ps run, and the mirror checks agreed within 0.021%. With LEAD_PS the arcs of the five
# cells at tt and ss took 449 s of ngspice time on 2 workers, against 972 s at 5 ps on 8.
# Read on straight lines, 10 ps moved a slew of uv_drreg_r_1 (RESET_B fall, tt) by 2.2%. A
# 50 ps step with ngspice's trtol at 0.2 was as close on one deck, but its steps follow each
# deck's copies, and the mirror check of uv_drreg_r_1 (DF rise, ss) moved 0.34%.

SUPPLIES = ("VDD", "VSS")


class DeckError(ValueError):
    """A netlist or cell that no deck can be written for."""


@dataclass(frozen=True)
class Point:
    transition_ps: float      # input 20-80%
    load_fF: float

    @property
    def ramp_ps(self) -> float:
        return self.transition_ps / RAMP_SHARE


@dataclass(frozen=True)
class Plan:
    edge_s: float             # the measured edge starts
    stop_s: float             # window end, the run's stop time
    quiet_s: float


# ----------------------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------------------
def subckt_ports(netlist: Path, cell: str) -> list[str]:
    """Ports of .subckt cell in netlist, continuation lines joined."""
    if not Path(netlist).is_file():
        raise DeckError(f"{netlist}: netlist not found")
    text = re.sub(r"\n\+", " ", Path(netlist).read_text(errors="replace"))
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == cell.lower():
            return [f for f in fields[2:] if "=" not in f]
    raise DeckError(f"{netlist}: no .subckt {cell}")


def node(port: str, copy: int) -> str:
    return f"{port.lower()}_{copy}"


def instance(cell: str, ports: list[str], function: Function, copy: int) -> str:
    nets = []
    for port in ports:
        if port == "VSS":
            nets.append("0")
        elif port in SUPPLIES or port in function.inputs or port in function.outputs:
            nets.append(node(port, copy))
        else:
            raise DeckError(f"{cell}: port {port} is neither a supply nor a pin of the function")
    missing = set(function.inputs + function.outputs + ("VDD",)) - set(ports)
    if missing:
        raise DeckError(f"{cell}: ports {' '.join(ports)} lack {' '.join(sorted(missing))}")
    return f"X{copy} {' '.join(nets)} {cell}"


def copy_lines(cell: str, ports: list[str], corner: Corner, function: Function, copy: int,
               title: str, sources: dict[str, str], load_fF: float) -> list[str]:
    """One copy's supply, input sources (pin -> source text), instance and a load on each
    output."""
    lines = [f"* {title}", f"Vvdd_{copy} {node('VDD', copy)} 0 {corner.vdd:g}"]
    lines += [f"V{node(pin, copy)} {node(pin, copy)} 0 {sources[pin]}" for pin in function.inputs]
    lines.append(instance(cell, ports, function, copy))
    if len(function.outputs) == 1:
        lines.append(f"Cload_{copy} {node(function.output, copy)} 0 {load_fF:g}f")
    else:
        lines += [f"Cload_{copy}_{output.lower()} {node(output, copy)} 0 {load_fF:g}f"
                  for output in function.outputs]
    return lines + [""]


# ----------------------------------------------------------------------------------------
# Stored state
# ----------------------------------------------------------------------------------------
def inverse_nets(netlist: Path, cell: str, function: Function) -> dict[str, str]:
    """Each output's internal net at its inverse, as a path below the cell's instance."""
    if function.state_net is None:
        return {}
    if function.state_net != DRIVER_INPUT:
        return {output: function.state_net.lower() for output in function.outputs}
    circuits = subcircuits(Path(netlist))
    if cell.lower() not in circuits:
        raise DeckError(f"{netlist}: no .subckt {cell}")
    found = {}
    for output in function.outputs:
        paths = driver_input(circuits, cell.lower(), output.lower(), "vdd", "vss", "")
        if len(paths) != 1:
            raise DeckError(f"{netlist}: {output} of {cell} is driven by "
                            f"{len(paths)} inverters, not one")
        found[output] = paths[0]
    return found


def subcircuits(netlist: Path, seen: set | None = None) -> dict[str, tuple[list, list]]:
    """Subcircuits of netlist and the files that it includes: name -> (ports, instance
    lines as their node fields), every name in lower case."""
    seen = set() if seen is None else seen
    path = netlist.resolve()
    if path in seen:
        return {}
    seen.add(path)
    if not path.is_file():
        raise DeckError(f"{netlist}: netlist not found")
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    found, current = {}, None
    for line in text.splitlines():
        if line.lower().split()[:1] == [".include"] and len(line.split()) > 1:
            found.update(subcircuits(path.parent / line.split()[1].strip("\"'"), seen))
            continue
        fields = [f for f in line.lower().split() if "=" not in f]
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0] == ".subckt" and len(fields) > 1:
            current = found[fields[1]] = (fields[2:], [])
        elif fields[0] == ".ends":
            current = None
        elif current is not None and fields[0][0] in "xm":
            current[1].append(fields)
    return found


def driver_input(circuits: dict, name: str, output: str, vdd: str, vss: str,
                 prefix: str) -> list[str]:
    """Paths of the nets that drive output through one NMOS to vss and one PMOS to vdd with
    a common gate, in subcircuit name and the subcircuits that it instantiates."""
    gates = {kit.NMOS: set(), kit.PMOS: set()}
    rails = {kit.NMOS: vss, kit.PMOS: vdd}
    paths = []
    for fields in circuits[name][1]:
        model = fields[-1]
        if model in gates and len(fields) == 6:
            drain, gate, source = fields[1:4]
            if {drain, source} == {output, rails[model]}:
                gates[model].add(gate)
        elif model in circuits and output in fields[1:-1]:
            ports = circuits[model][0]
            nets = fields[1:-1]
            if len(nets) != len(ports):
                raise DeckError(f"{fields[0]} connects {len(nets)} nets to the {len(ports)} "
                                f"ports of {model}")
            inner = dict(zip(nets, ports))
            paths += driver_input(circuits, model, inner[output], inner.get(vdd, ""),
                                  inner.get(vss, ""), f"{prefix}{fields[0]}.")
    if gates[kit.NMOS] or gates[kit.PMOS]:
        if len(gates[kit.NMOS]) != 1 or gates[kit.NMOS] != gates[kit.PMOS]:
            raise DeckError(f"{name}: {output} is driven by devices with gates "
                            f"{' '.join(sorted(gates[kit.NMOS] | gates[kit.PMOS]))}, not by "
                            f"one inverter")
        paths.append(prefix + gates[kit.NMOS].pop())
    return paths


def nodesets(function: Function, inverse: dict[str, str], q, copy: int, vdd: float) -> list[str]:
    """Nodes and values that pick stored state q in a copy: each output and its inverse."""
    found = []
    for output, level in levels_of(function, q).items():
        found.append(f"v({node(output, copy)})={level * vdd:g}")
        if output in inverse:
            found.append(f"v(x{copy}.{inverse[output]})={(1 - level) * vdd:g}")
    return found


# Newton iterations of an operating point before ngspice falls back to gmin stepping, which
# drops the nodesets: with the default of 100, 40 copies of uv_c3r_1 at ss ran out, and the
# stepping settled copies held at Q = 0 in the other stored state.
DC_ITERATIONS = 2000


def header(cell: str, corner: Corner, netlist: Path, title: str) -> list[str]:
    return [
        f"* {cell} {corner.name}: {title}",
        f"* Written by uvring.charz (python3 -m uvring charz {cell} --corner {corner.name}).",
        f".lib {MODELS} {corner.section}",
        f".include {Path(netlist).resolve()}",
        f".temp {corner.temp:g}",
        f".option itl1={DC_ITERATIONS}",
        "",
    ]


def pwl(sequence: list[dict], pin: str, vdd: float, ramp_ps: float,
        period_ps: float = PERIOD_PS, lead_ps: float | None = None) -> str:
    """The pin's wave over the vectors: the second at lead_ps (default one period), each
    further one a period later."""
    lead_ps = period_ps if lead_ps is None else lead_ps
    points = [(0.0, sequence[0][pin])]
    for i in range(1, len(sequence)):
        old, new = sequence[i - 1][pin], sequence[i][pin]
        if new != old:
            start = lead_ps + (i - 1) * period_ps
            points += [(start, old), (start + ramp_ps, new)]
    return "PWL(" + " ".join(f"{t:.10g}p {level * vdd:g}" for t, level in points) + ")"


# ----------------------------------------------------------------------------------------
# Arc deck
# ----------------------------------------------------------------------------------------
def edge_ps(vectors: int) -> float:
    """Start of the measured edge of an arc deck of that many vectors, the last measured."""
    if vectors < 2:
        raise DeckError(f"{vectors} vectors hold no measured edge")
    return LEAD_PS + (vectors - 2) * PERIOD_PS


def arc_span_ps(vectors: int) -> float:
    """Simulated time of an arc deck of that many vectors: its measured edge, then the window."""
    return edge_ps(vectors) + WINDOW_PS


def arc_deck(cell: str, ports: list[str], netlist: Path, corner: Corner, function: Function,
             arc: Arc, side: dict, sequence: list[dict], points: list[Point],
             data: str, stored=None) -> tuple[str, Plan, list[str]]:
    """One .tran over every point; the deck, its time plan and the vectors that data holds:
    a point's input, measured output and supply current, then its other outputs. stored,
    where given, is the stored state that the first vector holds, picked in every copy by
    .nodeset on each output and the internal net that holds its inverse."""
    edge = edge_ps(len(sequence))
    plan = Plan(edge * 1e-12, arc_span_ps(len(sequence)) * 1e-12, QUIET_PS * 1e-12)
    setup = " / ".join(side_label(v) for v in sequence)
    output = function.measured(arc)
    others = [o for o in function.outputs if o != output]
    lines = header(cell, corner, netlist,
                   f"{arc.pin} {arc.pin_edge} -> {output} {arc.out_edge}, "
                   f"side {side_label(side) or 'none'}, {len(points)} points")
    lines += [
        f"* Vectors from the operating point, the second at {LEAD_PS:g} ps, then one each "
        f"{PERIOD_PS:g} ps, the last measured: {setup}",
    ]
    if stored is not None:
        lines += [f"* The first vector holds {state_label(function, stored)}, picked by .nodeset "
                  "on each output and on the internal net that holds its inverse."]
    lines += [
        f"* Time step at most {STEP_PS:g} ps (TMAX of the tran line).",
        "* One copy of the cell a point, each with its own VDD source, inputs and load, in one",
        "* .tran: each point's supply charge is measured alone, and all points share the setup",
        "* sequence and one time base, so that one ngspice run serves the whole grid.",
        "",
    ]
    lines += timebase(len(sequence), [point.ramp_ps for point in points])
    vectors = []
    for k, point in enumerate(points):
        sources = {pin: pwl(sequence, pin, corner.vdd, point.ramp_ps, lead_ps=LEAD_PS)
                   for pin in function.inputs}
        lines += copy_lines(cell, ports, corner, function, k,
                            f"point {k}: {point.transition_ps:g} ps, {point.load_fF:g} fF",
                            sources, point.load_fF)
        vectors += [f"v({node(arc.pin, k)})", f"v({node(output, k)})", f"i(vvdd_{k})"]
        vectors += [f"v({node(other, k)})" for other in others]
    if stored is not None:
        inverse = inverse_nets(netlist, cell, function)
        for k in range(len(points)):
            lines += [f".nodeset {n}" for n in nodesets(function, inverse, stored, k, corner.vdd)]
        lines.append("")
    lines += control(vectors, data,
                     f"tran {STEP_PS:g}p {arc_span_ps(len(sequence)):g}p 0 {STEP_PS:g}p")
    return "\n".join(lines) + "\n", plan, vectors


def timebase(vectors: int, ramps_ps: list[float]) -> list[str]:
    """A source on a net of its own with a corner where any ramp of the grid starts or ends.

    ngspice puts a time point on every corner of a PWL source and takes small steps after it,
    so a deck's time points near an edge follow the ramps of all its copies. Every arc deck
    takes the corners of the whole grid, so that a deck of one point (the mirror check) steps
    as the point does among the grid's copies: at a 10 ps step the delay of uv_drreg_s_1, EN
    rise, tt, moved 0.11% between the two without these corners and 0.006% with them."""
    if vectors < 2:
        raise DeckError(f"{vectors} vectors hold no measured edge")
    if any(not ramp > 0 for ramp in ramps_ps):
        raise DeckError(f"ramps {' '.join(f'{r:g}' for r in ramps_ps)} ps are not all positive")
    ramps = sorted({0.0, *ramps_ps, *(t / RAMP_SHARE for t in GRID_TRANSITIONS_PS)})
    corners = sorted({LEAD_PS + (i - 1) * PERIOD_PS + ramp for i in range(1, vectors)
                      for ramp in ramps})
    return ["* Time base: a corner at each start and end of the grid's ramps",
            "Vtimebase timebase 0 PWL(0p 0 " + " ".join(f"{t:.10g}p 0" for t in corners) + ")",
            "Rtimebase timebase 0 1meg", ""]


# ----------------------------------------------------------------------------------------
# Held-state deck
# ----------------------------------------------------------------------------------------
def static_deck(cell: str, ports: list[str], netlist: Path, corner: Corner, function: Function,
                states: list[tuple[dict, int]], data: str) -> tuple[str, list[str]]:
    """One operating point over every held state; the deck and the vectors that data holds:
    a state's outputs, supply current and input currents."""
    lines = header(cell, corner, netlist, f"static power, {len(states)} held states")
    lines += [
        "* One copy of the cell a held state, each with its own sources, at a DC operating",
        "* point: a node between two off devices is charged by leakage currents alone, so a",
        "* transient would have to run far longer than its edges. Where the inputs leave the",
        "* output free, .nodeset on the output and on the internal net that holds its inverse",
        "* picks the stored value (a nodeset on the output alone was seen to settle in the",
        "* other state). The value found is checked.",
        "",
    ]
    inverse = inverse_nets(netlist, cell, function)
    vectors, picks = [], []
    for k, (inputs, q) in enumerate(states):
        lines.append(f"* state {k}: {side_label(inputs)} {state_label(function, q)}")
        lines.append(f"Vvdd_{k} {node('VDD', k)} 0 {corner.vdd:g}")
        for pin in function.inputs:
            lines.append(f"V{node(pin, k)} {node(pin, k)} 0 {inputs[pin] * corner.vdd:g}")
        lines.append(instance(cell, ports, function, k))
        lines.append("")
        picks += nodesets(function, inverse, q, k, corner.vdd)
        vectors += [f"v({node(output, k)})" for output in function.outputs]
        vectors.append(f"i(vvdd_{k})")
        vectors += [f"i(v{node(pin, k)})" for pin in function.inputs]
    lines += [f".nodeset {n}" for n in picks]
    lines.append("")
    lines += control(vectors, data, "op")
    return "\n".join(lines) + "\n", vectors


def control(vectors: list[str], data: str, analysis: str) -> list[str]:
    return [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "save " + " ".join(vectors),
        analysis,
        f"wrdata {data} " + " ".join(vectors),
        ".endc",
        ".end",
    ]


# ----------------------------------------------------------------------------------------
# Waves of single edges
# ----------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Wave:
    initial: int                                  # level at time 0
    edges: tuple[tuple[float, int], ...]          # (time of the 50% point in ps, new level)


def wave_pwl(wave: Wave, vdd: float, ramp_ps: float, stop_ps: float) -> str:
    """PWL of straight ramps through each edge's 50% point.

    Between two edges the wave follows the nearer edge's ramp line, cut at the rails, so a
    pulse narrower than the ramp becomes a triangle that still crosses 50% at both edges."""
    level, times = wave.initial, [t for t, _ in wave.edges]
    for t, new in wave.edges:
        if new == level:
            raise DeckError(f"an edge at {t:g} ps to level {new} from level {level}")
        level = new
    if any(b <= a for a, b in zip(times, times[1:])) or (times and times[0] - ramp_ps / 2 < 0):
        raise DeckError(f"edges at {' '.join(f'{t:g}' for t in times)} ps do not ascend from "
                        f"half a ramp ({ramp_ps / 2:g} ps)")
    if times and times[-1] + ramp_ps / 2 > stop_ps:
        raise DeckError(f"an edge at {times[-1]:g} ps ends after the stop time {stop_ps:g} ps")

    def line(k: int, t: float) -> float:
        middle, new = wave.edges[k]
        slope = 1 if new else -1
        return min(1.0, max(0.0, 0.5 + slope * (t - middle) / ramp_ps))

    points = [(0.0, float(wave.initial))]
    for k, (middle, _) in enumerate(wave.edges):
        begin = (times[k - 1] + middle) / 2 if k else 0.0
        end = (middle + times[k + 1]) / 2 if k + 1 < len(times) else stop_ps
        for t in sorted({begin, max(begin, middle - ramp_ps / 2), min(end, middle + ramp_ps / 2), end}):
            if t > points[-1][0]:
                points.append((t, line(k, t)))
    return "PWL(" + " ".join(f"{t:.10g}p {level * vdd:.10g}" for t, level in points) + ")"


def setup_waves(function: Function, sequence: list[dict], slots: int, ramp_ps: float,
                events: list[tuple[str, float, int]],
                period_ps: float = PERIOD_PS) -> dict[str, Wave]:
    """Waves that apply the setup vectors one a period, ending at slot slots - 1, then events.

    The sequence is padded at its start with its first vector, so that copies with setup
    sequences of different lengths reach their events at one time. Events are (pin, time of
    the 50% point in ps, new level)."""
    if len(sequence) > slots:
        raise DeckError(f"{len(sequence)} setup vectors do not fit {slots} slots")
    padded = [sequence[0]] * (slots - len(sequence)) + sequence
    waves = {}
    for pin in function.inputs:
        edges = [(i * period_ps + ramp_ps / 2, padded[i][pin]) for i in range(1, slots)
                 if padded[i][pin] != padded[i - 1][pin]]
        for _, when, new in sorted((e for e in events if e[0] == pin), key=lambda e: e[1]):
            if when < slots * period_ps:
                raise DeckError(f"an event of {pin} at {when:g} ps lies in the setup")
            edges.append((when, new))
        waves[pin] = Wave(padded[0][pin], tuple(edges))
    return waves


# ----------------------------------------------------------------------------------------
# Deck of many copies
# ----------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Copy:
    label: str
    waves: dict                       # pin -> Wave
    ramp_ps: float
    load_fF: float


def copies_deck(cell: str, ports: list[str], netlist: Path, corner: Corner, function: Function,
                copies: list[Copy], stop_ps: float, saves: list[str], data: str, title: str,
                notes: list[str], stored: list[int] | None = None) -> tuple[str, list[str]]:
    """One .tran over copies of the cell, each with its own sources and load.

    saves names what each copy gives: "v(PIN)", "i(PIN)" (its source) or "i(VDD)". The deck
    and the vectors that data holds, copy by copy. stored, where given, is each copy's stored
    state at time 0, set by .nodeset on each output and the internal net that holds its
    inverse."""
    if stored is not None and len(stored) != len(copies):
        raise DeckError(f"{len(stored)} stored values for {len(copies)} copies")
    lines = header(cell, corner, netlist, title)
    lines += [f"* {line}" for line in notes]
    lines += [f"* Time step at most {STEP_PS:g} ps (TMAX of the tran line).", ""]
    vectors = []
    for k, copy in enumerate(copies):
        sources = {pin: wave_pwl(copy.waves[pin], corner.vdd, copy.ramp_ps, stop_ps)
                   for pin in function.inputs}
        lines += copy_lines(cell, ports, corner, function, k, f"copy {k}: {copy.label}",
                            sources, copy.load_fF)
        for save in saves:
            kind, name = save[0], save[2:-1]
            if kind == "v":
                vectors.append(f"v({node(name, k)})")
            elif name == "VDD":
                vectors.append(f"i(vvdd_{k})")
            else:
                vectors.append(f"i(v{node(name, k)})")
    inverse = inverse_nets(netlist, cell, function) if stored else {}
    for k, q in enumerate(stored or []):
        lines += [f".nodeset {n}" for n in nodesets(function, inverse, q, k, corner.vdd)]
    lines += control(vectors, data, f"tran {STEP_PS:g}p {stop_ps:g}p 0 {STEP_PS:g}p")
    return "\n".join(lines) + "\n", vectors
