# ----------------------------------------------------------------------------------------
# model.py  Timed event model of a ring netlist
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import heapq
import random

from . import wordmap
from .rings import OUTPUTS, Instance


class ModelError(RuntimeError):
    """A netlist the model can't evaluate, or a run that hit its event limit."""


def majority(a: int, b: int, q: int) -> int:
    return (a & b) | (q & (a | b))


def c3(a: int, b: int, c: int, q: int) -> int:
    return (a & b & c) | (q & (a | b | c))


# Next output levels of each cell from its pins' present levels (outputs included: a
# C-element's own Q is its state).
FUNCTIONS = {
    "uv_c2_1":        lambda p: {"Q": majority(p["A"], p["B"], p["Q"])},
    "uv_c2r_1":       lambda p: {"Q": majority(p["A"], p["B"], p["Q"]) & p["RESET_B"]},
    "uv_c2s_1":       lambda p: {"Q": majority(p["A"], p["B"], p["Q"]) | p["SET"]},
    "uv_c3r_1":       lambda p: {"Q": c3(p["A"], p["B"], p["C"], p["Q"]) & p["RESET_B"]},
    "uv_c3s_1":       lambda p: {"Q": c3(p["A"], p["B"], p["C"], p["Q"]) | p["SET"]},
    "uv_drreg_r_1":   lambda p: {"QT": majority(p["DT"], p["EN"], p["QT"]) & p["RESET_B"],
                                 "QF": majority(p["DF"], p["EN"], p["QF"]) & p["RESET_B"]},
    "uv_drreg_s_1":   lambda p: {"QT": majority(p["DT"], p["EN"], p["QT"]) | p["SET"],
                                 "QF": majority(p["DF"], p["EN"], p["QF"]) | p["SET"]},
    "sg13g2_or2_1":   lambda p: {"X": p["A"] | p["B"]},
    "sg13g2_and2_1":  lambda p: {"X": p["A"] & p["B"]},
    "sg13g2_inv_1":   lambda p: {"Y": 1 - p["A"]},
    "sg13g2_inv_2":   lambda p: {"Y": 1 - p["A"]},
    "sg13g2_inv_4":   lambda p: {"Y": 1 - p["A"]},
    "sg13g2_nand2_1": lambda p: {"Y": 1 - (p["A"] & p["B"])},
    "sg13g2_nor2_1":  lambda p: {"Y": 1 - (p["A"] | p["B"])},
    "sg13g2_nor3_1":  lambda p: {"Y": 1 - (p["A"] | p["B"] | p["C"])},
    "sg13g2_o21ai_1": lambda p: {"Y": 1 - ((p["A1"] | p["A2"]) & p["B1"])},
    "sg13g2_a21oi_1": lambda p: {"Y": 1 - ((p["A1"] & p["A2"]) | p["B1"])},
}


class Model:
    """Inertial-delay event model: each instance's output follows its function after a delay
    drawn once per instance from [low, high) with a fixed seed."""

    def __init__(self, instances: list[Instance], seed: int = 1, low: float = 1.0,
                 high: float = 2.0):
        unknown = sorted({inst.cell for inst in instances} - set(FUNCTIONS))
        if unknown:
            raise ModelError(f"no function for {unknown[0]}")
        draw = random.Random(seed)
        self.instances = instances
        self.delay = {inst.name: draw.uniform(low, high) for inst in instances}
        self.readers: dict[str, list[Instance]] = {}
        for inst in instances:
            for pin, net in inst.pins.items():
                if pin not in OUTPUTS:
                    self.readers.setdefault(net, []).append(inst)
        self.level = {net: 0 for inst in instances for net in inst.pins.values()}
        self.now = 0.0
        self.queue: list = []
        self.pending: dict[tuple[str, str], tuple[float, int]] = {}
        self.order = 0
        self.hooks: dict[str, object] = {}     # net -> call(time, level) at each change
        for inst in instances:
            self.evaluate(inst)

    def evaluate(self, inst: Instance) -> None:
        levels = {pin: self.level[net] for pin, net in inst.pins.items()}
        for pin, value in FUNCTIONS[inst.cell](levels).items():
            net, key = inst.pins[pin], (inst.name, pin)
            if value == self.level[net]:
                self.pending.pop(key, None)
            elif self.pending.get(key, (None, None))[1] != value:
                due = self.now + self.delay[inst.name]
                self.pending[key] = (due, value)
                self.order += 1
                heapq.heappush(self.queue, (due, self.order, key, net, value))

    def change(self, net: str, value: int) -> None:
        if self.level.get(net) == value:
            return
        self.level[net] = value
        if net in self.hooks:
            self.hooks[net](self.now, value)
        for inst in self.readers.get(net, []):
            self.evaluate(inst)

    def run(self, until: float, limit: int = 1_000_000) -> None:
        """Process events up to time UNTIL; ModelError past LIMIT events."""
        count = 0
        while self.queue and self.queue[0][0] <= until:
            due, _, key, net, value = heapq.heappop(self.queue)
            if self.pending.get(key) != (due, value):
                continue
            del self.pending[key]
            self.now = due
            self.change(net, value)
            count += 1
            if count > limit:
                raise ModelError(f"more than {limit} events before t = {until}")
        self.now = until



# ----------------------------------------------------------------------------------------
# A ring run
# ----------------------------------------------------------------------------------------
def stage0_word(model: Model, port: str, spacer: int, bits: int) -> tuple | None:
    """Stage 0's word from its rails, None where a bit is not one rail away from the spacer."""
    return wordmap.code_word(spacer, [model.level[f"{port}_QT{bit}"] for bit in range(bits)],
                             [model.level[f"{port}_QF{bit}"] for bit in range(bits)])


def run_ring(instances: list[Instance], ring, bits: int, words: int, seed: int = 1,
             step: float = 100.0, limit: int = 1_000_000) -> list[tuple | None]:
    """Reset, pulse TOKEN, and return stage 0's word at each of the first WORDS completions of
    data (DONE leaving the spacer's level)."""
    protocol, port = ring.protocol, ring.port
    model = Model(instances, seed=seed)
    control, token = f"{port}_{protocol.control}", f"{port}_{protocol.token}"
    active = 0 if protocol.control == "RESET_B" else 1
    idle_token = protocol.spacer
    model.change(control, active)
    model.change(token, idle_token)
    model.run(step, limit)
    model.change(control, 1 - active)
    model.run(2 * step, limit)
    done = f"{port}_DONE"
    data_level = 1 - protocol.spacer           # validity: OR2 of the rails in RTZ, AND2 in RTO
    seen: list[tuple | None] = []

    def completed(time: float, level: int) -> None:
        if level == data_level:
            seen.append(stage0_word(model, port, protocol.spacer, bits))

    model.hooks[done] = completed
    model.change(token, 1 - idle_token)
    time, stop = 2 * step, 2 * step + step * 10 * (words + 1) * bits
    while len(seen) < words:
        time += step
        if time > stop:
            raise ModelError(f"ring {ring.name} stopped after {len(seen)} words")
        if time >= 4 * step:
            model.change(token, idle_token)
        model.run(time, limit)
    return seen[:words]
