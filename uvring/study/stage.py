# ----------------------------------------------------------------------------------------
# stage.py  Bench stage: one ring stage held and cycled
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .. import kitgates
from ..charz import deck, measure, runner
from ..ring import rings, wordmap
from ..ring.rings import Instance
from . import power
from .power import Copy, PowerError, Source

REPO = Path(__file__).resolve().parents[2]
DECK = REPO / "benches" / "stage.sp"
CYCLE_DECK = REPO / "benches" / "cycle.sp"
OP_DATA = "stage.data"
TRAN_DATA = "cycle.data"

# ----------------------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------------------
STAGE     = 2                 # a middle stage: register bits before and after it
WORD      = (1, 0, 1, 0)      # the data word on the stage's inputs, q_0 .. q_3
RAMP_PS   = 55.0              # 33 ps 20-80%
EVENTS_PS = (200.0, 2200.0, 2700.0, 4700.0)    # data, enable away, spacer, enable back
STOP_PS   = 5200.0
STEP_PS   = 10.0

# The data and the spacer each get 2 ns, because the twin's completion at ss reaches 90%
# of VDD 1.5 ns after its data; an enable that moves alone changes no output and gets 0.5 ns.
# Cycle windows start 100 ps before the first event and end at the stop time.
LEAD_PS = 100.0

RINGS = {ring.name: ring for ring in rings.MEASURED_RINGS}


# ----------------------------------------------------------------------------------------
# Logic of the cells that a ring places: outputs from the pins and the outputs held
# ----------------------------------------------------------------------------------------
def c_element(a: int, b: int, held: int) -> int:
    return a if a == b else held


GATES = {
    "sg13g2_or2_1":   lambda p, h: {"X": p["A"] | p["B"]},
    "sg13g2_and2_1":  lambda p, h: {"X": p["A"] & p["B"]},
    "sg13g2_inv_1":   lambda p, h: {"Y": 1 - p["A"]},
    "sg13g2_inv_2":   lambda p, h: {"Y": 1 - p["A"]},
    "sg13g2_inv_4":   lambda p, h: {"Y": 1 - p["A"]},
    "sg13g2_nand2_1": lambda p, h: {"Y": 1 - (p["A"] & p["B"])},
    "sg13g2_nor2_1":  lambda p, h: {"Y": 1 - (p["A"] | p["B"])},
    "sg13g2_nor3_1":  lambda p, h: {"Y": 1 - (p["A"] | p["B"] | p["C"])},
    "sg13g2_o21ai_1": lambda p, h: {"Y": 1 - ((p["A1"] | p["A2"]) & p["B1"])},
    "sg13g2_a21oi_1": lambda p, h: {"Y": 1 - ((p["A1"] & p["A2"]) | p["B1"])},
    "uv_c2_1":        lambda p, h: {"Q": c_element(p["A"], p["B"], h["Q"])},
    "uv_c2r_1":       lambda p, h: {"Q": c_element(p["A"], p["B"], h["Q"]) if p["RESET_B"] else 0},
    "uv_c2s_1":       lambda p, h: {"Q": 1 if p["SET"] else c_element(p["A"], p["B"], h["Q"])},
    "uv_drreg_r_1":   lambda p, h: {"QT": c_element(p["DT"], p["EN"], h["QT"]) if p["RESET_B"] else 0,
                                    "QF": c_element(p["DF"], p["EN"], h["QF"]) if p["RESET_B"] else 0},
    "uv_drreg_s_1":   lambda p, h: {"QT": 1 if p["SET"] else c_element(p["DT"], p["EN"], h["QT"]),
                                    "QF": 1 if p["SET"] else c_element(p["DF"], p["EN"], h["QF"])},
}
UV_CELLS = ("uv_c2_1", "uv_c2r_1", "uv_c2s_1", "uv_drreg_r_1", "uv_drreg_s_1")
CELL_FUNCTIONS = {"uv_c2_1": "C2", "uv_c2r_1": "C2R", "uv_c2s_1": "C2S",
                  "uv_drreg_r_1": "DRREG_R", "uv_drreg_s_1": "DRREG_S"}


