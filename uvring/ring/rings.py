# ----------------------------------------------------------------------------------------
# rings.py  The three self-timed rings of uv_ringtop
# ----------------------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from .. import kitgates
from . import libcells, wordmap

TOP = "uv_ringtop"
STAGES = 4
REPO = Path(__file__).resolve().parents[2]


class RingError(ValueError):
    """A ring that can't be written as asked."""


# ----------------------------------------------------------------------------------------
# Protocols and rings
# ----------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Protocol:
    name: str
    spacer: int                       # both rails' level in the spacer
    control: str                      # the cells' reset or set pin
    gate: str                         # validity, DIMS rail and token merge: OR2 or AND2
    stage0: str                       # stage 0's register: single C2 cells
    register: str                     # stages 1 .. N-1: register bits
    token: str                        # TOKEN port suffix: active high in RTZ, low in RTO
    completion3: str                  # completion of a 3-bit stage: one C3 with the control


RTZ = Protocol("rtz", 0, "RESET_B", "sg13g2_or2_1", "uv_c2r_1", "uv_drreg_r_1", "TOKEN",
               "uv_c3r_1")
RTO = Protocol("rto", 1, "SET", "sg13g2_and2_1", "uv_c2s_1", "uv_drreg_s_1", "TOKEN_B",
               "uv_c3s_1")


@dataclass(frozen=True)
class Ring:
    name: str                         # instance and net prefix
    protocol: Protocol
    kit: bool = False                 # every uv cell replaced by its kit-gate form
    word_map: tuple | None = None     # the ring's own map and token, or the block's
    token: tuple | None = None

    @property
    def port(self) -> str:
        return self.name.upper()


# The first three are the measured rings (speed-ups, study); the two rings of 3-bit stages
# complete each stage with one uv_c3r_1 or uv_c3s_1.
RINGS = (Ring("rtz", RTZ), Ring("rto", RTO), Ring("twin", RTZ, kit=True),
         Ring("rtz3", RTZ, word_map=wordmap.RING_MAP3, token=wordmap.TOKEN3),
         Ring("rto3", RTO, word_map=wordmap.RING_MAP3, token=wordmap.TOKEN3))
MEASURED = ("rtz", "rto", "twin")
MEASURED_RINGS = tuple(ring for ring in RINGS if ring.name in MEASURED)


def ring_map(ring: Ring, word_map=wordmap.RING_MAP, token=wordmap.TOKEN) -> tuple[tuple, tuple]:
    """The ring's word map and token: its own, or the ones given."""
    if ring.word_map is None:
        return tuple(word_map), tuple(token)
    return tuple(ring.word_map), tuple(ring.token)

# The kit-gate form of each uv cell, from uvring.kitgates (the netlists it simulates).
KIT_FORMS = {
    "uv_c2_1":      kitgates.USERS,
    "uv_c2r_1":     kitgates.RTZ_C2,
    "uv_c2s_1":     kitgates.RTO_C2,
    "uv_drreg_r_1": kitgates.RTZ_FORM,
    "uv_drreg_s_1": kitgates.RTO_FORM,
}

# Pins of every cell placed in a ring, outputs first
PINS = {
    "uv_c2_1":        ("Q", "A", "B"),
    "uv_c2r_1":       ("Q", "A", "B", "RESET_B"),
    "uv_c2s_1":       ("Q", "A", "B", "SET"),
    "uv_c3r_1":       ("Q", "A", "B", "C", "RESET_B"),
    "uv_c3s_1":       ("Q", "A", "B", "C", "SET"),
    "uv_drreg_r_1":   ("QT", "QF", "DT", "DF", "EN", "RESET_B"),
    "uv_drreg_s_1":   ("QT", "QF", "DT", "DF", "EN", "SET"),
    "sg13g2_or2_1":   ("X", "A", "B"),
    "sg13g2_and2_1":  ("X", "A", "B"),
    "sg13g2_inv_1":   ("Y", "A"),
    "sg13g2_inv_2":   ("Y", "A"),
    "sg13g2_inv_4":   ("Y", "A"),
    "sg13g2_nand2_1": ("Y", "A", "B"),
    "sg13g2_nor2_1":  ("Y", "A", "B"),
    "sg13g2_nor3_1":  ("Y", "A", "B", "C"),
    "sg13g2_o21ai_1": ("Y", "A1", "A2", "B1"),
    "sg13g2_a21oi_1": ("Y", "A1", "A2", "B1"),
}
OUTPUTS = {"Q", "QT", "QF", "X", "Y"}
CONTROLS = {RTZ.control, RTO.control}


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: dict = field(compare=False)  # pin -> net
    ring: str = ""
    feedback: str = field(default="", compare=False)   # pin that closes a kit form's state loop


