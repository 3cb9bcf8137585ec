# ----------------------------------------------------------------------------------------
# kitgates.py  Kit-gate C-elements and register bits beside uvring cells
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import json
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from functools import partial
from pathlib import Path

from . import kit
from .charz import FAILURES, arcs, deck, measure, runner
from .charz.characteriser import characterise
from .charz.deck import subckt_ports

TRANSITION_PS = 33.0          # the comparison point: input 20-80% transition
LOAD_FF       = 10.0          # and load on Q
REFERENCE     = "uv_c2_1"
FUNCTION      = "C2"
PARTS         = ("arcs", "static")     # of uvring.charz: the table needs no pin capacitance
PLAN          = ("time_step_ps", "setup_period_ps", "window_ps")

# Truth-table and cycle benches
STEP_PS       = 2.0           # largest time step
VECTOR_PS     = 1200.0        # cycle bench: from one input vector to the next, as uvring.charz
TRUTH_PS      = 700.0         # truth-table bench: from one input vector to the next
TAIL_PS       = 1600.0        # cycle bench: after the last vector, to the end of the run

# Three settings keep ngspice 45 from failing on these one-copy benches, seen in trials at
# TMAX 2 ps. Each run ends before 14.9 ns, because a 22.8 ns truth-table run failed with
# "Timestep too small" (a step of 2.5e-24 s) at an input breakpoint at 16.8, 18.0 or 20.4 ns
# whatever the tolerances. Each run ends 1 ps off the 2 ps grid, because a 6400 ps cycle run
# failed the same way at its last point or wrote that time twice. Gear integration is used,
# because under the trapezoidal rule the VDD current of a quiet bench changed sign at every
# step (about 5 nA, kitgate_c2_o21ai, tt).
LAST_PS       = 14900.0       # latest end of a run
END_PS        = 1.0           # a run's end past its last whole vector

SUPPLIES = ("VDD", "VSS")


class KitGateError(RuntimeError):
    """A kit cell, netlist or reference result that gives no comparison."""


# ----------------------------------------------------------------------------------------
# The kit's files
# ----------------------------------------------------------------------------------------
def stdcell() -> Path:
    return kit.pdk_root() / "libs.ref" / "sg13g2_stdcell"


def stdcell_spice() -> Path:
    return stdcell() / "spice" / "sg13g2_stdcell.spice"


def stdcell_lef() -> Path:
    return stdcell() / "lef" / "sg13g2_stdcell.lef"


def kit_ports(spice: Path, cells: list[str]) -> dict[str, list[str]]:
    """Port order of each named .subckt in the kit's SPICE file, continuation lines joined."""
    spice = Path(spice)
    if not spice.is_file():
        raise KitGateError(f"{spice}: the kit's SPICE netlist is not found")
    text = re.sub(r"\n\+", " ", spice.read_text(errors="replace"))
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            found[fields[1]] = [f for f in fields[2:] if "=" not in f]
    missing = [cell for cell in cells if cell not in found]
    if missing:
        raise KitGateError(f"{spice}: no .subckt {' '.join(missing)}")
    return {cell: found[cell] for cell in cells}