# ----------------------------------------------------------------------------------------
# One stage of a ring
# ----------------------------------------------------------------------------------------
@dataclass
class Stage:
    ring: rings.Ring
    cells: list[Instance]             # the stage's registers, completion, acknowledge, link
    loads: list[Instance]             # register bits of the stages before and after it
    rails: list[dict]                 # input rails of each bit: {"t": net, "f": net}
    enable: str                       # the stage's enable input
    control: str                      # reset or set
    done: str                         # the stage's completion
    acknowledge: str                  # the enable of the stage before, driven by this stage
    load_inputs: dict                 # load nets held by a source -> level

    @property
    def spacer(self) -> int:
        return self.ring.protocol.spacer

    @property
    def inputs(self) -> list[str]:
        return [r[rail] for r in self.rails for rail in ("t", "f")] + [self.enable, self.control]

    @property
    def registers(self) -> list[str]:
        """The stage's register outputs, QT then QF of each bit."""
        prefix = f"{self.ring.name}_q{STAGE}_"
        return [f"{prefix}{rail}{bit}" for bit in range(wordmap.BITS) for rail in ("t", "f")]


def outputs_of(inst: Instance) -> list[str]:
    return [pin for pin in inst.pins if pin in rings.OUTPUTS]


@lru_cache(maxsize=4)
def stage_of(name: str, k: int = STAGE) -> Stage:
    """Stage k of the ring as the writer places it, with the ring's fan-out: the register
    bits of stages k - 1 (their EN) and k + 1 (their data inputs) as loads."""
    ring = RINGS[name]
    cells = rings.liberty_cells()
    builder = rings.Builder(ring, rings.STAGES, wordmap.RING_MAP, wordmap.TOKEN, cells)
    every = builder.build()
    rails = rings.Builder(ring, rings.STAGES, wordmap.RING_MAP, wordmap.TOKEN, cells).link(k - 1)
    own = [i for i in every if i.name.startswith((f"{ring.name}_stage{k}_",
                                                  f"{ring.name}_link{k}_"))]
    loads = [i for i in every if i.name.startswith((f"{ring.name}_stage{k - 1}_reg",
                                                    f"{ring.name}_stage{k + 1}_reg"))]
    driven = {i.pins[p] for i in own for p in outputs_of(i)}
    read = {n for i in own for p, n in i.pins.items() if p not in rings.OUTPUTS}
    enable, control = builder.enable(k), builder.control()
    wanted = {r[rail] for r in rails for rail in ("t", "f")} | {enable, control}
    if read - driven != wanted:
        raise PowerError(f"{name} stage {k}: inputs {sorted(read - driven)}, expected "
                         f"{sorted(wanted)}")

    # A load's nets other than those the stage drives are its own, so that no load output
    # drives the stage; its other inputs are held by sources at levels that leave it still.
    spacer = ring.protocol.spacer
    renamed, held = [], {}
    for inst in loads:
        pins = {}
        for pin, net in inst.pins.items():
            pins[pin] = net if net in driven else f"{net}_load"
        renamed.append(Instance(inst.name, inst.cell, pins, inst.ring, inst.feedback))
    load_driven = {i.pins[p] for i in renamed for p in outputs_of(i)}
    for inst in renamed:
        for pin, net in inst.pins.items():
            if pin in rings.OUTPUTS or net in driven or net in load_driven:
                continue
            if net == f"{control}_load":
                held[net] = 1 - active_level(ring)
            else:
                held[net] = spacer
    acknowledge = builder.enable(k - 1)
    if acknowledge not in driven:
        raise PowerError(f"{name} stage {k}: {acknowledge} is not driven by the stage")
    return Stage(ring, own, renamed, rails, enable, control, builder.done(k), acknowledge, held)


def active_level(ring: rings.Ring) -> int:
    """The level of the reset or set pin that forces the spacer."""
    return 0 if ring.protocol.control == "RESET_B" else 1


# ----------------------------------------------------------------------------------------
# Logic levels of every net
# ----------------------------------------------------------------------------------------
def settle(instances: list[Instance], levels: dict, sweeps: int = 200) -> dict:
    """Every net after the instances settle from levels (inputs and the outputs held);
    PowerError if they do not settle."""
    nets = dict(levels)
    for _ in range(sweeps):
        changed = False
        for inst in instances:
            if inst.cell not in GATES:
                raise PowerError(f"{inst.name}: no logic for {inst.cell}")
            pins = {}
            for pin, net in inst.pins.items():
                if net not in nets:
                    raise PowerError(f"{inst.name}: net {net} has no level")
                pins[pin] = nets[net]
            for pin, level in GATES[inst.cell](pins, pins).items():
                if nets[inst.pins[pin]] != level:
                    nets[inst.pins[pin]] = level
                    changed = True
        if not changed:
            return nets
    raise PowerError(f"the nets do not settle in {sweeps} sweeps")