# ----------------------------------------------------------------------------------------
# Acknowledge inverters
# ----------------------------------------------------------------------------------------
# Each acknowledge inverter is the one of INVERTERS that makes the step from the completion
# root's inputs to the enable net shortest: the root's slowest arc into the done net, loaded
# by its pins, DONE_WIRE_FF and the inverter's input, plus the inverter's arc into the
# enable net, loaded by the pins it drives and ENABLE_WIRE_FF. Both are read from the typical
# Liberty at SIZING_TRANSITION_NS on their inputs and taken as the mean of the two waves
# (the root's rise with the inverter's fall, and the reverse). A tie goes to the smaller
# input capacitance, then to the first name. Ports are not counted as loads.
INVERTERS = ("sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4")
SIZING_CORNER = "tt"
SIZING_TRANSITION_NS = 0.033
ENABLE_WIRE_FF = 20.0         # routed: 17 to 21 fF extracted, 2.9 to 16.2 fF in the flow's SPEF
DONE_WIRE_FF = 5.0            # routed: 0.3 to 9.9 fF in the flow's SPEF


@lru_cache(maxsize=4)
def liberty_cells(paths: tuple[Path, ...] | None = None) -> dict[str, libcells.CellTiming]:
    """Pin capacitances and arcs of every cell a ring can place, from the typical Liberty."""
    if paths is None:
        paths = tuple(libcells.libraries(SIZING_CORNER,
                                         REPO / "lib" / f"uvring_{SIZING_CORNER}.lib"))
    return libcells.read_cells(list(paths), set(PINS))


def slowest_arc(timing: libcells.CellTiming, cell: str, output: str,
                load_pf: float) -> tuple[float, float]:
    """Largest rise and fall delay, ns, of CELL's combinational arcs into OUTPUT, but the
    release of a reset or set pin, which is idle while the ring runs."""
    rise, fall = [], []
    for arc in timing.arcs:
        if arc.output != output or arc.kind != "combinational" or arc.related in CONTROLS:
            continue
        where = f"{cell} {arc.related}->{output}"
        for kind, found in (("cell_rise", rise), ("cell_fall", fall)):
            if kind not in arc.tables:
                raise libcells.DelayError(f"{where}: no {kind} table in Liberty")
            found.append(libcells.lookup(arc.tables[kind], SIZING_TRANSITION_NS, load_pf, where))
    if not rise:
        raise libcells.DelayError(f"{cell}: no combinational arc into {output} in Liberty")
    return max(rise), max(fall)


def acknowledge_step(cells: dict, root: str, output: str, done_pf: float, inverter: str,
                     enable_pf: float) -> float:
    """ns from the root's inputs to the enable net, the mean of the two waves."""
    for cell in (root, inverter):
        if cell not in cells:
            raise libcells.DelayError(f"no Liberty of {cell}")
    if "A" not in cells[inverter].capacitance:
        raise libcells.DelayError(f"{inverter}: no capacitance of pin A in Liberty")
    root_rise, root_fall = slowest_arc(cells[root], root, output,
                                       done_pf + cells[inverter].capacitance["A"])
    inverter_rise, inverter_fall = slowest_arc(cells[inverter], inverter, "Y", enable_pf)
    return (root_rise + inverter_fall + root_fall + inverter_rise) / 2