def lef_size(lef: Path, macro: str) -> tuple[float, float]:
    """SIZE of MACRO in a LEF file, in um."""
    lef = Path(lef)
    if not lef.is_file():
        raise KitGateError(f"{lef}: LEF not found")
    text = lef.read_text(errors="replace")
    body = re.search(rf"^\s*MACRO\s+{re.escape(macro)}\s*$(.*?)^\s*END\s+{re.escape(macro)}\s*$",
                     text, re.MULTILINE | re.DOTALL)
    if not body:
        raise KitGateError(f"{lef}: no MACRO {macro}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body.group(1), re.MULTILINE)
    if not size:
        raise KitGateError(f"{lef}: MACRO {macro} has no SIZE")
    return float(size.group(1)), float(size.group(2))


# ----------------------------------------------------------------------------------------
# Forms
# ----------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Gate:
    name: str                         # instance
    cell: str                         # kit cell
    pins: dict                        # kit pin -> net of the form


@dataclass(frozen=True)
class Form:
    cell: str                         # subcircuit name
    title: str
    gates: tuple[Gate, ...]
    ports: tuple[str, ...] = ("A", "B", "Q", "VDD", "VSS")
    kind: str = "C2"
    feedback: tuple[tuple[str, str], ...] = ()   # (gate, pin) where an output re-enters

    def __post_init__(self):
        """Each declared feedback pin must read one of the form's outputs."""
        gates = {gate.name: gate for gate in self.gates}
        outputs = {port for port in self.ports if port.startswith("Q")}
        for name, pin in self.feedback:
            if name not in gates:
                raise KitGateError(f"{self.cell}: feedback gate {name} is not one of its gates")
            if gates[name].pins.get(pin) not in outputs:
                raise KitGateError(f"{self.cell}: feedback pin {name}/{pin} reads "
                                   f"{gates[name].pins.get(pin)}, not an output of the form")

    @property
    def cells(self) -> list[str]:
        return sorted({gate.cell for gate in self.gates})


# X holds the inverse of Q in every held state of both forms: the characteriser sets it by
# .nodeset beside Q to pick the stored value.
USERS = Form("kitgate_c2_a21oi", "users' form, Q = a21oi(A1 = nand2(A, B), A2 = inv(Q), "
             "B1 = nor2(A, B))", (
    Gate("XNAND", "sg13g2_nand2_1", {"Y": "NAND_AB", "A": "A", "B": "B"}),
    Gate("XNOR",  "sg13g2_nor2_1",  {"Y": "NOR_AB", "A": "A", "B": "B"}),
    Gate("XINV",  "sg13g2_inv_1",   {"Y": "X", "A": "Q"}),
    Gate("XAOI",  "sg13g2_a21oi_1", {"Y": "Q", "A1": "NAND_AB", "A2": "X", "B1": "NOR_AB"}),
), feedback=(("XINV", "A"),))

THREE = Form("kitgate_c2_o21ai", "three-gate form, Q = nand2(nand2(A, B), o21ai(A1 = A, "
             "A2 = B, B1 = Q))", (
    Gate("XNAND", "sg13g2_nand2_1", {"Y": "NAND_AB", "A": "A", "B": "B"}),
    Gate("XOAI",  "sg13g2_o21ai_1", {"Y": "X", "A1": "A", "A2": "B", "B1": "Q"}),
    Gate("XOUT",  "sg13g2_nand2_1", {"Y": "Q", "A": "NAND_AB", "B": "X"}),
), feedback=(("XOAI", "B1"),))

FORMS = (USERS, THREE)
PORTS = ["A", "B", "Q", "VDD", "VSS"]


def subckt(form: Form, spice: Path) -> str:
    """The form as a subcircuit with the form's ports, the kit's netlist included."""
    ports = kit_ports(spice, form.cells)
    lines = [
        f"* {form.cell}: kit-gate {form.kind} of {len(form.gates)} gates, {form.title}",
        "* Written by uvring.kitgates (python3 -m uvring.kitgates). The kit cells are read from",
        "* the kit's schematic netlist, which carries no wiring capacitance.",
        f".include {Path(spice).resolve()}",
        "",
        f".subckt {form.cell} {' '.join(form.ports)}",
    ]
    for gate in form.gates:
        signal = [p for p in ports[gate.cell] if p not in SUPPLIES]
        if sorted(signal) != sorted(gate.pins) or not set(SUPPLIES) <= set(ports[gate.cell]):
            raise KitGateError(f"{spice}: .subckt {gate.cell} has ports "
                               f"{' '.join(ports[gate.cell])}; {form.cell} connects "
                               f"{' '.join(gate.pins)} VDD VSS")
        nets = [gate.pins.get(port, port) for port in ports[gate.cell]]
        lines.append(f"{gate.name} {' '.join(nets)} {gate.cell}")
    lines += [".ends", ""]
    return "\n".join(lines)


def write_form(form: Form, folder: Path, spice: Path | None = None) -> Path:
    spice = spice or stdcell_spice()
    text = subckt(form, spice)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{form.cell}.spice"
    path.write_text(text)
    return path


def form_area(form: Form, lef: Path | None = None) -> float:
    """Sum of the kit cells' LEF sizes, in um2."""
    lef = lef or stdcell_lef()
    total = 0.0
    for gate in form.gates:
        width, height = lef_size(lef, gate.cell)
        total += width * height
    return round(total, 6)


# ----------------------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------------------
def node(port: str) -> str:
    return port.lower()


def bench(cell: str, ports: list[str], netlist: Path, corner: runner.Corner, title: str,
          sequence: list[tuple[int, ...]], vector_ps: float, ramp_ps: float, stop_ps: float,
          data: str, vectors: list[str], pins: tuple[str, ...] = ("A", "B")) -> str:
    """One copy of the cell driven through sequence (levels of pins), one vector each
    vector_ps."""
    if stop_ps > LAST_PS:
        raise KitGateError(f"{cell}: a bench of {stop_ps:g} ps runs past {LAST_PS:g} ps")
    nets = []
    for port in ports:
        if port == "VSS":
            nets.append("0")
        elif port in (*pins, "Q", "VDD"):
            nets.append(node(port))
        else:
            raise KitGateError(f"{netlist}: port {port} of {cell} is neither a supply nor "
                               f"{', '.join((*pins, 'Q'))}")
    needed = {*pins, "Q", "VDD", "VSS"}
    if needed - set(ports):
        raise KitGateError(f"{netlist}: {cell} ports {' '.join(ports)} lack "
                           f"{' '.join(sorted(needed - set(ports)))}")
    lines = [
        f"* {cell} {corner.name}: {title}",
        f"* Written by uvring.kitgates (python3 -m uvring.kitgates --corner {corner.name}).",
        f".lib {runner.MODELS} {corner.section}",
        f".include {Path(netlist).resolve()}",
        f".temp {corner.temp:g}",
        "",
        f"* Vectors {' '.join(pins)}, one each {vector_ps:g} ps: "
        f"{' / '.join(''.join(map(str, v)) for v in sequence)}",
        f"* Time step at most {STEP_PS:g} ps, Gear integration; input ramps {ramp_ps:g} ps "
        "from rail to rail.",
        f"Vvdd vdd 0 {corner.vdd:g}",
    ]
    lines += sources(pins, sequence, vector_ps, ramp_ps, corner.vdd)
    lines += [
        f"X0 {' '.join(nets)} {cell}",
        f"Cload q 0 {LOAD_FF:g}f",
        "",
    ]
    lines += transient(vectors, data, stop_ps)
    return "\n".join(lines) + "\n"


def sources(pins: tuple[str, ...], sequence: list[tuple[int, ...]], vector_ps: float,
            ramp_ps: float, vdd: float) -> list[str]:
    """A PWL source a pin, the pins' levels taken from each vector of sequence in order."""
    vectors = [dict(zip(pins, levels)) for levels in sequence]
    return [f"V{node(pin)} {node(pin)} 0 {deck.pwl(vectors, pin, vdd, ramp_ps, vector_ps)}"
            for pin in pins]


def transient(vectors: list[str], data: str, stop_ps: float) -> list[str]:
    return [".option method=gear"] + deck.control(
        vectors, data, f"tran {STEP_PS:g}p {stop_ps:g}p 0 {STEP_PS:g}p")


def run_bench(folder: Path, name: str, text: str, vectors: list[str], stop_ps: float) -> dict:
    files = runner.kit_files()
    runner.prepare(folder, files)
    runner.run(folder, name, text, [f"{name}.data"])
    return measure.read_tran(folder / f"{name}.data", vectors, stop_ps * 1e-12)


def corner_of(name: str) -> runner.Corner:
    table = runner.corners()
    if name not in table:
        raise KitGateError(f"no corner {name!r}; corners: {' '.join(table)}")
    return table[name]


# ----------------------------------------------------------------------------------------
# Truth table
# ----------------------------------------------------------------------------------------
# Every single-input change of every held state (twelve), then both inputs at once each way.
WALK = ((0, 0), (0, 1), (0, 0), (1, 0), (0, 0), (0, 1), (1, 1), (0, 1), (1, 1), (1, 0),
        (1, 1), (1, 0), (0, 0), (1, 0), (1, 1), (0, 1), (0, 0), (1, 1), (0, 0))


def expected_levels(walk=WALK) -> list[int]:
    """Q after each vector; the first vector must force Q whatever it held."""
    a, b = walk[0]
    if arcs.c2(0, A=a, B=b) != arcs.c2(1, A=a, B=b):
        raise KitGateError(f"the walk starts at A={a} B={b}, which does not force Q")
    levels = [arcs.c2(0, A=a, B=b)]
    for a, b in walk[1:]:
        levels.append(arcs.c2(levels[-1], A=a, B=b))
    return levels


def walk_edges(walk=WALK) -> set[tuple[tuple[int, int], int, str]]:
    """The single-input changes that the walk makes: (old vector, held Q, pin)."""
    levels = expected_levels(walk)
    edges = set()
    for k in range(1, len(walk)):
        changed = [pin for i, pin in enumerate("AB") if walk[k][i] != walk[k - 1][i]]
        if len(changed) == 1:
            edges.add((walk[k - 1], levels[k - 1], changed[0]))
    return edges


@dataclass
class TruthTable:
    cell: str
    corner: str
    deck: str
    steps: list[dict] = field(default_factory=list)
    failures: list[str] = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return bool(self.steps) and not self.failures


def judge(t: list[float], q: list[float], vdd: float, walk=WALK,
          vector_ps: float = TRUTH_PS) -> tuple[list[dict], list[str]]:
    """Steps and failures of Q sampled at t (s) through walk, one vector each vector_ps:
    within RAIL_PCT of its rail at the end of every vector, and at every sample after the start
    of each vector that must hold it."""
    levels = expected_levels(walk)
    labels = [f"A={a} B={b}" for a, b in walk]
    ends, failures = judge_levels(t, {"Q": q}, [{"Q": level} for level in levels], labels, vdd,
                                  vector_ps)
    steps = [{"A": vector[0], "B": vector[1], "Q": level,
              "held": k > 0 and level == levels[k - 1], "q_end_V": end["Q"]}
             for k, (vector, level, end) in enumerate(zip(walk, levels, ends))]
    return steps, failures


def judge_levels(t: list[float], waves: dict[str, list[float]], expected: list[dict],
                 labels: list[str], vdd: float, vector_ps: float) -> tuple[list[dict], list[str]]:
    """Each output's level at the end of each vector, and failures: an output not within
    RAIL_PCT of its expected rail at the end of a vector, or leaving it at any sample of a
    vector that must hold it."""
    band = measure.RAIL_PCT / 100 * vdd
    if t[-1] < len(expected) * vector_ps * 1e-12 * (1 - 1e-9):
        raise KitGateError(f"the waves of {' and '.join(waves)} end at {t[-1] * 1e9:.3f} ns, "
                           f"before the walk's {len(expected) * vector_ps / 1e3:g} ns")
    ends, failures = [], []
    for k, (levels, text) in enumerate(zip(expected, labels)):
        start, end = k * vector_ps * 1e-12, (k + 1) * vector_ps * 1e-12
        ends.append({})
        for output, wave in waves.items():
            level = levels[output]
            held = k > 0 and level == expected[k - 1][output]
            label = f"step {k} ({text}, {'holds' if held else 'sets'} {output}={level})"
            rail = level * vdd
            final = measure.value_at(t, wave, end)
            ends[-1][output] = round(final, 4)
            if abs(final - rail) > band:
                failures.append(f"{label}: {output} is {final:.3f} V at {end * 1e9:.3f} ns, "
                                f"not within {measure.RAIL_PCT}% of {rail:g} V")
            if held:
                inside = [(ti, v) for ti, v in zip(t, wave) if start < ti <= end] or [(end, final)]
                worst = max(inside, key=lambda sample: abs(sample[1] - rail))
                if abs(worst[1] - rail) > band:
                    failures.append(f"{label}: {output} left its rail, {worst[1]:.3f} V at "
                                    f"{worst[0] * 1e9:.3f} ns")
    return ends, failures


def truth_table(netlist: Path, cell: str, corner_name: str, folder: Path) -> TruthTable:
    """The cell through WALK at 33 ps and 10 fF, judged at one corner."""
    corner = corner_of(corner_name)
    ports = subckt_ports(netlist, cell)
    ramp_ps = TRANSITION_PS / measure.RAMP_SHARE
    stop_ps = len(WALK) * TRUTH_PS + END_PS
    vectors = ["v(a)", "v(b)", "v(q)"]
    text = bench(cell, ports, netlist, corner, "C2 truth table through every held state",
                 list(WALK), TRUTH_PS, ramp_ps, stop_ps, "truth.data", vectors)
    data = run_bench(folder, "truth", text, vectors, stop_ps)
    steps, failures = judge(data["time"], data["v(q)"], corner.vdd)
    return TruthTable(cell, corner.name, str(folder / "truth.cir"), steps, failures)


# ----------------------------------------------------------------------------------------
# Energy per input cycle
# ----------------------------------------------------------------------------------------
CYCLE = ((0, 0), (0, 1), (1, 1), (1, 0), (0, 0))     # B rises, A rises, B falls, A falls
CYCLE_Q = (0, 0, 1, 1, 0)                            # Q held after each vector

ENERGY = ("one input cycle measured whole at 33 ps and 10 fF (B rises, A rises, B falls, A "
          "falls; Q rises and falls once): VDD times the VDD charge from the first edge to the "
          "run's end (1.2 ns a vector, 1.6 ns after the last), less the leakage of each held "
          "state (its DC operating point from VDD, uvring.charz) over its time and less the 10 "
          "fF load's C VDD^2; inputs from ideal sources, Gear integration")


def tied(state: dict, tie: dict[str, int]) -> bool:
    """A held state whose inputs hold every pin of tie at its level."""
    return all(state["inputs"].get(pin) == level for pin, level in tie.items())


def held_power(result: dict,
               tie: dict[str, int] | None = None) -> dict[tuple[int, int, int], float]:
    """VDD power in pW of each held state (A, B, Q) of a characteriser result, among the
    states with the pins of tie at their levels."""
    return {(s["inputs"]["A"], s["inputs"]["B"], s["Q"]): s["vdd_pW"]
            for s in result["static_power"] if tied(s, tie or {})}


def cycle_energy(netlist: Path, cell: str, corner_name: str, folder: Path,
                 held_pW: dict[tuple[int, int, int], float],
                 tie: dict[str, int] | None = None) -> dict:
    """Energy of CYCLE at 33 ps and 10 fF, the pins of tie held at their levels."""
    tie = tie or {}
    corner = corner_of(corner_name)
    ports = subckt_ports(netlist, cell)
    ramp_ps = TRANSITION_PS / measure.RAMP_SHARE
    edges = [k * VECTOR_PS for k in range(1, len(CYCLE))]
    stop_ps = edges[-1] + TAIL_PS + END_PS
    ends = edges[1:] + [stop_ps]
    vectors = ["v(q)", "i(vvdd)"]
    sequence = [(*vector, *tie.values()) for vector in CYCLE]
    text = bench(cell, ports, netlist, corner, "energy of one input cycle", sequence,
                 VECTOR_PS, ramp_ps, stop_ps, "cycle.data", vectors, ("A", "B", *tie))
    data = run_bench(folder, "cycle", text, vectors, stop_ps)
    t, q, supply = data["time"], data["v(q)"], [-i for i in data["i(vvdd)"]]

    # Q at its rail at the end of each vector
    try:
        for level, end in zip(CYCLE_Q, [edges[0]] + ends):
            measure.check_level(t, q, end * 1e-12, bool(level), corner.vdd,
                                f"{folder / 'cycle.data'}: Q")
    except measure.MeasureError as exc:
        raise KitGateError(str(exc)) from None

    leakage = 0.0
    for (a, b), level, start, end in zip(CYCLE[1:], CYCLE_Q[1:], edges, ends):
        if (a, b, level) not in held_pW:
            raise KitGateError(f"{cell}: no held-state power for A={a} B={b} Q={level}")
        leakage += held_pW[a, b, level] * 1e-12 * (end - start) * 1e-12
    drawn = corner.vdd * measure.integral(t, supply, edges[0] * 1e-12, stop_ps * 1e-12)
    load = LOAD_FF * 1e-15 * corner.vdd ** 2
    return {"energy_fJ":  round((drawn - leakage - load) * 1e15, 4),
            "drawn_fJ":   round(drawn * 1e15, 4),
            "leakage_fJ": round(leakage * 1e15, 6),
            "load_fJ":    round(load * 1e15, 4),
            "deck":       str(folder / "cycle.cir")}


# ----------------------------------------------------------------------------------------
# Rows of the table
# ----------------------------------------------------------------------------------------
def at_point(record: dict) -> dict:
    for point in record["points"]:
        if point["transition_ps"] == TRANSITION_PS and point["load_fF"] == LOAD_FF:
            return point
    raise KitGateError(f"arc {record['pin']} {record['pin_edge']} holds no point at "
                       f"{TRANSITION_PS:g} ps, {LOAD_FF:g} fF")


def row(result: dict, area: float, energy: dict, source: str,
        tie: dict[str, int] | None = None) -> dict:
    """The comparison figures from one characteriser result, leakage among the held states
    with the pins of tie at their levels."""
    arc = {(r["pin"], r["output_edge"]): r for r in result["arcs"]}
    for key in (("A", "rise"), ("A", "fall")):
        if key not in arc:
            raise KitGateError(f"{source}: no arc A -> Q {key[1]}")
    rise, fall = at_point(arc["A", "rise"]), at_point(arc["A", "fall"])
    states = {(s["inputs"]["A"], s["inputs"]["B"], s["Q"]): s for s in result["static_power"]
              if tied(s, tie or {})}
    for key in ((0, 0, 0), (1, 1, 1)):
        if key not in states:
            raise KitGateError(f"{source}: no held state A={key[0]} B={key[1]} Q={key[2]}")
    return {
        "cell":            result["cell"],
        "source":          source,
        "charz_plan":      {key: result.get(key) for key in PLAN},
        "area_um2":        area,
        "delay_rise_ps":   rise["delay_ps"],
        "delay_fall_ps":   fall["delay_ps"],
        "slew_rise_ps":    rise["slew_ps"],
        "slew_fall_ps":    fall["slew_ps"],
        "arc_energy_A_fJ": round(rise["energy_fJ"] + fall["energy_fJ"], 4),
        "energy_cycle_fJ": energy["energy_fJ"],
        "cycle":           energy,
        "leak_00_vdd_pW":  states[0, 0, 0]["vdd_pW"],
        "leak_00_all_pW":  states[0, 0, 0]["all_pW"],
        "leak_11_vdd_pW":  states[1, 1, 1]["vdd_pW"],
        "leak_11_all_pW":  states[1, 1, 1]["all_pW"],
    }


def reference(build: Path, corner_name: str, cell: str = REFERENCE) -> tuple[dict, Path, float]:
    """A uvring cell's characterisation, its extracted netlist and its area from its built LEF."""
    command = (f"make extracted, then python3 -m uvring charz {cell} --corner {corner_name} "
               f"--jobs 2")
    path = build / "charz" / f"{cell}_{corner_name}.json"
    netlist = build / "extracted" / f"{cell}.spice"
    for needed in (path, netlist):
        if not needed.is_file():
            raise KitGateError(f"{needed} not found; run {command}")
    if netlist.stat().st_mtime > path.stat().st_mtime:
        raise KitGateError(f"{path} is older than {netlist}; run {command}")
    try:
        result = json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise KitGateError(f"{path}: not JSON ({exc})") from None
    if not isinstance(result, dict):
        raise KitGateError(f"{path}: holds no characterisation record")
    if result.get("cell") != cell or result.get("corner", {}).get("name") != corner_name:
        raise KitGateError(f"{path}: holds {result.get('cell')} at "
                           f"{result.get('corner', {}).get('name')}, not {cell} {corner_name}")
    width, height = lef_size(build / "lef" / f"{cell}.lef", cell)
    return result, netlist, round(width * height, 6)


# ----------------------------------------------------------------------------------------
# The table at one corner
# ----------------------------------------------------------------------------------------
def compare(corner_name: str, jobs: int = 1, build: Path = Path("build"), echo=print) -> dict:
    began = time.monotonic()
    corner = corner_of(corner_name)
    out = build / "kitgates"
    spice = stdcell_spice()
    uv, uv_netlist, uv_area = reference(build, corner_name)

    energy = cycle_energy(uv_netlist, REFERENCE, corner_name,
                          out / "run" / f"cycle_{REFERENCE}_{corner_name}", held_power(uv))
    rows = [row(uv, uv_area, energy, str(build / "charz" / f"{REFERENCE}_{corner_name}.json"))]
    rows[0]["gates"] = "-"
    truth = {}
    for form in FORMS:
        netlist = write_form(form, out, spice)
        table = truth_table(netlist, form.cell, corner_name,
                            out / "run" / f"truth_{form.cell}_{corner_name}")
        truth[form.cell] = {"passed": table.passed, "deck": table.deck,
                            "failures": table.failures, "steps": table.steps}
        if not table.passed:
            echo(f"{form.cell} {corner_name}: fails the truth table, not characterised: "
                 f"{table.failures[0]}")
            rows.append({"cell": form.cell, "gates": len(form.gates), "failed": table.failures})
            continue
        echo(f"{form.cell} {corner_name}: truth table passes, {len(table.steps)} vectors")
        result = characterise(form.cell, FUNCTION, netlist, corner_name, jobs=jobs, build=out,
                              echo=echo, parts=PARTS)
        energy = cycle_energy(netlist, form.cell, corner_name,
                              out / "run" / f"cycle_{form.cell}_{corner_name}", held_power(result))
        entry = row(result, form_area(form), energy,
                    str(out / "charz" / f"{form.cell}_{corner_name}.json"))
        entry["gates"] = len(form.gates)
        entry["form"] = form.title
        rows.append(entry)

    # a characterisation of uv_c2_1 made under another time plan is named, not refused
    notes = [f"{entry['cell']} was characterised with {plan_text(entry['charz_plan'])}, "
             f"{REFERENCE} with {plan_text(rows[0]['charz_plan'])}."
             for entry in rows[1:] if "failed" not in entry
             and entry["charz_plan"] != rows[0]["charz_plan"]]

    table = {
        "generated_by": f"uvring.kitgates (python3 -m uvring.kitgates --corner {corner_name} "
                        f"--jobs {jobs})",
        "corner":       {"name": corner.name, "vdd_V": corner.vdd, "temp_C": corner.temp,
                         "models": f"{runner.MODELS} {corner.section}"},
        "point":        {"transition_ps": TRANSITION_PS, "load_fF": LOAD_FF},
        "definitions":  {
            "area_um2": f"{REFERENCE}: SIZE in its built LEF; kit-gate forms: sum of the kit "
                        "cells' SIZE in sg13g2_stdcell.lef",
            "delay":    "A -> Q, input 50% to output 50%, from uvring.charz",
            "slew":     "Q 20% to 80%, from uvring.charz",
            "energy_cycle_fJ": ENERGY,
            "arc_energy_A_fJ": "uvring.charz energy of A rise plus A fall, for reference",
            "leakage":  "DC operating point from uvring.charz, inputs 00 with Q = 0 and inputs "
                        "11 with Q = 1; vdd from VDD alone, all adds the input sources",
        },
        "wiring":       "The kit-gate netlists are the kit's schematic netlists and carry no "
                        f"wiring capacitance; {REFERENCE}'s is extracted from its layout.",
        "notes":        notes,
        "truth_table":  truth,
        "rows":         rows,
    }
    return written(table, out / f"table_{corner_name}.json", began)


def written(table: dict, path: Path, began: float) -> dict:
    """The table with its wall time, written as JSON to path."""
    table["wall_s"] = round(time.monotonic() - began, 2)
    path.write_text(json.dumps(table, indent=1) + "\n")
    table["path"] = str(path)
    return table


def plan_text(plan: dict) -> str:
    return (f"a {plan['time_step_ps']:g} ps time step, {plan['setup_period_ps']:g} ps setup "
            f"vectors and a {plan['window_ps']:g} ps window")


def markdown(table: dict) -> str:
    corner = table["corner"]
    lines = [
        f"Kit-gate C-elements beside {REFERENCE} at {corner['name']} ({corner['vdd_V']:g} V, "
        f"{corner['temp_C']:g} C), A -> Q at {TRANSITION_PS:g} ps input transition and "
        f"{LOAD_FF:g} fF load, from {table['generated_by']}.",
        "",
        "| cell | gates | area (um2) | A->Q rise (ps) | A->Q fall (ps) | Q rise slew (ps) "
        "| Q fall slew (ps) | energy per cycle (fJ) | leakage 00 (pW) | leakage 11, VDD / all (pW) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for entry in table["rows"]:
        if "failed" in entry:
            lines.append(f"| {entry['cell']} | {entry['gates']} | fails the truth table, "
                         f"not characterised | | | | | | | |")
            continue
        lines.append(
            f"| {entry['cell']} | {entry['gates']} | {entry['area_um2']:.4f} "
            f"| {entry['delay_rise_ps']:.1f} | {entry['delay_fall_ps']:.1f} "
            f"| {entry['slew_rise_ps']:.1f} | {entry['slew_fall_ps']:.1f} "
            f"| {entry['energy_cycle_fJ']:.2f} | {entry['leak_00_vdd_pW']:.1f} "
            f"| {entry['leak_11_vdd_pW']:.1f} / {entry['leak_11_all_pW']:.1f} |")
    load = table["rows"][0]["cycle"]["load_fJ"]
    lines += [
        "",
        f"kitgate_c2_a21oi is the {USERS.title}; kitgate_c2_o21ai is the {THREE.title}.",
        "The kit-gate netlists are the kit's schematic netlists and carry no wiring capacitance, "
        f"while {REFERENCE}'s netlist is extracted from its layout; but they give each device "
        "its own diffusion and leave pre_layout at 1, so which way they bias the comparison is "
        "not settled.",
        "Energy per cycle is one input cycle measured whole (B rises, A rises, B falls, A falls; "
        "Q rises and falls once), drawn from VDD, less the held states' leakage and less the "
        f"load's C VDD^2 ({load:.2f} fJ, the same for every cell). The input sources' energy is "
        "not counted, as in Liberty internal power. Leakage is the DC operating point of the "
        "held state. At inputs 00 the input sources deliver no power, so the figure from VDD "
        "is the whole; at 11 it is given from VDD alone and from all sources (the input sources "
        "add the gate current of the input pins).",
    ]
    lines += [f"Note that {note}" for note in table["notes"]]
    for entry in table["rows"]:
        if "failed" not in entry:
            lines.append(f"Figures of {entry['cell']}: {entry['source']}; its cycle: "
                         f"{entry['cycle']['deck']}.")
    for cell, truth in table["truth_table"].items():
        verdict = "passes" if truth["passed"] else f"fails ({truth['failures'][0]})"
        lines.append(f"Truth table of {cell} at {corner['name']} ({len(truth['steps'])} "
                     f"vectors, deck {truth['deck']}): {verdict}.")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------------------
# Register bits
# ----------------------------------------------------------------------------------------
def rail(side: str, gates: dict[str, tuple[str, dict]]) -> tuple[Gate, ...]:
    """One rail's gates: instance stem -> (kit cell, kit pin -> net), D and Q named by side."""
    nets = {"D": f"D{side}", "Q": f"Q{side}", "X": f"X{side}", "NAND": f"NAND_{side}",
            "NOR": f"NOR_{side}"}
    return tuple(Gate(f"{stem}_{side}", cell,
                      {pin: nets.get(net, net) for pin, net in pins.items()})
                 for stem, (cell, pins) in gates.items())


# Each rail is the users' C2 with its data pin and EN. RESET_B takes o21ai in place of the
# NOR: B1 = 1 makes a21oi's output 0 whatever A1 and A2 are, and o21ai(D, EN, RESET_B) is
# nor2(D, EN) while RESET_B is high and 1 while it is low.
RTZ_RAIL = {
    "XNAND": ("sg13g2_nand2_1",  {"Y": "NAND", "A": "D", "B": "EN"}),
    "XOAI":  ("sg13g2_o21ai_1",  {"Y": "NOR", "A1": "D", "A2": "EN", "B1": "RESET_B"}),
    "XINV":  ("sg13g2_inv_1",    {"Y": "X", "A": "Q"}),
    "XAOI":  ("sg13g2_a21oi_1",  {"Y": "Q", "A1": "NAND", "A2": "X", "B1": "NOR"}),
}
RTZ_LOOP = ("XINV", "A")              # the rail's feedback gate and its pin on Q

# SET must hold B1 and one of A1, A2 at 0: nor3 takes the NOR, and nor2(Q, SET) takes the
# loop inverter. The nand2 on the data path is kept: a21oi(D, EN, SET) in its place costs the
# same area and made the QT rise 12.5 ps slower at tt in a trial (178.0 ps against 165.5 ps).
RTO_RAIL = {
    "XNAND": ("sg13g2_nand2_1",  {"Y": "NAND", "A": "D", "B": "EN"}),
    "XNOR3": ("sg13g2_nor3_1",   {"Y": "NOR", "A": "D", "B": "EN", "C": "SET"}),
    "XNOR2": ("sg13g2_nor2_1",   {"Y": "X", "A": "Q", "B": "SET"}),
    "XAOI":  ("sg13g2_a21oi_1",  {"Y": "Q", "A1": "NAND", "A2": "X", "B1": "NOR"}),
}
RTO_LOOP = ("XNOR2", "A")


def rail_loops(loop: tuple[str, str]) -> tuple[tuple[str, str], ...]:
    """The feedback pins of both rails of a register bit."""
    return tuple((f"{loop[0]}_{side}", loop[1]) for side in ("T", "F"))


RTZ_FORM = Form("kitgate_drreg_r", "two users' C2s, QT = C(DT, EN) and QF = C(DF, EN), "
                "B1 = o21ai(A1 = D, A2 = EN, B1 = RESET_B) in place of nor2(D, EN)",
                rail("T", RTZ_RAIL) + rail("F", RTZ_RAIL),
                ("DT", "DF", "EN", "RESET_B", "QT", "QF", "VDD", "VSS"), "register bit",
                rail_loops(RTZ_LOOP))
RTO_FORM = Form("kitgate_drreg_s", "two users' C2s, QT = C(DT, EN) and QF = C(DF, EN), "
                "B1 = nor3(A = D, B = EN, C = SET) in place of nor2(D, EN) and A2 = nor2(A = Q, "
                "B = SET) in place of inv(Q)",
                rail("T", RTO_RAIL) + rail("F", RTO_RAIL),
                ("DT", "DF", "EN", "SET", "QT", "QF", "VDD", "VSS"), "register bit",
                rail_loops(RTO_LOOP))

# One rail alone, with A for D and B for EN: the users' C2 with a reset or set, as stage 0 of
# the twin ring takes it in place of uv_c2r_1.
def single(cell: str, title: str, gates: dict, control: str, loop: tuple[str, str]) -> Form:
    nets = {"D": "A", "EN": "B"}
    return Form(cell, title,
                tuple(Gate(stem, kit_cell, {pin: nets.get(net, net) for pin, net in pins.items()})
                      for stem, (kit_cell, pins) in gates.items()),
                ("A", "B", control, "Q", "VDD", "VSS"), f"C2 with {control}", (loop,))


RTZ_C2 = single("kitgate_c2r", "users' form with B1 = o21ai(A1 = A, A2 = B, B1 = RESET_B) in "
                "place of nor2(A, B)", RTZ_RAIL, "RESET_B", RTZ_LOOP)
RTO_C2 = single("kitgate_c2s", "users' form with B1 = nor3(A, B, SET) in place of nor2(A, B) "
                "and A2 = nor2(Q, SET) in place of inv(Q)", RTO_RAIL, "SET", RTO_LOOP)

OUTPUTS = ("QT", "QF")
INVERSE = {"QT": "XT", "QF": "XF"}    # the net of each rail that holds the inverse of its output


@dataclass(frozen=True)
class Register:
    form: Form
    uvring: str                       # the uvring cell of the same function
    control: str                      # RESET_B or SET
    active: int                       # the control's level that forces the spacer
    spacer: int                       # both rails' level in the spacer

    @property
    def inputs(self) -> tuple[str, ...]:
        return ("DT", "DF", "EN", self.control)

    def legal(self, vector: tuple[int, ...]) -> bool:
        """Never both rails at the level opposite the spacer."""
        return not vector[0] == vector[1] == 1 - self.spacer

    def next_state(self, vector: tuple[int, ...], stored: tuple[int, int]) -> tuple[int, int]:
        data_t, data_f, enable, control = vector
        if control == self.active:
            return self.spacer, self.spacer
        return (arcs.c2(stored[0], A=data_t, B=enable), arcs.c2(stored[1], A=data_f, B=enable))

    def label(self, vector: tuple[int, ...]) -> str:
        return " ".join(f"{pin}={level}" for pin, level in zip(self.inputs, vector))

    def states(self) -> dict[str, tuple[tuple[int, ...], tuple[int, int]]]:
        """The held states of the leakage figures: (inputs, stored QT QF).

        The spacer waits for data (EN at the level that takes data, 1 in RTZ and 0 in RTO) and
        the data word DT = 1, DF = 0 (RTZ) or DT = 0, DF = 1 (RTO) has been taken, so QT is
        forced by DT and EN and QF holds the spacer."""
        spacer, data, idle = self.spacer, 1 - self.spacer, 1 - self.active
        return {"spacer": ((spacer, spacer, data, idle), (spacer, spacer)),
                "data":   ((data, spacer, data, idle), (data, spacer))}


RTZ = Register(RTZ_FORM, "uv_drreg_r_1", "RESET_B", 0, 0)
RTO = Register(RTO_FORM, "uv_drreg_s_1", "SET", 1, 1)
REGISTERS = (RTZ, RTO)


# ----------------------------------------------------------------------------------------
# Register walks
# ----------------------------------------------------------------------------------------
WALK_VECTORS = int((LAST_PS - END_PS) // TRUTH_PS)      # vectors of one truth-table run


def register_start(register: Register) -> tuple[tuple[int, ...], tuple[int, int]]:
    """The spacer on every input with the control active, which forces both outputs."""
    spacer = register.spacer
    return (spacer, spacer, spacer, register.active), (spacer, spacer)


def register_steps(register: Register, state) -> list[tuple[int, tuple]]:
    """Each legal single-input change of a held state: (pin index, next held state)."""
    vector, stored = state
    steps = []
    for index in range(len(vector)):
        moved = tuple(level ^ (i == index) for i, level in enumerate(vector))
        if register.legal(moved):
            steps.append((index, (moved, register.next_state(moved, stored))))
    return steps


def register_edges(register: Register) -> set[tuple[tuple, int]]:
    """Every legal single-input change (held state, pin index) of every reachable held state."""
    return reachable_changes(register_start(register),
                             lambda state: register_steps(register, state))


def reachable_changes(start, steps) -> set[tuple[tuple, int]]:
    """Every change (held state, pin index) that steps gives from a state reachable from start."""
    seen, changes, queue = {start}, set(), [start]
    while queue:
        state = queue.pop(0)
        for index, following in steps(state):
            changes.add((state, index))
            if following not in seen:
                seen.add(following)
                queue.append(following)
    return changes


def register_walks(register: Register, limit: int = WALK_VECTORS) -> list[list[tuple[int, ...]]]:
    """Walks of at most limit vectors that make every change of register_edges between them.

    Each walk starts at register_start and goes, breadth first, to the nearest change not yet
    made (pins in their declared order), until the next one would not fit."""
    return cover_walks(register_start(register), lambda state: register_steps(register, state),
                       register_edges(register), limit, register.form.cell)


def cover_walks(start, steps, uncovered: set, limit: int, cell: str) -> list[list[tuple[int, ...]]]:
    """Walks from start that make each change in uncovered, each going breadth first to the
    nearest change not yet made, until the next one would not fit limit vectors."""
    walks = []
    while uncovered:
        state, walk = start, [start[0]]
        while True:
            path = nearest(steps, state, uncovered)
            if path is None or len(walk) + len(path) > limit:
                break
            for index, following in path:
                uncovered.discard((state, index))
                state = following
                walk.append(state[0])
        if len(walk) == 1:
            raise KitGateError(f"{cell}: no change left to make fits a walk of {limit} vectors")
        walks.append(walk)
    return walks


def nearest(steps, state, uncovered: set) -> list[tuple[int, tuple]] | None:
    """The shortest path of changes from state whose last change is in uncovered."""
    queue, seen = [(state, [])], {state}
    while queue:
        here, path = queue.pop(0)
        for index, following in steps(here):
            if (here, index) in uncovered:
                return path + [(index, following)]
            if following not in seen:
                seen.add(following)
                queue.append((following, path + [(index, following)]))
    return None


def register_levels(register: Register, walk: list[tuple[int, ...]]) -> list[dict]:
    """QT and QF after each vector; the first vector must force both."""
    stored = register.next_state(walk[0], (0, 0))
    if stored != register.next_state(walk[0], (1, 1)):
        raise KitGateError(f"the walk starts at {register.label(walk[0])}, which does not force "
                           "QT and QF")
    levels = [stored]
    for vector in walk[1:]:
        if not register.legal(vector):
            raise KitGateError(f"the walk takes the illegal vector {register.label(vector)}")
        levels.append(register.next_state(vector, levels[-1]))
    return [dict(zip(OUTPUTS, pair)) for pair in levels]


# ----------------------------------------------------------------------------------------
# Register benches
# ----------------------------------------------------------------------------------------
def register_bench(register: Register, netlist: Path, corner: runner.Corner, title: str,
                   sequence: list[tuple[int, ...]], vector_ps: float, stop_ps: float, data: str,
                   vectors: list[str], cell: str | None = None) -> str:
    """One copy of the register bit (or of cell, with the same ports) driven through
    sequence, each output loaded as Q is."""
    cell = cell or register.form.cell
    if stop_ps > LAST_PS:
        raise KitGateError(f"{cell}: a bench of {stop_ps:g} ps runs past {LAST_PS:g} ps")
    ports = subckt_ports(netlist, cell)
    if sorted(ports) != sorted(register.form.ports):
        raise KitGateError(f"{netlist}: {cell} has ports {' '.join(ports)}, not "
                           f"{' '.join(register.form.ports)}")
    nets = ["0" if port == "VSS" else node(port) for port in ports]
    ramp_ps = TRANSITION_PS / measure.RAMP_SHARE
    lines = [
        f"* {cell} {corner.name}: {title}",
        f"* Written by uvring.kitgates (python3 -m uvring.kitgates --registers --corner "
        f"{corner.name}).",
        f".lib {runner.MODELS} {corner.section}",
        f".include {Path(netlist).resolve()}",
        f".temp {corner.temp:g}",
        "",
        f"* Vectors {' '.join(register.inputs)}, one each {vector_ps:g} ps: "
        f"{' / '.join(''.join(map(str, v)) for v in sequence)}",
        f"* Time step at most {STEP_PS:g} ps, Gear integration; input ramps {ramp_ps:g} ps "
        "from rail to rail; QT and QF each loaded with the same capacitor.",
        f"Vvdd vdd 0 {corner.vdd:g}",
    ]
    lines += sources(register.inputs, sequence, vector_ps, ramp_ps, corner.vdd)
    lines += [f"X0 {' '.join(nets)} {cell}"]
    lines += [f"Cload_{node(output)} {node(output)} 0 {LOAD_FF:g}f" for output in OUTPUTS]
    lines.append("")
    lines += transient(vectors, data, stop_ps)
    return "\n".join(lines) + "\n"


def register_truth(register: Register, netlist: Path, corner_name: str, folder: Path,
                   index: int, walk: list[tuple[int, ...]]) -> dict:
    """One walk of the truth table at 33 ps and 10 fF, judged at one corner."""
    corner = corner_of(corner_name)
    expected = register_levels(register, walk)
    stop_ps = len(walk) * TRUTH_PS + END_PS
    vectors = ["v(qt)", "v(qf)"]
    name = f"truth_{index}"
    text = register_bench(register, netlist, corner,
                          f"register bit truth table, walk {index}, {len(walk)} vectors", walk,
                          TRUTH_PS, stop_ps, f"{name}.data", vectors)
    data = run_bench(folder, name, text, vectors, stop_ps)
    labels = [register.label(v) for v in walk]
    ends, failures = judge_levels(data["time"], {"QT": data["v(qt)"], "QF": data["v(qf)"]},
                                  expected, labels, corner.vdd, TRUTH_PS)
    steps = [{"inputs": dict(zip(register.inputs, v)), **levels, "end_V": end}
             for v, levels, end in zip(walk, expected, ends)]
    return {"deck": str(folder / f"{name}.cir"), "steps": steps,
            "failures": [f"walk {index}, {failure}" for failure in failures]}


def pool(work: list, jobs: int) -> list:
    """Each callable of work in a pool of jobs threads, results in order; the first failure
    is raised."""
    with ThreadPoolExecutor(max(1, min(jobs, len(work)))) as executor:
        futures = [executor.submit(job) for job in work]
        return [future.result() for future in futures]


def register_truth_table(register: Register, netlist: Path, corner_name: str, folder: Path,
                         jobs: int = 1) -> dict:
    """Every walk of register_walks, one run a walk in folder_K, in a pool of jobs."""
    walks = register_walks(register)
    work = [lambda i=index, w=walk: register_truth(register, netlist, corner_name,
                                                   folder.with_name(f"{folder.name}_{i}"), i, w)
            for index, walk in enumerate(walks)]
    runs = pool(work, jobs)
    failures = [failure for walk in runs for failure in walk["failures"]]
    steps = sum(len(walk["steps"]) for walk in runs)
    return {"passed": steps > 0 and not failures, "walks": len(runs),
            "changes": len(register_edges(register)), "steps": steps,
            "decks": [walk["deck"] for walk in runs], "failures": failures}


def delay_sequence(register: Register) -> tuple[list[tuple[int, ...]], tuple[int, int]]:
    """Vectors of the delay bench and the two whose DT edge is measured.

    From the control active: release, EN to its data-taking level, DT takes data (QT leaves
    the spacer), EN back, DT returns to the spacer (QT follows). DF and QF stay at the spacer."""
    spacer, data, idle = register.spacer, 1 - register.spacer, 1 - register.active
    sequence = [(spacer, spacer, spacer, register.active), (spacer, spacer, spacer, idle),
                (spacer, spacer, data, idle), (data, spacer, data, idle),
                (data, spacer, spacer, idle), (spacer, spacer, spacer, idle)]
    return sequence, (3, 5)


def register_delays(register: Register, netlist: Path, corner_name: str, folder: Path) -> dict:
    """DT -> QT delay and slew of both QT edges at 33 ps, QT and QF each loaded with 10 fF."""
    corner = corner_of(corner_name)
    sequence, measured = delay_sequence(register)
    expected = register_levels(register, sequence)
    stop_ps = len(sequence) * VECTOR_PS + TAIL_PS + END_PS
    vectors = ["v(dt)", "v(qt)", "v(qf)"]
    text = register_bench(register, netlist, corner, "DT -> QT delay, both edges", sequence,
                          VECTOR_PS, stop_ps, "delay.data", vectors)
    data = run_bench(folder, "delay", text, vectors, stop_ps)
    t = data["time"]
    where = folder / "delay.data"

    # every vector's outputs first, then each measured edge
    _, failures = judge_levels(t, {"QT": data["v(qt)"], "QF": data["v(qf)"]}, expected,
                               [register.label(v) for v in sequence], corner.vdd, VECTOR_PS)
    if failures:
        raise KitGateError(f"{where}: {failures[0]}")
    edges = {}
    for k in measured:
        pin_edge = "rise" if sequence[k][0] else "fall"
        out_edge = "rise" if expected[k]["QT"] else "fall"
        start = k * VECTOR_PS * 1e-12
        end = ((k + 1) * VECTOR_PS if k + 1 < len(sequence) else stop_ps) * 1e-12
        try:
            timing = measure.edge_timing(t, data["v(dt)"], data["v(qt)"], corner.vdd, pin_edge,
                                         out_edge, start, end)
        except measure.MeasureError as exc:
            raise KitGateError(f"{where}, DT {pin_edge} at step {k}: {exc}") from None
        edges[out_edge] = {"pin_edge": pin_edge, "step": k,
                           "side": register.label(sequence[k - 1]),
                           "delay_ps": round(timing["delay"] * 1e12, 4),
                           "slew_ps": round(timing["slew"] * 1e12, 4)}
    return {"deck": str(folder / "delay.cir"), **edges}


def register_leakage(register: Register, netlist: Path, corner_name: str, folder: Path,
                     states: dict | None = None) -> dict:
    """Static power of each held state, by default those of Register.states, at a DC
    operating point."""
    corner = corner_of(corner_name)
    cell = register.form.cell
    ports = subckt_ports(netlist, cell)
    if sorted(ports) != sorted(register.form.ports):
        raise KitGateError(f"{netlist}: {cell} has ports {' '.join(ports)}, not "
                           f"{' '.join(register.form.ports)}")
    states = states or register.states()
    lines = [
        f"* {cell} {corner.name}: static power of {len(states)} held states",
        f"* Written by uvring.kitgates (python3 -m uvring.kitgates --registers --corner "
        f"{corner.name}).",
        f".lib {runner.MODELS} {corner.section}",
        f".include {Path(netlist).resolve()}",
        f".temp {corner.temp:g}",
        "",
        "* One copy a held state with its own sources, at a DC operating point. .nodeset on",
        "* each output and on the rail's net that holds its inverse picks the stored value,",
        "* which is checked.",
        "",
    ]
    vectors, nodesets = [], []
    for k, (name, (inputs, stored)) in enumerate(states.items()):
        lines.append(f"* state {k}, {name}: {register.label(inputs)} QT={stored[0]} QF={stored[1]}")
        lines.append(f"Vvdd_{k} vdd_{k} 0 {corner.vdd:g}")
        for pin, level in zip(register.inputs, inputs):
            lines.append(f"V{node(pin)}_{k} {node(pin)}_{k} 0 {level * corner.vdd:g}")
        nets = ["0" if port == "VSS" else f"{node(port)}_{k}" for port in ports]
        lines += [f"X{k} {' '.join(nets)} {cell}", ""]
        for output, level in zip(OUTPUTS, stored):
            nodesets.append(f"v({node(output)}_{k})={level * corner.vdd:g}")
            nodesets.append(f"v(x{k}.{node(INVERSE[output])})={(1 - level) * corner.vdd:g}")
        vectors += [f"v({node(output)}_{k})" for output in OUTPUTS] + [f"i(vvdd_{k})"]
        vectors += [f"i(v{node(pin)}_{k})" for pin in register.inputs]
    lines += [f".nodeset {n}" for n in nodesets]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              "save " + " ".join(vectors), "op", "wrdata static.data " + " ".join(vectors),
              ".endc", ".end"]
    runner.prepare(folder, runner.kit_files())
    runner.run(folder, "static", "\n".join(lines) + "\n", ["static.data"])
    try:
        data = measure.read_op(folder / "static.data", vectors)
    except measure.MeasureError as exc:
        raise KitGateError(str(exc)) from None

    result = {"deck": str(folder / "static.cir")}
    for k, (name, (inputs, stored)) in enumerate(states.items()):
        for output, level in zip(OUTPUTS, stored):
            settled = data[f"v({node(output)}_{k})"]
            if abs(settled - level * corner.vdd) > measure.RAIL_PCT / 100 * corner.vdd:
                raise KitGateError(f"{folder / 'static.data'}, {name} state "
                                   f"{register.label(inputs)}: {output} settled at "
                                   f"{settled:.3f} V, not {level * corner.vdd:g} V")
        levels = [level * corner.vdd for level in inputs]
        currents = [-data[f"i(v{node(pin)}_{k})"] for pin in register.inputs]
        power = measure.static_power(corner.vdd, -data[f"i(vvdd_{k})"], list(zip(levels, currents)))
        result[name] = {"inputs": dict(zip(register.inputs, inputs)),
                        **dict(zip(OUTPUTS, stored)),
                        "vdd_pW": round(power["vdd"] * 1e12, 4),
                        "all_pW": round(power["all"] * 1e12, 4)}
    return result


# ----------------------------------------------------------------------------------------
# Register energy per cycle
# ----------------------------------------------------------------------------------------
CYCLE_FROM = 2        # register_cycle's first measured vector: the forcing two come first


def register_cycle(register: Register) -> list[tuple[tuple[int, ...], tuple[int, int]]]:
    """The vectors of one data cycle on QT and the outputs held after each.

    The control forces the spacer with EN at its data-taking level and is released. Then DT
    takes data (QT leaves the spacer), EN turns, DT returns to the spacer (QT follows), and EN
    turns back. DF and QF stay at the spacer."""
    spacer, data, idle = register.spacer, 1 - register.spacer, 1 - register.active
    vectors = [(spacer, spacer, data, register.active), (spacer, spacer, data, idle),
               (data, spacer, data, idle), (data, spacer, spacer, idle),
               (spacer, spacer, spacer, idle), (spacer, spacer, data, idle)]
    stored = [register.next_state(vectors[0], (data, data))]
    for vector in vectors[1:]:
        stored.append(register.next_state(vector, stored[-1]))
    return list(zip(vectors, stored))


def cycle_states(register: Register) -> dict[str, tuple[tuple[int, ...], tuple[int, int]]]:
    """The held states of the measured part of register_cycle, by name, each once."""
    found = {}
    for k, state in enumerate(register_cycle(register)[CYCLE_FROM:], start=CYCLE_FROM):
        if state not in found.values():
            found[f"cycle_{k}"] = state
    return found


def held_register_power(result: dict, register: Register, source: str) -> dict:
    """VDD power in pW of each held state of cycle_states in a characteriser result."""
    found = {}
    for vector, stored in cycle_states(register).values():
        wanted = dict(zip(register.inputs, vector))
        states = [s for s in result.get("static_power", [])
                  if s.get("inputs") == wanted and (s.get("QT"), s.get("QF")) == stored]
        if len(states) != 1 or not isinstance(states[0].get("vdd_pW"), (int, float)):
            raise KitGateError(f"{source}: {len(states)} held states {register.label(vector)} "
                               f"QT={stored[0]} QF={stored[1]} with vdd_pW, not one")
        found[vector, stored] = states[0]["vdd_pW"]
    return found


def register_cycle_energy(register: Register, netlist: Path, cell: str, corner_name: str,
                          folder: Path, held_pW: dict) -> dict:
    """Energy of the measured part of register_cycle at 33 ps, QT and QF each loaded with
    10 fF: VDD energy from its first edge to the end, less the held states' leakage over
    their time and less QT's C VDD^2."""
    corner = corner_of(corner_name)
    cycle = register_cycle(register)
    sequence = [vector for vector, _ in cycle]
    edges = [k * VECTOR_PS for k in range(CYCLE_FROM, len(cycle))]
    stop_ps = edges[-1] + TAIL_PS + END_PS
    ends = edges[1:] + [stop_ps]
    vectors = ["v(qt)", "v(qf)", "i(vvdd)"]
    text = register_bench(register, netlist, corner, "energy of one data cycle on QT",
                          sequence, VECTOR_PS, stop_ps, "cycle.data", vectors, cell)
    data = run_bench(folder, "cycle", text, vectors, stop_ps)
    t, supply = data["time"], [-i for i in data["i(vvdd)"]]

    # both outputs at their rails at the end of each vector
    _, failures = judge_levels(t, {"QT": data["v(qt)"], "QF": data["v(qf)"]},
                               [dict(zip(OUTPUTS, stored)) for _, stored in cycle],
                               [register.label(v) for v in sequence], corner.vdd, VECTOR_PS)
    if failures:
        raise KitGateError(f"{folder / 'cycle.data'}: {failures[0]}")

    leakage = 0.0
    for state, start, end in zip(cycle[CYCLE_FROM:], edges, ends):
        if state not in held_pW:
            raise KitGateError(f"{cell}: no held-state power for {register.label(state[0])} "
                               f"QT={state[1][0]} QF={state[1][1]}")
        leakage += held_pW[state] * 1e-12 * (end - start) * 1e-12
    drawn = corner.vdd * measure.integral(t, supply, edges[0] * 1e-12, stop_ps * 1e-12)
    load = LOAD_FF * 1e-15 * corner.vdd ** 2
    return {"energy_fJ":  round((drawn - leakage - load) * 1e15, 4),
            "drawn_fJ":   round(drawn * 1e15, 4),
            "leakage_fJ": round(leakage * 1e15, 6),
            "load_fJ":    round(load * 1e15, 4),
            "deck":       str(folder / "cycle.cir")}


def form_cycle_energy(register: Register, netlist: Path, corner_name: str, static: Path,
                      folder: Path) -> dict:
    """A kit-gate register's cycle energy, its held states' power at operating points."""
    states = cycle_states(register)
    power = register_leakage(register, netlist, corner_name, static, states)
    held = {state: power[name]["vdd_pW"] for name, state in states.items()}
    return register_cycle_energy(register, netlist, register.form.cell, corner_name, folder,
                                 held)


def uvring_cycle_energy(register: Register, build: Path, corner_name: str,
                        folder: Path) -> dict:
    """The uvring register bit's cycle energy, its held states' power from its
    characterisation."""
    result, netlist, _ = reference(build, corner_name, register.uvring)
    held = held_register_power(result, register,
                               str(build / "charz" / f"{register.uvring}_{corner_name}.json"))
    return register_cycle_energy(register, netlist, register.uvring, corner_name, folder, held)


# ----------------------------------------------------------------------------------------
# Register rows
# ----------------------------------------------------------------------------------------
def register_row(register: Register, delays: dict, leakage: dict) -> dict:
    form = register.form
    return {
        "cell":           form.cell,
        "gates":          len(form.gates),
        "form":           form.title,
        "area_um2":       form_area(form),
        "delay_rise_ps":  delays["rise"]["delay_ps"],
        "delay_fall_ps":  delays["fall"]["delay_ps"],
        "slew_rise_ps":   delays["rise"]["slew_ps"],
        "slew_fall_ps":   delays["fall"]["slew_ps"],
        "leak_spacer_vdd_pW": leakage["spacer"]["vdd_pW"],
        "leak_spacer_all_pW": leakage["spacer"]["all_pW"],
        "leak_data_vdd_pW":   leakage["data"]["vdd_pW"],
        "leak_data_all_pW":   leakage["data"]["all_pW"],
        "source":         f"delays {delays['deck']}; leakage {leakage['deck']}",
    }


def uvring_register_row(register: Register, build: Path, corner_name: str) -> dict | None:
    """The uvring cell's figures from its characterisation, or None where its JSON is absent."""
    cell = register.uvring
    path = build / "charz" / f"{cell}_{corner_name}.json"
    if not path.is_file():
        return None
    result, _, area = reference(build, corner_name, cell)
    arcs_by = {}
    for record in result.get("arcs", []):
        if record.get("pin") == "DT" and record.get("output") == "QT":
            arcs_by.setdefault(record.get("output_edge"), []).append(record)
    delays = {}
    for edge in ("rise", "fall"):
        if len(arcs_by.get(edge, [])) != 1:
            raise KitGateError(f"{path}: {len(arcs_by.get(edge, []))} arcs DT -> QT {edge}, "
                               "not one")
        delays[edge] = at_point(arcs_by[edge][0])["delay_ps"]
    leakage = {}
    for name, (inputs, stored) in register.states().items():
        wanted = dict(zip(register.inputs, inputs))
        found = [s for s in result.get("static_power", [])
                 if s.get("inputs") == wanted and (s.get("QT"), s.get("QF")) == stored]
        if len(found) != 1:
            raise KitGateError(f"{path}: {len(found)} held states {register.label(inputs)} "
                               f"QT={stored[0]} QF={stored[1]} in static_power, not one")
        for key in ("vdd_pW", "all_pW"):
            if not isinstance(found[0].get(key), (int, float)):
                raise KitGateError(f"{path}: held state {register.label(inputs)} has no {key}")
        leakage[name] = found[0]
    return {
        "cell":           cell,
        "gates":          "-",
        "area_um2":       area,
        "delay_rise_ps":  delays["rise"],
        "delay_fall_ps":  delays["fall"],
        "leak_spacer_vdd_pW": leakage["spacer"]["vdd_pW"],
        "leak_spacer_all_pW": leakage["spacer"]["all_pW"],
        "leak_data_vdd_pW":   leakage["data"]["vdd_pW"],
        "leak_data_all_pW":   leakage["data"]["all_pW"],
        "source":         str(path),
    }


# ----------------------------------------------------------------------------------------
# The register table at one corner
# ----------------------------------------------------------------------------------------
def compare_registers(corner_name: str, jobs: int = 1, build: Path = Path("build"),
                      echo=print) -> dict:
    began = time.monotonic()
    corner = corner_of(corner_name)
    out = build / "kitgates"
    run = out / "run"
    spice = stdcell_spice()

    # the uvring cells' figures, or the lack of them, before any simulation
    uvring, missing = {}, []
    for register in REGISTERS:
        row_of = uvring_register_row(register, build, corner_name)
        if row_of is None:
            missing.append(str(build / "charz" / f"{register.uvring}_{corner_name}.json"))
        else:
            uvring[register.uvring] = row_of

    # truth tables
    netlists = {r.form.cell: write_form(r.form, out, spice) for r in REGISTERS}
    truth = {}
    for register in REGISTERS:
        cell = register.form.cell
        entry = register_truth_table(register, netlists[cell], corner_name,
                                     run / f"truth_{cell}_{corner_name}", jobs)
        truth[cell] = entry
        verdict = ("passes" if entry["passed"] else
                   f"fails, not characterised: {entry['failures'][0]}")
        echo(f"{cell} {corner_name}: truth table over {entry['walks']} walks, "
             f"{entry['steps']} vectors, {verdict}")

    # figures of the forms that pass
    passing = [r for r in REGISTERS if truth[r.form.cell]["passed"]]
    work = []
    for register in passing:
        cell, netlist = register.form.cell, netlists[register.form.cell]
        work.append(lambda r=register, n=netlist, c=cell:
                    register_delays(r, n, corner_name, run / f"delay_{c}_{corner_name}"))
        work.append(lambda r=register, n=netlist, c=cell:
                    register_leakage(r, n, corner_name, run / f"static_{c}_{corner_name}"))
        work.append(lambda r=register, n=netlist, c=cell: form_cycle_energy(
                    r, n, corner_name, run / f"cycle_static_{c}_{corner_name}",
                    run / f"cycle_{c}_{corner_name}"))
    for register in REGISTERS:
        if register.uvring in uvring:
            work.append(lambda r=register: uvring_cycle_energy(r, build, corner_name,
                                                                run / f"cycle_{r.uvring}_"
                                                                      f"{corner_name}"))
    figures = pool(work, jobs)
    energies = iter(figures[3 * len(passing):])
    rows = []
    for register in REGISTERS:
        cell = register.form.cell
        if register in passing:
            k = 3 * passing.index(register)
            rows.append(register_row(register, figures[k], figures[k + 1]))
            rows[-1]["energy_cycle_fJ"] = figures[k + 2]["energy_fJ"]
            rows[-1]["cycle"] = figures[k + 2]
        else:
            rows.append({"cell": cell, "gates": len(register.form.gates),
                         "failed": truth[cell]["failures"]})
        if register.uvring in uvring:
            energy = next(energies)
            rows.append({**uvring[register.uvring], "energy_cycle_fJ": energy["energy_fJ"],
                         "cycle": energy})

    table = {
        "generated_by": f"uvring.kitgates (python3 -m uvring.kitgates --registers --corner "
                        f"{corner_name} --jobs {jobs})",
        "corner":       {"name": corner.name, "vdd_V": corner.vdd, "temp_C": corner.temp,
                         "models": f"{runner.MODELS} {corner.section}"},
        "point":        {"transition_ps": TRANSITION_PS, "load_fF": LOAD_FF},
        "states":       {r.form.cell: {name: {"inputs": r.label(inputs), "QT": stored[0],
                                              "QF": stored[1]}
                                       for name, (inputs, stored) in r.states().items()}
                         for r in REGISTERS},
        "truth_table":  truth,
        "rows":         rows,
        "missing":      missing,
    }
    return written(table, out / f"registers_{corner_name}.json", began)


def register_markdown(table: dict) -> str:
    corner = table["corner"]
    lines = [
        f"Kit-gate register bits beside uv_drreg_r_1 and uv_drreg_s_1 at {corner['name']} "
        f"({corner['vdd_V']:g} V, {corner['temp_C']:g} C), DT -> QT at {TRANSITION_PS:g} ps "
        f"input transition and {LOAD_FF:g} fF on QT and on QF, from {table['generated_by']}.",
        "",
        "| cell | gates | area (um2) | DT->QT rise (ps) | DT->QT fall (ps) "
        "| energy per cycle (fJ) | leakage spacer, VDD / all (pW) "
        "| leakage data, VDD / all (pW) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for entry in table["rows"]:
        if "failed" in entry:
            lines.append(f"| {entry['cell']} | {entry['gates']} | fails the truth table, "
                         "not characterised | | | | | |")
            continue
        lines.append(
            f"| {entry['cell']} | {entry['gates']} | {entry['area_um2']:.4f} "
            f"| {entry['delay_rise_ps']:.1f} | {entry['delay_fall_ps']:.1f} "
            f"| {entry['energy_cycle_fJ']:.2f} "
            f"| {entry['leak_spacer_vdd_pW']:.1f} / {entry['leak_spacer_all_pW']:.1f} "
            f"| {entry['leak_data_vdd_pW']:.1f} / {entry['leak_data_all_pW']:.1f} |")
    lines.append("")
    if table["missing"]:
        lines.append(f"The uvring figures are missing: {' and '.join(table['missing'])} not "
                     "found (written by the two-output characterisation of uvring.charz).")
    lines += [f"{RTZ_FORM.cell} is {RTZ_FORM.title}; {RTO_FORM.cell} is {RTO_FORM.title}.",
              "The kit-gate netlists are the kit's schematic netlists and carry no wiring "
              "capacitance; the uvring cells' figures come from their extracted netlists."]
    for cell, states in table["states"].items():
        text = "; ".join(f"{name} {s['inputs']} with QT={s['QT']} QF={s['QF']}"
                         for name, s in states.items())
        lines.append(f"Leakage states of {cell} and its uvring cell: {text}.")
    lines.append("Energy per cycle is one data cycle on QT from the spacer at 33 ps (DT takes "
                 "data, EN turns, DT returns to the spacer, EN turns back; QF stays at the "
                 "spacer), VDD energy from the first edge to the run's end, less the held "
                 "states' leakage over their time (the uvring cells' from their "
                 "characterisation, the kit-gate forms' from DC operating points) and less "
                 "QT's 10 fF C VDD^2.")
    lines.append("Leakage is the DC operating point of the held state, from VDD alone and from "
                 "all sources (the input sources add the gate current of the input pins).")
    for entry in table["rows"]:
        if "failed" not in entry:
            lines.append(f"Figures of {entry['cell']}: {entry['source']}.")
    for cell, truth in table["truth_table"].items():
        verdict = "passes" if truth["passed"] else f"fails ({truth['failures'][0]})"
        lines.append(f"Truth table of {cell} at {corner['name']} ({truth['walks']} walks, "
                     f"{truth['steps']} vectors, every one of {truth['changes']} legal "
                     f"single-input changes of its reachable held states): {verdict}.")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------------------
# C2 with reset or set
# ----------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Controlled:
    form: Form
    uvring: str                       # the uvring cell of the same function
    function: str                     # its function in uvring.charz
    control: str                      # RESET_B or SET
    idle: int                         # the control's level that leaves the C2 to A and B

    @property
    def inputs(self) -> tuple[str, ...]:
        return ("A", "B", self.control)

    def next_state(self, vector: tuple[int, ...], q: int) -> int:
        return arcs.FUNCTIONS[self.function].next_state(q, **dict(zip(self.inputs, vector)))

    def label(self, vector: tuple[int, ...]) -> str:
        return " ".join(f"{pin}={level}" for pin, level in zip(self.inputs, vector))


CONTROLLED = (Controlled(RTZ_C2, "uv_c2r_1", "C2R", "RESET_B", 1),
              Controlled(RTO_C2, "uv_c2s_1", "C2S", "SET", 0))


def controlled_start(item: Controlled) -> tuple[tuple[int, ...], int]:
    """A and B at 0 with the control active, which forces Q."""
    vector = (0, 0, 1 - item.idle)
    return vector, item.next_state(vector, 0)


def controlled_steps(item: Controlled, state) -> list[tuple[int, tuple]]:
    """Each single-input change of a held state: (pin index, next held state)."""
    vector, q = state
    steps = []
    for index in range(len(vector)):
        moved = tuple(level ^ (i == index) for i, level in enumerate(vector))
        steps.append((index, (moved, item.next_state(moved, q))))
    return steps


def controlled_walks(item: Controlled, limit: int = WALK_VECTORS) -> list[list[tuple[int, ...]]]:
    """Walks of at most limit vectors from controlled_start that make every single-input
    change of every reachable held state, each walk going to the nearest change not made."""
    start = controlled_start(item)
    if item.next_state(start[0], 1 - start[1]) != start[1]:
        raise KitGateError(f"{item.form.cell}: {item.label(start[0])} does not force Q")
    steps = partial(controlled_steps, item)
    return cover_walks(start, steps, reachable_changes(start, steps), limit, item.form.cell)


def controlled_walk(item: Controlled, netlist: Path, corner_name: str, folder: Path,
                    index: int, walk: list[tuple[int, ...]]) -> dict:
    """One walk at 33 ps and 10 fF, judged at one corner."""
    corner = corner_of(corner_name)
    ports = subckt_ports(netlist, item.form.cell)
    levels = [item.next_state(walk[0], 0)]
    for vector in walk[1:]:
        levels.append(item.next_state(vector, levels[-1]))
    stop_ps = len(walk) * TRUTH_PS + END_PS
    vectors = ["v(q)"]
    text = bench(item.form.cell, ports, netlist, corner,
                 f"truth table, walk {index}, {len(walk)} vectors", walk, TRUTH_PS,
                 TRANSITION_PS / measure.RAMP_SHARE, stop_ps, "truth.data", vectors, item.inputs)
    data = run_bench(folder, "truth", text, vectors, stop_ps)
    _, failures = judge_levels(data["time"], {"Q": data["v(q)"]},
                               [{"Q": level} for level in levels],
                               [item.label(v) for v in walk], corner.vdd, TRUTH_PS)
    return {"deck": str(folder / "truth.cir"), "steps": len(walk),
            "failures": [f"walk {index}, {failure}" for failure in failures]}


def controlled_truth(item: Controlled, netlist: Path, corner_name: str, folder: Path,
                     jobs: int = 1) -> dict:
    """Every walk of controlled_walks, one run a walk in folder_K, in a pool of jobs."""
    walks = controlled_walks(item)
    runs = pool([lambda i=index, w=walk: controlled_walk(
                     item, netlist, corner_name, folder.with_name(f"{folder.name}_{i}"), i, w)
                 for index, walk in enumerate(walks)], jobs)
    failures = [failure for run in runs for failure in run["failures"]]
    steps = sum(run["steps"] for run in runs)
    return {"passed": steps > 0 and not failures, "walks": len(runs), "steps": steps,
            "decks": [run["deck"] for run in runs], "failures": failures}


def compare_controlled(corner_name: str, jobs: int = 1, build: Path = Path("build"),
                       echo=print) -> dict:
    """The users' C2 with a reset or set beside uv_c2r_1 and uv_c2s_1, the control idle."""
    began = time.monotonic()
    corner = corner_of(corner_name)
    out = build / "kitgates"
    run = out / "run"
    spice = stdcell_spice()

    # the uvring cells' figures, or their lack, before any simulation of the forms
    references = {item.uvring: reference(build, corner_name, item.uvring) for item in CONTROLLED}

    rows, truth = [], {}
    for item in CONTROLLED:
        tie = {item.control: item.idle}
        result, netlist, area = references[item.uvring]
        energy = cycle_energy(netlist, item.uvring, corner_name,
                              run / f"cycle_{item.uvring}_{corner_name}",
                              held_power(result, tie), tie)
        entry = row(result, area, energy,
                    str(build / "charz" / f"{item.uvring}_{corner_name}.json"), tie)
        entry["gates"] = "-"
        rows.append(entry)

        cell = item.form.cell
        netlist = write_form(item.form, out, spice)
        truth[cell] = controlled_truth(item, netlist, corner_name,
                                       run / f"truth_{cell}_{corner_name}", jobs)
        if not truth[cell]["passed"]:
            echo(f"{cell} {corner_name}: fails the truth table, not characterised: "
                 f"{truth[cell]['failures'][0]}")
            rows.append({"cell": cell, "gates": len(item.form.gates),
                         "failed": truth[cell]["failures"]})
            continue
        echo(f"{cell} {corner_name}: truth table passes, {truth[cell]['walks']} walks, "
             f"{truth[cell]['steps']} vectors")
        result = characterise(cell, item.function, netlist, corner_name, jobs=jobs, build=out,
                              echo=echo, parts=PARTS)
        energy = cycle_energy(netlist, cell, corner_name, run / f"cycle_{cell}_{corner_name}",
                              held_power(result, tie), tie)
        entry = row(result, form_area(item.form), energy,
                    str(out / "charz" / f"{cell}_{corner_name}.json"), tie)
        entry["gates"] = len(item.form.gates)
        entry["form"] = item.form.title
        rows.append(entry)

    table = {
        "generated_by": f"uvring.kitgates (python3 -m uvring.kitgates --reset-set --corner "
                        f"{corner_name} --jobs {jobs})",
        "corner":       {"name": corner.name, "vdd_V": corner.vdd, "temp_C": corner.temp,
                         "models": f"{runner.MODELS} {corner.section}"},
        "point":        {"transition_ps": TRANSITION_PS, "load_fF": LOAD_FF},
        "controls":     {item.form.cell: {item.control: item.idle} for item in CONTROLLED},
        "truth_table":  truth,
        "rows":         rows,
    }
    return written(table, out / f"reset_set_{corner_name}.json", began)


def controlled_markdown(table: dict) -> str:
    corner = table["corner"]
    lines = [
        f"Kit-gate C2s with a reset or set beside uv_c2r_1 and uv_c2s_1 at {corner['name']} "
        f"({corner['vdd_V']:g} V, {corner['temp_C']:g} C), RESET_B held at 1 and SET at 0, "
        f"A -> Q at {TRANSITION_PS:g} ps input transition and {LOAD_FF:g} fF load, from "
        f"{table['generated_by']}.",
        "",
        "| cell | gates | area (um2) | A->Q rise (ps) | A->Q fall (ps) | energy per cycle (fJ) "
        "| leakage 00, VDD / all (pW) | leakage 11, VDD / all (pW) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for entry in table["rows"]:
        if "failed" in entry:
            lines.append(f"| {entry['cell']} | {entry['gates']} | fails the truth table, "
                         "not characterised | | | | | |")
            continue
        lines.append(
            f"| {entry['cell']} | {entry['gates']} | {entry['area_um2']:.4f} "
            f"| {entry['delay_rise_ps']:.1f} | {entry['delay_fall_ps']:.1f} "
            f"| {entry['energy_cycle_fJ']:.2f} "
            f"| {entry['leak_00_vdd_pW']:.1f} / {entry['leak_00_all_pW']:.1f} "
            f"| {entry['leak_11_vdd_pW']:.1f} / {entry['leak_11_all_pW']:.1f} |")
    lines += ["", f"{RTZ_C2.cell} is the {RTZ_C2.title}; {RTO_C2.cell} is the {RTO_C2.title}.",
              "The kit-gate netlists carry no wiring capacitance; the uvring cells' figures "
              "come from their extracted netlists. Energy per cycle is defined as in the C2 "
              "table, with the control held idle."]
    for cell, truth in table["truth_table"].items():
        verdict = "passes" if truth["passed"] else f"fails ({truth['failures'][0]})"
        lines.append(f"Truth table of {cell} at {corner['name']} ({truth['walks']} walks, "
                     f"{truth['steps']} vectors, every single-input change of its reachable "
                     f"held states): {verdict}.")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------------------
# Report for the datasheets
# ----------------------------------------------------------------------------------------
REPORT_C2       = ("area_um2", "delay_rise_ps", "delay_fall_ps", "slew_rise_ps",
                   "slew_fall_ps", "energy_cycle_fJ", "leak_00_vdd_pW", "leak_00_all_pW",
                   "leak_11_vdd_pW", "leak_11_all_pW")
REPORT_REGISTER = ("area_um2", "delay_rise_ps", "delay_fall_ps", "energy_cycle_fJ",
                   "leak_spacer_vdd_pW", "leak_spacer_all_pW", "leak_data_vdd_pW",
                   "leak_data_all_pW")

# the uvring cell that each kit-gate form stands beside
BESIDE = {**{form.cell: REFERENCE for form in FORMS},
          **{item.form.cell: item.uvring for item in CONTROLLED},
          **{register.form.cell: register.uvring for register in REGISTERS}}


def commit(root: Path | None = None) -> str:
    """The short commit of root's checkout, marked where tracked files differ from it."""
    root = root or Path(__file__).resolve().parents[1]
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                              capture_output=True, text=True, timeout=30)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                cwd=root, capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise KitGateError(f"git gives no commit for the report: {exc}") from None
    if head.returncode or status.returncode or not head.stdout.strip():
        raise KitGateError(f"git gives no commit for the report: {head.stderr.strip()}")
    return head.stdout.strip() + (" with uncommitted changes" if status.stdout.strip() else "")


def report(table: dict, command: str, kind: str, run_commit: str) -> dict:
    """The figures of one run that the datasheets read: each form's row, without paths."""
    keys = REPORT_REGISTER if kind == "register" else REPORT_C2
    rows = []
    for entry in table["rows"]:
        if "failed" in entry:
            rows.append({"cell": entry["cell"], "gates": entry["gates"], "failed": True,
                         **({"uvring": BESIDE[entry["cell"]]} if entry["cell"] in BESIDE else {})})
            continue
        missing = [key for key in keys if not isinstance(entry.get(key), (int, float))]
        if missing:
            raise KitGateError(f"row {entry.get('cell')} lacks {' '.join(missing)}")
        rows.append({"cell": entry["cell"], "gates": entry["gates"],
                     **({"uvring": BESIDE[entry["cell"]]} if entry["cell"] in BESIDE else {}),
                     **({"form": entry["form"]} if "form" in entry else {}),
                     **{key: entry[key] for key in keys}})
    return {
        "generated_by": "uvring.kitgates, the run named in command and commit; do not edit",
        "command":      command,
        "commit":       run_commit,
        "kind":         kind,
        "corner":       table["corner"],
        "point":        table["point"],
        "wiring":       "The kit-gate netlists carry no wiring capacitance; the uvring cells' "
                        "netlists are extracted from their layout.",
        "rows":         rows,
    }


def write_report(path: Path, table: dict, command: str, kind: str) -> None:
    text = json.dumps(report(table, command, kind, commit()), indent=1) + "\n"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


# ----------------------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------------------
def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m uvring.kitgates",
                                 description=f"kit-gate C-elements beside {REFERENCE}")
    ap.add_argument("--corner", required=True)
    ap.add_argument("--jobs", type=int, default=1)
    ap.add_argument("--build", default="build", type=Path)
    group = ap.add_mutually_exclusive_group()
    group.add_argument("--registers", action="store_true",
                       help="the kit-gate register bits beside uv_drreg_r_1 and uv_drreg_s_1")
    group.add_argument("--reset-set", action="store_true",
                       help="the kit-gate C2s with a reset or set beside uv_c2r_1 and uv_c2s_1")
    ap.add_argument("--report", type=Path,
                    help="also write the figures that the datasheets read to this JSON file")
    args = ap.parse_args(argv)
    if args.jobs < 1:
        print("uvring.kitgates: --jobs must be at least 1", file=sys.stderr)
        return 2
    work, text, kind = ((compare_registers, register_markdown, "register") if args.registers
                        else (compare_controlled, controlled_markdown, "C2 with reset or set")
                        if args.reset_set else (compare, markdown, "C2"))
    try:
        table = work(args.corner, args.jobs, args.build,
                     echo=lambda line: print(line, file=sys.stderr))
    except kit.KitMissing as exc:
        print(f"uvring.kitgates: {exc}", file=sys.stderr)
        return 2
    except (KitGateError, *FAILURES) as exc:
        print(f"uvring.kitgates: {exc}", file=sys.stderr)
        return 1
    print(text(table), end="")
    print(f"wrote {table['path']}, wall {table['wall_s']:.1f} s", file=sys.stderr)
    passed = all(t["passed"] for t in table["truth_table"].values())
    if args.report and passed:
        command = " ".join(["python3 -m uvring.kitgates", *(argv if argv is not None
                                                            else sys.argv[1:])])
        try:
            write_report(args.report, table, command, kind)
        except KitGateError as exc:
            print(f"uvring.kitgates: {exc}", file=sys.stderr)
            return 1
        print(f"wrote {args.report}", file=sys.stderr)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