def phases(stage: Stage) -> dict[str, dict]:
    """Every net in the idle state, after each event of the cycle, and in the full state."""
    s = stage.spacer
    instances = stage.cells + stage.loads
    nets = {n: s for i in instances for n in i.pins.values()}
    nets.update(stage.load_inputs)
    nets.update({net: s for net in stage.inputs})
    nets[stage.enable] = 1 - s
    nets[stage.control] = 1 - active_level(stage.ring)
    idle = settle(instances, nets)

    data = {}
    for bit, value in enumerate(WORD):
        active = "t" if value else "f"
        data[stage.rails[bit][active]] = 1 - s
    steps = [data, {stage.enable: s}, {net: s for net in data}, {stage.enable: 1 - s}]
    found, current = {"idle": idle}, idle
    for k, step in enumerate(steps):
        current = settle(instances, {**current, **step})
        found[f"event{k}"] = current
    found["full"] = found["event0"]
    if found["event3"] != idle:
        moved = sorted(n for n in idle if idle[n] != found["event3"][n])
        raise PowerError(f"{stage.ring.name}: the cycle does not return to idle ({moved[:3]})")
    if found["full"][stage.done] == idle[stage.done]:
        raise PowerError(f"{stage.ring.name}: the data word does not complete the stage")
    return found


# ----------------------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------------------
HELD = ("idle", "full")        # the copies of the bench stage, each at an operating point
CYCLE = "cycle"               # the copy of the bench cycle


def tagged(net: str, ring: str, tag: str) -> str:
    return "0" if net == "VSS" else f"{net}_{tag}"


def supply(ring: str, tag: str, load: bool = False) -> Source:
    name = f"vddl_{ring}_{tag}" if load else f"vdd_{ring}_{tag}"
    return Source(f"V{name}", name)


def copy_of(stage: Stage, tag: str) -> Copy:
    name = stage.ring.name
    return Copy(f"{name}_{tag}", supply(name, tag),
                tuple(Source(f"V{tagged(n, name, tag)}", tagged(n, name, tag))
                      for n in stage.inputs))


def load_copy(stage: Stage, tag: str) -> Copy:
    name = stage.ring.name
    return Copy(f"{name}_{tag}_loads", supply(name, tag, load=True),
                tuple(Source(f"V{tagged(n, name, tag)}", tagged(n, name, tag))
                      for n in sorted(stage.load_inputs)))


@lru_cache(maxsize=1)
def port_orders() -> dict[str, list[str]]:
    orders = kitgates.kit_ports(kitgates.stdcell_spice(),
                                sorted(c for c in GATES if c not in UV_CELLS))
    for cell in UV_CELLS:
        orders[cell] = deck.subckt_ports(REPO / "cdl" / f"{cell}.cdl", cell)
    return orders


def inverse(cell: str) -> dict[str, str]:
    """Each output of a uv cell and the net inside it that holds its inverse."""
    from ..charz.arcs import FUNCTIONS
    return deck.inverse_nets(REPO / "cdl" / f"{cell}.cdl", cell, FUNCTIONS[CELL_FUNCTIONS[cell]])


def instance_lines(instances: list[Instance], ring: str, tag: str, vdd: str) -> list[str]:
    lines = []
    for inst in instances:
        nets = []
        for port in port_orders()[inst.cell]:
            if port == "VDD":
                nets.append(vdd)
            elif port == "VSS":
                nets.append("0")
            else:
                nets.append(tagged(inst.pins[port], ring, tag))
        lines.append(f"X{inst.name}_{tag} {' '.join(nets)} {inst.cell}")
    return lines


def level_text(level: int) -> str:
    return "{vdd}" if level else "0"


def wave(levels: list[int]) -> str:
    """PWL of a net's level before the cycle and after each event."""
    points = [(0.0, levels[0])]
    for when, (old, new) in zip(EVENTS_PS, zip(levels, levels[1:])):
        if new != old:
            points += [(when, old), (when + RAMP_PS, new)]
    return "PWL(" + " ".join(f"{t:g}p {level_text(v)}" for t, v in points) + ")"