def choose_inverter(cells: dict, root: str, output: str, done_pf: float, enable_pf: float,
                    inverters: tuple[str, ...] = INVERTERS) -> str:
    """The inverter with the shortest acknowledge step, at loads with wire included."""
    steps = {cell: acknowledge_step(cells, root, output, done_pf, cell, enable_pf)
             for cell in inverters}
    return min(inverters, key=lambda cell: (steps[cell], cells[cell].capacitance["A"], cell))


# ----------------------------------------------------------------------------------------
# Builder of one ring
# ----------------------------------------------------------------------------------------
class Builder:
    def __init__(self, ring: Ring, stages: int, word_map, token, cells: dict | None = None):
        self.ring, self.stages, self.map, self.token = ring, stages, word_map, tuple(token)
        self.cells = cells
        self.protocol = ring.protocol
        self.instances: list[Instance] = []

    # nets
    def q(self, stage: int, bit: int, rail: str) -> str:
        if stage == 0:
            return f"{self.ring.port}_Q{rail.upper()}{bit}"
        return f"{self.ring.name}_q{stage}_{rail}{bit}"

    def done(self, stage: int) -> str:
        return f"{self.ring.port}_DONE" if stage == 0 else f"{self.ring.name}_done{stage}"

    def enable(self, stage: int) -> str:
        return f"{self.ring.name}_en{stage}"

    def control(self) -> str:
        return f"{self.ring.port}_{self.protocol.control}"

    def token_port(self) -> str:
        return f"{self.ring.port}_{self.protocol.token}"

    # cells
    def place(self, name: str, cell: str, pins: dict) -> None:
        """Place a cell, or its kit-gate form in the twin (gate instances NAME_gate)."""
        if cell not in PINS or set(pins) != set(PINS[cell]):
            raise RingError(f"{name}: {cell} takes pins {PINS.get(cell)}, given {sorted(pins)}")
        form = KIT_FORMS.get(cell) if self.ring.kit else None
        if form is None:
            self.instances.append(Instance(name, cell, dict(pins), self.ring.name))
            return
        loops = dict(form.feedback)
        for gate in form.gates:
            nets = {pin: pins.get(net, f"{name}_{net.lower()}") for pin, net in gate.pins.items()}
            if set(nets) != set(PINS[gate.cell]):
                raise RingError(f"{form.cell}: {gate.cell} pins {sorted(nets)} differ from "
                                f"{PINS[gate.cell]}")
            self.instances.append(Instance(f"{name}_{gate.name.lower()}", gate.cell, nets,
                                           self.ring.name, loops.get(gate.name, "")))

    def c2(self, name: str, a: str, b: str, q: str) -> None:
        self.place(name, "uv_c2_1", {"A": a, "B": b, "Q": q})

    def gate(self, name: str, a: str, b: str, x: str) -> None:
        self.place(name, self.protocol.gate, {"A": a, "B": b, "X": x})

    # stages
    def registers(self, stage: int, inputs: list[dict]) -> None:
        control, enable = self.control(), self.enable(stage)
        prefix = f"{self.ring.name}_stage{stage}"
        for bit, rails in enumerate(inputs):
            if stage == 0:
                for rail in ("t", "f"):
                    self.place(f"{prefix}_c2{rail}{bit}", self.protocol.stage0,
                               {"A": rails[rail], "B": enable, self.protocol.control: control,
                                "Q": self.q(0, bit, rail)})
            else:
                self.place(f"{prefix}_reg{bit}", self.protocol.register,
                           {"DT": rails["t"], "DF": rails["f"], "EN": enable,
                            self.protocol.control: control,
                            "QT": self.q(stage, bit, "t"), "QF": self.q(stage, bit, "f")})

    def completion(self, stage: int) -> None:
        prefix, net = f"{self.ring.name}_stage{stage}", f"{self.ring.name}_v{stage}_"
        for bit in range(len(self.map)):
            self.gate(f"{prefix}_valid{bit}", self.q(stage, bit, "t"), self.q(stage, bit, "f"),
                      f"{net}{bit}")
        if len(self.map) == 3:
            self.place(f"{prefix}_c3", self.protocol.completion3,
                       {"A": f"{net}0", "B": f"{net}1", "C": f"{net}2",
                        self.protocol.control: self.control(), "Q": self.done(stage)})
            return
        if len(self.map) != wordmap.BITS:
            raise RingError(f"a stage of {len(self.map)} bits has no completion")
        low, high = f"{self.ring.name}_c{stage}_low", f"{self.ring.name}_c{stage}_high"
        self.c2(f"{prefix}_tree_low", f"{net}0", f"{net}1", low)
        self.c2(f"{prefix}_tree_high", f"{net}2", f"{net}3", high)
        self.c2(f"{prefix}_tree_root", low, high, self.done(stage))

    def net_load(self, net: str) -> float:
        """pF of the input pins on NET among the instances placed so far."""
        total = 0.0
        for inst in self.instances:
            for pin, found in inst.pins.items():
                if found == net and pin not in OUTPUTS:
                    if inst.cell not in self.cells:
                        raise libcells.DelayError(f"no Liberty of {inst.cell}")
                    capacitance = self.cells[inst.cell].capacitance.get(pin)
                    if capacitance is None:
                        raise libcells.DelayError(f"{inst.name}: {inst.cell} has no "
                                                  f"capacitance of pin {pin} in Liberty")
                    total += capacitance
        return total

    def driver(self, net: str) -> tuple[Instance, str]:
        for inst in self.instances:
            for pin, found in inst.pins.items():
                if found == net and pin in OUTPUTS:
                    return inst, pin
        raise RingError(f"net {net} has no driver")

    def acknowledge(self, stage: int) -> None:
        """NOT done of STAGE enables the stage before it, once every register is placed."""
        if self.cells is None:
            raise RingError("the acknowledge inverters are sized from Liberty, and none was given")
        before = (stage - 1) % self.stages
        done, enable = self.done(stage), self.enable(before)
        root, output = self.driver(done)
        cell = choose_inverter(self.cells, root.cell, output,
                               self.net_load(done) + DONE_WIRE_FF / 1000.0,
                               self.net_load(enable) + ENABLE_WIRE_FF / 1000.0)
        self.place(f"{self.ring.name}_stage{stage}_ack", cell, {"A": done, "Y": enable})

    def link(self, stage: int) -> list[dict]:
        """The word map from STAGE's outputs to the next stage's inputs: DIMS XORs and wires."""
        after, prefix = (stage + 1) % self.stages, f"{self.ring.name}_link{stage}"
        inputs = []
        for bit, sources in enumerate(self.map):
            if len(sources) == 1:
                inputs.append({rail: self.q(stage, sources[0], rail) for rail in ("t", "f")})
                continue
            if len(sources) != 2:
                raise RingError(f"output bit {bit}: the writer draws XORs of two bits or wires")
            a, b = sources
            minterm = {}
            for va in (0, 1):
                for vb in (0, 1):
                    net = f"{self.ring.name}_x{stage}_{bit}_m{va}{vb}"
                    self.c2(f"{prefix}_xor{bit}_m{va}{vb}", self.q(stage, a, "tf"[1 - va]),
                            self.q(stage, b, "tf"[1 - vb]), net)
                    minterm[va, vb] = net
            rails = {rail: f"{self.ring.name}_d{after}_{rail}{bit}" for rail in ("t", "f")}
            self.gate(f"{prefix}_xor{bit}_true", minterm[0, 1], minterm[1, 0], rails["t"])
            self.gate(f"{prefix}_xor{bit}_false", minterm[0, 0], minterm[1, 1], rails["f"])
            inputs.append(rails)
        return inputs

    def merge_token(self, inputs: list[dict]) -> list[dict]:
        """Stage 0's rails that the token word sets take TOKEN through OR2 (RTZ) or AND2 (RTO)."""
        merged = []
        for bit, rails in enumerate(inputs):
            rail = "t" if self.token[bit] else "f"
            net = f"{self.ring.name}_token_{rail}{bit}"
            self.gate(f"{self.ring.name}_stage0_token_{rail}{bit}", rails[rail],
                      self.token_port(), net)
            merged.append({**rails, rail: net})
        return merged

    def build(self) -> list[Instance]:
        inputs = {}
        for stage in range(self.stages):
            inputs[(stage + 1) % self.stages] = self.link(stage)
        inputs[0] = self.merge_token(inputs[0])
        for stage in range(self.stages):
            self.registers(stage, inputs[stage])
            self.completion(stage)
        for stage in range(self.stages):
            self.acknowledge(stage)
        return self.instances

    def ports(self) -> list[tuple[str, str]]:
        """(direction, name): reset or set and TOKEN in, stage-0 rails and completion out."""
        out = [("input", self.control()), ("input", self.token_port())]
        out += [("output", self.q(0, bit, rail)) for rail in ("t", "f")
                for bit in range(len(self.map))]
        return out + [("output", self.done(0))]


