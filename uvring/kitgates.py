# ----------------------------------------------------------------------------------------
# kitgates.py  Kit-gate C-elements beside uv_c2_1
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import json
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import kit
from .charz import FAILURES, arcs, measure, runner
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
))

THREE = Form("kitgate_c2_o21ai", "three-gate form, Q = nand2(nand2(A, B), o21ai(A1 = A, "
             "A2 = B, B1 = Q))", (
    Gate("XNAND", "sg13g2_nand2_1", {"Y": "NAND_AB", "A": "A", "B": "B"}),
    Gate("XOAI",  "sg13g2_o21ai_1", {"Y": "X", "A1": "A", "A2": "B", "B1": "Q"}),
    Gate("XOUT",  "sg13g2_nand2_1", {"Y": "Q", "A": "NAND_AB", "B": "X"}),
))

FORMS = (USERS, THREE)
PORTS = ["A", "B", "Q", "VDD", "VSS"]


def subckt(form: Form, spice: Path) -> str:
    """The form as a subcircuit with ports A B Q VDD VSS, the kit's netlist included."""
    ports = kit_ports(spice, form.cells)
    lines = [
        f"* {form.cell}: kit-gate C2, {form.title}",
        "* Written by uvring.kitgates (python3 -m uvring.kitgates). The kit cells are read from",
        "* the kit's schematic netlist, which carries no wiring capacitance.",
        f".include {Path(spice).resolve()}",
        "",
        f".subckt {form.cell} {' '.join(PORTS)}",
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
          sequence: list[tuple[int, int]], vector_ps: float, ramp_ps: float, stop_ps: float,
          data: str, vectors: list[str]) -> str:
    """One copy of the cell driven through sequence (A, B), one vector each vector_ps."""
    if stop_ps > LAST_PS:
        raise KitGateError(f"{cell}: a bench of {stop_ps:g} ps runs past {LAST_PS:g} ps")
    nets = []
    for port in ports:
        if port == "VSS":
            nets.append("0")
        elif port in ("A", "B", "Q", "VDD"):
            nets.append(node(port))
        else:
            raise KitGateError(f"{netlist}: port {port} of {cell} is neither a supply nor A, B, Q")
    if set(PORTS) - set(ports):
        raise KitGateError(f"{netlist}: {cell} ports {' '.join(ports)} lack "
                           f"{' '.join(sorted(set(PORTS) - set(ports)))}")
    lines = [
        f"* {cell} {corner.name}: {title}",
        f"* Written by uvring.kitgates (python3 -m uvring.kitgates --corner {corner.name}).",
        f".lib {runner.MODELS} {corner.section}",
        f".include {Path(netlist).resolve()}",
        f".temp {corner.temp:g}",
        "",
        f"* Vectors A B, one each {vector_ps:g} ps: {' / '.join(f'{a}{b}' for a, b in sequence)}",
        f"* Time step at most {STEP_PS:g} ps, Gear integration; input ramps {ramp_ps:g} ps "
        "from rail to rail.",
        f"Vvdd vdd 0 {corner.vdd:g}",
    ]
    for index, pin in enumerate(("A", "B")):
        points = [(0.0, sequence[0][index])]
        for k in range(1, len(sequence)):
            old, new = sequence[k - 1][index], sequence[k][index]
            if new != old:
                points += [(k * vector_ps, old), (k * vector_ps + ramp_ps, new)]
        pwl = " ".join(f"{t:.10g}p {level * corner.vdd:g}" for t, level in points)
        lines.append(f"V{node(pin)} {node(pin)} 0 PWL({pwl})")
    lines += [
        f"X0 {' '.join(nets)} {cell}",
        f"Cload q 0 {LOAD_FF:g}f",
        "",
        ".option method=gear",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "save " + " ".join(vectors),
        f"tran {STEP_PS:g}p {stop_ps:g}p 0 {STEP_PS:g}p",
        f"wrdata {data} " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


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
    band = measure.RAIL_PCT / 100 * vdd
    if t[-1] < len(walk) * vector_ps * 1e-12 * (1 - 1e-9):
        raise KitGateError(f"Q ends at {t[-1] * 1e9:.3f} ns, before the walk's "
                           f"{len(walk) * vector_ps / 1e3:g} ns")
    steps, failures = [], []
    for k, (vector, level) in enumerate(zip(walk, levels)):
        start, end = k * vector_ps * 1e-12, (k + 1) * vector_ps * 1e-12
        held = k > 0 and level == levels[k - 1]
        label = f"step {k} (A={vector[0]} B={vector[1]}, {'holds' if held else 'sets'} Q={level})"
        rail = level * vdd
        final = measure.value_at(t, q, end)
        steps.append({"A": vector[0], "B": vector[1], "Q": level, "held": held,
                      "q_end_V": round(final, 4)})
        if abs(final - rail) > band:
            failures.append(f"{label}: Q is {final:.3f} V at {end * 1e9:.3f} ns, "
                            f"not within {measure.RAIL_PCT}% of {rail:g} V")
        if held:
            inside = [(ti, v) for ti, v in zip(t, q) if start < ti <= end] or [(end, final)]
            worst = max(inside, key=lambda sample: abs(sample[1] - rail))
            if abs(worst[1] - rail) > band:
                failures.append(f"{label}: Q left its rail, {worst[1]:.3f} V at "
                                f"{worst[0] * 1e9:.3f} ns")
    return steps, failures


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


def held_power(result: dict) -> dict[tuple[int, int, int], float]:
    """VDD power in pW of each held state (A, B, Q) of a characteriser result."""
    return {(s["inputs"]["A"], s["inputs"]["B"], s["Q"]): s["vdd_pW"]
            for s in result["static_power"]}


def cycle_energy(netlist: Path, cell: str, corner_name: str, folder: Path,
                 held_pW: dict[tuple[int, int, int], float]) -> dict:
    corner = corner_of(corner_name)
    ports = subckt_ports(netlist, cell)
    ramp_ps = TRANSITION_PS / measure.RAMP_SHARE
    edges = [k * VECTOR_PS for k in range(1, len(CYCLE))]
    stop_ps = edges[-1] + TAIL_PS + END_PS
    ends = edges[1:] + [stop_ps]
    vectors = ["v(q)", "i(vvdd)"]
    text = bench(cell, ports, netlist, corner, "energy of one input cycle", list(CYCLE),
                 VECTOR_PS, ramp_ps, stop_ps, "cycle.data", vectors)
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


def row(result: dict, area: float, energy: dict, source: str) -> dict:
    """The comparison figures from one characteriser result."""
    arc = {(r["pin"], r["output_edge"]): r for r in result["arcs"]}
    for key in (("A", "rise"), ("A", "fall")):
        if key not in arc:
            raise KitGateError(f"{source}: no arc A -> Q {key[1]}")
    rise, fall = at_point(arc["A", "rise"]), at_point(arc["A", "fall"])
    states = {(s["inputs"]["A"], s["inputs"]["B"], s["Q"]): s for s in result["static_power"]}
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


def reference(build: Path, corner_name: str) -> tuple[dict, Path, float]:
    """uv_c2_1's characterisation, its extracted netlist and its area from its built LEF."""
    command = (f"make extracted, then python3 -m uvring charz {REFERENCE} --corner {corner_name} "
               f"--jobs 2")
    path = build / "charz" / f"{REFERENCE}_{corner_name}.json"
    netlist = build / "extracted" / f"{REFERENCE}.spice"
    for needed in (path, netlist):
        if not needed.is_file():
            raise KitGateError(f"{needed} not found; run {command}")
    if netlist.stat().st_mtime > path.stat().st_mtime:
        raise KitGateError(f"{path} is older than {netlist}; run {command}")
    try:
        result = json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise KitGateError(f"{path}: not JSON ({exc})") from None
    if result.get("cell") != REFERENCE or result.get("corner", {}).get("name") != corner_name:
        raise KitGateError(f"{path}: holds {result.get('cell')} at "
                           f"{result.get('corner', {}).get('name')}, not {REFERENCE} {corner_name}")
    width, height = lef_size(build / "lef" / f"{REFERENCE}.lef", REFERENCE)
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
    table["wall_s"] = round(time.monotonic() - began, 2)
    path = out / f"table_{corner_name}.json"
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
        f"while {REFERENCE}'s netlist is extracted from its layout, so the comparison favours "
        "the kit gates.",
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
# Command
# ----------------------------------------------------------------------------------------
def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m uvring.kitgates",
                                 description=f"kit-gate C-elements beside {REFERENCE}")
    ap.add_argument("--corner", required=True)
    ap.add_argument("--jobs", type=int, default=1)
    ap.add_argument("--build", default="build", type=Path)
    args = ap.parse_args(argv)
    if args.jobs < 1:
        print("uvring.kitgates: --jobs must be at least 1", file=sys.stderr)
        return 2
    try:
        table = compare(args.corner, args.jobs, args.build,
                        echo=lambda line: print(line, file=sys.stderr))
    except kit.KitMissing as exc:
        print(f"uvring.kitgates: {exc}", file=sys.stderr)
        return 2
    except (KitGateError, *FAILURES) as exc:
        print(f"uvring.kitgates: {exc}", file=sys.stderr)
        return 1
    print(markdown(table), end="")
    print(f"wrote {table['path']}, wall {table['wall_s']:.1f} s", file=sys.stderr)
    return 0 if all(t["passed"] for t in table["truth_table"].values()) else 1


if __name__ == "__main__":
    sys.exit(main())