def nodesets(stage: Stage, levels: dict, tag: str) -> list[str]:
    """Every net of the copy at its level, and the net inside each uv cell that holds the
    inverse of each output."""
    name = stage.ring.name
    sources = set(stage.inputs) | set(stage.load_inputs)
    found = []
    for net in sorted({n for i in stage.cells + stage.loads for n in i.pins.values()} - sources):
        found.append(f"v({tagged(net, name, tag)})={level_text(levels[net])}")
    for inst in stage.cells + stage.loads:
        if inst.cell in UV_CELLS:
            for output, net in inverse(inst.cell).items():
                found.append(f"v(x{inst.name}_{tag}.{net})="
                             f"{level_text(1 - levels[inst.pins[output]])}")
    return found


def observed(stage: Stage) -> list[str]:
    """Nets whose levels the post script checks: completion, acknowledge, register outputs."""
    return [stage.done, stage.acknowledge] + stage.registers


def copy_lines(stage: Stage, tag: str, levels: dict[str, dict]) -> tuple[list[str], list[str]]:
    """A copy's sources, cells and loads, and its .nodeset lines: held idle or full by DC
    sources, or cycled from idle by PWL sources."""
    name = stage.ring.name
    own, loads = copy_of(stage, tag), load_copy(stage, tag)
    lines = [f"* {name} stage {STAGE}, {tag}",
             f"{own.supply.name} {own.supply.net} 0 {{vdd}}",
             f"{loads.supply.name} {loads.supply.net} 0 {{vdd}}"]
    sequence = [levels[k] for k in ("idle", "event0", "event1", "event2", "event3")]
    for source, net in zip(own.inputs, stage.inputs):
        wanted = [state[net] for state in sequence]
        if tag in HELD:
            lines.append(f"{source.name} {source.net} 0 {level_text(levels[tag][net])}")
        elif len(set(wanted)) == 1:
            lines.append(f"{source.name} {source.net} 0 {level_text(wanted[0])}")
        else:
            lines.append(f"{source.name} {source.net} 0 {wave(wanted)}")
    for source, net in zip(loads.inputs, sorted(stage.load_inputs)):
        lines.append(f"{source.name} {source.net} 0 {level_text(stage.load_inputs[net])}")
    lines += instance_lines(stage.cells, name, tag, own.supply.net)
    lines += instance_lines(stage.loads, name, tag, loads.supply.net)
    state = tag if tag in HELD else "idle"
    return lines + [""], [f".nodeset {p}" for p in nodesets(stage, levels[state], tag)]


def vectors(stage: Stage, tag: str) -> list[str]:
    """Supplies and sources of a copy and its loads, and the observed nets."""
    name = stage.ring.name
    return (copy_of(stage, tag).vectors() + load_copy(stage, tag).vectors()
            + [f"v({tagged(n, name, tag)})" for n in observed(stage)])


def control(saved: list[str], analyses: list[tuple[str, str]]) -> list[str]:
    lines = ["", f".option abstol={power.ABSTOL_A:g}", ".control", "set wr_singlescale",
             "set wr_vecnames", "option numdgt=12", "save " + " ".join(saved)]
    for analysis, data in analyses:
        lines += [analysis, f"wrdata {data} " + " ".join(saved)]
    return lines + [".endc", ".end"]


NOTE = [
    f"* Stage {STAGE} of each ring as the ring writer places it: its register bits, validity",
    "* gates, completion tree, acknowledge inverter and the link into the next stage, with",
    f"* the register bits of stages {STAGE - 1} and {STAGE + 1} as its loads on a supply of their own,",
    "* their other inputs held where they leave those bits still. .nodeset on every net and",
    "* on the net inside each uv cell that holds the inverse of each output picks the state.",
]