# ----------------------------------------------------------------------------------------
# The block
# ----------------------------------------------------------------------------------------
@dataclass
class Block:
    stages: int
    instances: list[Instance]
    ports: list[tuple[str, str]]
    words: list[tuple[int, ...]]      # stage 0's measured words in the rings of 4-bit stages


def block(stages: int = STAGES, word_map=wordmap.RING_MAP, token=wordmap.TOKEN,
          rings=RINGS, cells: dict | None = None) -> Block:
    measured = wordmap.check(word_map, stages, token)
    cells = liberty_cells() if cells is None else cells
    instances, ports = [], []
    for ring in rings:
        own_map, own_token = ring_map(ring, word_map, token)
        if ring.word_map is not None:
            wordmap.check(own_map, stages, own_token)
        builder = Builder(ring, stages, own_map, own_token, cells)
        instances += builder.build()
        ports += builder.ports()
    check(instances, ports)
    return Block(stages, instances, ports, measured)


def check(instances: list[Instance], ports: list[tuple[str, str]]) -> None:
    """One driver a net, every net read, every input driven, no net named like an instance."""
    names = [inst.name for inst in instances]
    if len(set(names)) != len(names):
        raise RingError("two instances share a name")
    drivers, loads = {}, {}
    for direction, port in ports:
        (drivers if direction == "input" else loads).setdefault(port, []).append("port")
    for inst in instances:
        for pin, net in inst.pins.items():
            side = drivers if pin in OUTPUTS else loads
            side.setdefault(net, []).append(f"{inst.name}.{pin}")
    for net, where in drivers.items():
        if len(where) > 1:
            raise RingError(f"net {net} has {len(where)} drivers: {' '.join(where)}")
        if net not in loads:
            raise RingError(f"net {net} from {where[0]} reaches no port or cell")
    for net, where in loads.items():
        if net not in drivers:
            raise RingError(f"net {net} read by {where[0]} has no driver")
    clash = set(names) & (set(drivers) | set(loads))
    if clash:
        raise RingError(f"net named like an instance: {sorted(clash)[0]}")