def stage_deck(names: tuple[str, ...] = tuple(RINGS)) -> str:
    lines = ["uvring bench stage: one 4-bit stage of each ring held idle and full",
             *power.banner("stage.sp", "One stage of each ring, idle and full"),
             "* Written by uvring.study.stage (python3 -m uvring.study.stage deck); do not edit.",
             *NOTE,
             "* Two copies of each stage at one DC operating point: idle (spacers) and full (the",
             f"* data word {''.join(map(str, WORD))} taken, the enable unchanged).", ""]
    picks, saved = [], []
    for name in names:
        stage = stage_of(name)
        levels = phases(stage)
        for tag in HELD:
            text, chosen = copy_lines(stage, tag, levels)
            lines += text
            picks += chosen
            saved += vectors(stage, tag)
    return "\n".join(lines + picks + control(saved, [("op", OP_DATA)])) + "\n"


def cycle_deck(names: tuple[str, ...] = tuple(RINGS)) -> str:
    lines = ["uvring bench cycle: one 4-bit stage of each ring through a four-phase cycle",
             *power.banner("cycle.sp", "One stage of each ring through a cycle"),
             "* Written by uvring.study.stage (python3 -m uvring.study.stage deck); do not edit.",
             *NOTE,
             "* One copy of each stage from idle (its operating point is the first point) through",
             "* data, enable away, spacer and enable back at "
             f"{', '.join(f'{t:g}' for t in EVENTS_PS)} ps, to {STOP_PS:g} ps,",
             f"* {RAMP_PS:g} ps ramps (33 ps 20-80%), word {''.join(map(str, WORD))}. "
             f"Time step at most {STEP_PS:g} ps.", ""]
    picks, saved = [], []
    for name in names:
        stage = stage_of(name)
        text, chosen = copy_lines(stage, CYCLE, phases(stage))
        lines += text
        picks += chosen
        saved += vectors(stage, CYCLE)
    analysis = f"tran {STEP_PS:g}p {STOP_PS:g}p 0 {STEP_PS:g}p"
    return "\n".join(lines + picks + control(saved, [(analysis, TRAN_DATA)])) + "\n"


# ----------------------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------------------
def check_level(value: float, level: int, vdd: float, what: str) -> None:
    if abs(value - level * vdd) > measure.RAIL_PCT / 100 * vdd:
        raise PowerError(f"{what} is at {value:.4f} V, not {level * vdd:g} V")


def held(stage: Stage, levels: dict, data: dict, tag: str, state: str, where: str) -> dict:
    """Static power in W of a copy and of its loads at one operating point (data holds one
    value a vector); every observed net is checked."""
    name = stage.ring.name
    own = copy_of(stage, tag)
    vdd = data[own.supply.voltage]
    for net in observed(stage):
        check_level(data[f"v({tagged(net, name, tag)})"], levels[state][net], vdd,
                    f"{where}, {name} {state}: {net}")
    return {"stage": power.held_power(data, own, where),
            "loads": power.held_power(data, load_copy(stage, tag), where)}


def stage_powers(folder: Path, names: tuple[str, ...] = tuple(RINGS)) -> dict[str, dict]:
    """Each stage's idle and full static power, and its loads', from the operating point."""
    stages = {name: stage_of(name) for name in names}
    saved = [v for stage in stages.values() for tag in HELD for v in vectors(stage, tag)]
    try:
        data = measure.read_op(folder / OP_DATA, saved)
    except measure.MeasureError as exc:
        raise PowerError(str(exc)) from None
    return {name: {tag: held(stage, phases(stage), data, tag, tag, str(folder / OP_DATA))
                   for tag in HELD} for name, stage in stages.items()}


def cycle_energy(folder: Path, name: str, data: dict) -> dict:
    """One stage's energy of a cycle in J: from VDD less its idle power (the operating point
    at the first point) over the window, that share, and the input sources' energy. The
    full state's power, which the bench stage gives, differs from the idle one by a few
    percent, and the stage is full for under half the window, so its share is not split."""
    stage = stage_of(name)
    levels = phases(stage)
    t = data["time"]
    if t[0] != 0.0:
        raise PowerError(f"{folder / TRAN_DATA}: the transient starts at {t[0]:g} s, not 0")
    first = {v: data[v][0] for v in vectors(stage, CYCLE)}
    idle = held(stage, levels, first, CYCLE, "idle", f"{folder / TRAN_DATA} at 0 s")

    own = copy_of(stage, CYCLE)
    vdd = first[own.supply.voltage]
    where = f"{folder / TRAN_DATA}, {name}"
    for k, when in enumerate(EVENTS_PS[1:] + (STOP_PS,)):
        for net in observed(stage):
            value = measure.value_at(t, data[f"v({tagged(net, name, CYCLE)})"], when * 1e-12)
            check_level(value, levels[f"event{k}"][net], vdd, f"{where}: {net} at {when:g} ps")

    # Held power: idle, full from the completion's crossing after the data, idle again from
    # its crossing after the spacer
    done = data[f"v({tagged(stage.done, name, CYCLE)})"]
    into_edge = measure.RISE if levels["full"][stage.done] else measure.FALL
    back_edge = measure.FALL if into_edge == measure.RISE else measure.RISE
    into = measure.crossings(t, done, vdd / 2, into_edge, EVENTS_PS[0] * 1e-12)
    back = measure.crossings(t, done, vdd / 2, back_edge, EVENTS_PS[0] * 1e-12)
    if len(into) != 1 or len(back) != 1 or not into[0] < EVENTS_PS[2] * 1e-12 < back[0]:
        raise PowerError(f"{where}: the completion crosses {len(into)} and {len(back)} times, "
                         "not once into the full state after the data and once back after "
                         "the spacer")
    start, stop = (EVENTS_PS[0] - LEAD_PS) * 1e-12, STOP_PS * 1e-12
    drawn = power.energy(t, data[own.supply.voltage], data[own.supply.current], start, stop)
    leakage = power.leakage_energy([(0.0, idle["stage"]["vdd"])], start, stop)
    inputs = sum(power.energy(t, data[s.voltage], data[s.current], start, stop)
                 for s in own.inputs)
    return {"drawn": drawn, "leakage": leakage, "energy": drawn - leakage, "inputs": inputs,
            "idle_vdd": idle["stage"]["vdd"], "full_s": back[0] - into[0]}


def cycle_energies(folder: Path, names: tuple[str, ...] = tuple(RINGS)) -> dict[str, dict]:
    saved = [v for name in names for v in vectors(stage_of(name), CYCLE)]
    try:
        data = measure.read_tran(folder / TRAN_DATA, saved, STOP_PS * 1e-12)
    except measure.MeasureError as exc:
        raise PowerError(str(exc)) from None
    return {name: cycle_energy(folder, name, data) for name in names}


def stage_figures(powers: dict[str, dict]) -> dict[str, float]:
    """Each stage's held power in pW and the RTZ-over-RTO ratios."""
    found = {}
    for name, result in powers.items():
        for state in HELD:
            found[f"{name}_{state}_pw"] = result[state]["stage"]["all"] * 1e12
            found[f"{name}_{state}_vdd_pw"] = result[state]["stage"]["vdd"] * 1e12
    for ratio, state in (("idle_ratio", "idle"), ("data_ratio", "full")):
        for kind, suffix in (("all", ""), ("vdd", "_vdd")):
            one = powers["rto"][state]["stage"][kind]
            if not one > 0:
                raise PowerError(f"rto {state}: static power {one:g} W is not positive")
            found[f"{ratio}{suffix}"] = powers["rtz"][state]["stage"][kind] / one
    return found


def cycle_figures(energies: dict[str, dict]) -> dict[str, float]:
    """Each stage's energy of one cycle in fJ, the held power's share and the inputs', and
    each other stage's energy over the rtz stage's."""
    found = {}
    for name, result in energies.items():
        found[f"{name}_fj"] = result["energy"] * 1e15
        found[f"{name}_leak_fj"] = result["leakage"] * 1e15
        found[f"{name}_inputs_fj"] = result["inputs"] * 1e15
    if "rtz" in energies:
        if not energies["rtz"]["energy"] > 0:
            raise PowerError(f"rtz: energy of a cycle {energies['rtz']['energy']:g} J is not "
                             "positive")
        for name in energies:
            if name != "rtz":
                found[f"{name}_over_rtz"] = energies[name]["energy"] / energies["rtz"]["energy"]
    return found


# ----------------------------------------------------------------------------------------
# The rings' rates
# ----------------------------------------------------------------------------------------
# Cycle times of the three rings at tt, ns: the bench ring's review run on the extracted
# block. They are an input of this table alone; replace them with a later run's figures.
RING_CYCLES_NS = {"rtz": 2.7496, "rto": 2.7382, "twin": 4.1165}