# ----------------------------------------------------------------------------------------
# Verilog
# ----------------------------------------------------------------------------------------
def verilog(design: Block, header: list[str]) -> str:
    port_names = {name for _, name in design.ports}
    nets = sorted({net for inst in design.instances for net in inst.pins.values()} - port_names)
    lines = [f"// {line}" for line in header]
    lines += [f"module {TOP} ("]
    lines += [f"  {name}{',' if k < len(design.ports) - 1 else ''}"
              for k, (_, name) in enumerate(design.ports)]
    lines += [");"]
    lines += [f"  {direction} {name};" for direction, name in design.ports]
    lines += [""] + [f"  wire {net};" for net in nets]
    ring = None
    for inst in design.instances:
        if inst.ring != ring:
            ring = inst.ring
            lines += ["", f"  // ring {ring}"]
        pins = ", ".join(f".{pin}({inst.pins[pin]})" for pin in PINS[inst.cell])
        lines.append(f"  {inst.cell} {inst.name} ({pins});")
    lines += ["endmodule", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------------------
# Census
# ----------------------------------------------------------------------------------------
def census(instances) -> dict[str, dict[str, int]]:
    """Instances of each ring by cell type."""
    table: dict[str, dict[str, int]] = {}
    for inst in instances:
        cells = table.setdefault(inst.ring, {})
        cells[inst.cell] = cells.get(inst.cell, 0) + 1
    return table