def read_figures(path: Path) -> dict[str, float]:
    """"name = number" lines of a post script's output."""
    path = Path(path)
    if not path.is_file():
        raise PowerError(f"{path}: no figures file")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split("=")
        if len(fields) != 2:
            raise PowerError(f"{path}: line {number} is not \"name = number\": {line[:60]!r}")
        try:
            found[fields[0].strip()] = float(fields[1])
        except ValueError:
            raise PowerError(f"{path}: line {number} holds no number: {line[:60]!r}") from None
    return found


def ring_rates(figures: dict[str, float], cycles_ns: dict[str, float] = RING_CYCLES_NS,
               stages: int = rings.STAGES) -> dict[str, dict[str, float]]:
    """Each ring's energy per word through one stage (fJ), through the ring (fJ, every
    stage taken as the measured one) and its power at its cycle time (uW)."""
    found = {}
    for name, cycle_ns in cycles_ns.items():
        if f"{name}_fj" not in figures:
            raise PowerError(f"no figure {name}_fj among {' '.join(sorted(figures))}")
        if not cycle_ns > 0:
            raise PowerError(f"{name}: cycle time {cycle_ns:g} ns is not positive")
        stage_fj = figures[f"{name}_fj"]
        found[name] = {"stage_fj": stage_fj, "ring_fj": stages * stage_fj,
                       "cycle_ns": cycle_ns, "power_uw": stages * stage_fj / cycle_ns}
    return found


# ----------------------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------------------
def netlists(names: tuple[str, ...] = tuple(RINGS)) -> list[Path]:
    """Netlists for runs outside signoff: the extracted uv cells and the kit's SPICE."""
    cells = {i.cell for name in names for i in stage_of(name).cells + stage_of(name).loads}
    found = [REPO / "build" / "extracted" / f"{c}.spice" for c in sorted(cells) if c in UV_CELLS]
    return found + [kitgates.stdcell_spice()]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m uvring.study.stage")
    sub = parser.add_subparsers(dest="command", required=True)
    sub.add_parser("deck", help="write benches/stage.sp and benches/cycle.sp")
    for bench in ("stage", "cycle"):
        sub.add_parser(f"post-{bench}", help=f"print the figures of bench {bench} from the run "
                                             "in $SIGNOFF_DIR")
    alone = sub.add_parser("alone", help="run both decks outside signoff (kit cells from the "
                                         "kit's SPICE netlist)")
    alone.add_argument("--corner", default="tt")
    alone.add_argument("--bench", choices=("stage", "cycle", "both"), default="both")
    alone.add_argument("--folder", type=Path, default=REPO / "build" / "study" / "stage")
    rates = sub.add_parser("rates", help="energy per word and power at each ring's cycle "
                                         "time, from the output of post-cycle")
    rates.add_argument("figures", type=Path)
    args = parser.parse_args(argv)
    try:
        if args.command == "deck":
            DECK.write_text(stage_deck())
            CYCLE_DECK.write_text(cycle_deck())
            print(f"wrote {DECK} and {CYCLE_DECK}")
        elif args.command == "post-stage":
            print(power.figure_lines(stage_figures(stage_powers(power.run_folder()))))
        elif args.command == "post-cycle":
            print(power.figure_lines(cycle_figures(cycle_energies(power.run_folder()))))
        elif args.command == "rates":
            for name, rate in ring_rates(read_figures(args.figures)).items():
                print(f"{name}: {rate['stage_fj']:.1f} fJ a word through one stage, "
                      f"{rate['ring_fj']:.1f} fJ through the ring, {rate['power_uw']:.1f} uW "
                      f"at {rate['cycle_ns']:g} ns")
        else:
            corner = runner.corners()[args.corner]
            folder = args.folder / args.corner
            if args.bench in ("stage", "both"):
                power.run_alone(folder / "stage", "stage", stage_deck(), corner, netlists(),
                                [OP_DATA])
                print(power.figure_lines(stage_figures(stage_powers(folder / "stage"))))
            if args.bench in ("cycle", "both"):
                power.run_alone(folder / "cycle", "cycle", cycle_deck(), corner, netlists(),
                                [TRAN_DATA])
                print(power.figure_lines(cycle_figures(cycle_energies(folder / "cycle"))))
    except (PowerError, deck.DeckError, runner.RunFailed, rings.RingError,
            kitgates.KitGateError) as exc:
        print(f"stage: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
