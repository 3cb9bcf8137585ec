# ----------------------------------------------------------------------------------------
# arcs.py  Timing arcs, side states and setup vectors by function
# ----------------------------------------------------------------------------------------
from __future__ import annotations

from collections import deque
from dataclasses import dataclass
from itertools import product
from typing import Callable

RISE, FALL = "rise", "fall"


@dataclass(frozen=True)
class Arc:
    pin: str                          # related pin
    pin_edge: str                     # its edge
    out_edge: str                     # the output's edge
    sides: tuple[dict, ...]           # side states: the other inputs' levels
    kind: str = "combinational"       # combinational, clear or preset

    @property
    def name(self) -> str:
        return f"{self.pin}_{self.pin_edge}"


@dataclass(frozen=True)
class Race:
    pin: str                          # asynchronous pin: recovery and removal
    pin_edge: str                     # its releasing edge
    related_pin: str                  # data pin
    related_edge: str                 # its storing edge

    @property
    def name(self) -> str:
        return f"{self.pin}_{self.pin_edge}_{self.related_pin}_{self.related_edge}"


@dataclass(frozen=True)
class Pulse:
    pin: str                          # pin with a least pulse width
    level: str                        # high or low

    @property
    def name(self) -> str:
        return f"{self.pin}_{self.level}"


@dataclass(frozen=True)
class Function:
    inputs: tuple[str, ...]
    output: str
    next_state: Callable[..., int]    # next_state(q, **inputs) -> new q
    arcs: tuple[Arc, ...]
    state_net: str | None = None      # internal net at the inverse of the output (X)
    races: tuple[Race, ...] = ()
    pulses: tuple[Pulse, ...] = ()
    legal: Callable[..., bool] = lambda **inputs: True


def side_label(side: dict) -> str:
    return " ".join(f"{pin}={level}" for pin, level in side.items())


# ----------------------------------------------------------------------------------------
# Next state
# ----------------------------------------------------------------------------------------
def c2(q: int, A: int, B: int) -> int:
    return int(A and B or q and (A or B))


def c2r(q: int, A: int, B: int, RESET_B: int) -> int:
    return int(RESET_B and c2(q, A, B))


def c2s(q: int, A: int, B: int, SET: int) -> int:
    return int(SET or c2(q, A, B))


def inv(q: int, A: int) -> int:
    return int(not A)


# ----------------------------------------------------------------------------------------
# Arc tables
# ----------------------------------------------------------------------------------------
def c2_arcs(extra: dict) -> tuple[Arc, ...]:
    return (
        Arc("A", RISE, RISE, ({"B": 1, **extra},)),
        Arc("A", FALL, FALL, ({"B": 0, **extra},)),
        Arc("B", RISE, RISE, ({"A": 1, **extra},)),
        Arc("B", FALL, FALL, ({"A": 0, **extra},)),
    )


FUNCTIONS: dict[str, Function] = {
    "C2": Function(("A", "B"), "Q", c2, c2_arcs({}), "X"),
    "C2R": Function(("A", "B", "RESET_B"), "Q", c2r, c2_arcs({"RESET_B": 1}) + (
        Arc("RESET_B", FALL, FALL,
            ({"A": 1, "B": 1}, {"A": 1, "B": 0}, {"A": 0, "B": 1}), "clear"),
        Arc("RESET_B", RISE, RISE, ({"A": 1, "B": 1},)),
    ), "X",
        races=(Race("RESET_B", RISE, "A", FALL), Race("RESET_B", RISE, "B", FALL)),
        pulses=(Pulse("RESET_B", "low"),)),
    "C2S": Function(("A", "B", "SET"), "Q", c2s, c2_arcs({"SET": 0}) + (
        Arc("SET", RISE, RISE,
            ({"A": 0, "B": 0}, {"A": 1, "B": 0}, {"A": 0, "B": 1}), "preset"),
        Arc("SET", FALL, FALL, ({"A": 0, "B": 0},)),
    ), "X",
        races=(Race("SET", FALL, "A", RISE), Race("SET", FALL, "B", RISE)),
        pulses=(Pulse("SET", "high"),)),
    "INV": Function(("A",), "Y", inv, (
        Arc("A", RISE, FALL, ({},)),
        Arc("A", FALL, RISE, ({},)),
    )),
}


# ----------------------------------------------------------------------------------------
# States and setup vectors
# ----------------------------------------------------------------------------------------
class ArcError(ValueError):
    """An arc that the function cannot start or that does not move the output as stated."""


def vectors(function: Function):
    """Every legal input vector."""
    for levels in product((0, 1), repeat=len(function.inputs)):
        vector = dict(zip(function.inputs, levels))
        if function.legal(**vector):
            yield vector


def held_states(function: Function) -> list[tuple[dict, int]]:
    """Every input vector with each output value that it holds."""
    return [(v, q) for v in vectors(function) for q in (0, 1) if function.next_state(q, **v) == q]


def setup_sequence(function: Function, target: dict, q: int) -> list[dict]:
    """Input vectors from a vector that sets the output whatever it held, to target holding q.

    One input changes a step; the output never moves on the way (breadth first, inputs in
    their declared order)."""
    starts = [v for v in vectors(function)
              if function.next_state(0, **v) == function.next_state(1, **v) == q]
    queue = deque((v, [v]) for v in starts)
    seen = {tuple(v.values()) for v in starts}
    while queue:
        vector, path = queue.popleft()
        if vector == target:
            return path
        for pin in function.inputs:
            step = {**vector, pin: 1 - vector[pin]}
            key = tuple(step.values())
            if key in seen or function.next_state(q, **step) != q:
                continue
            seen.add(key)
            queue.append((step, path + [step]))
    raise ArcError(f"no input sequence reaches {side_label(target)} holding "
                   f"{function.output} = {q}")


def arc_sequence(function: Function, arc: Arc, side: dict) -> list[dict]:
    """Setup vectors to the arc's start state, then the measured vector (the last)."""
    old_q = 0 if arc.out_edge == RISE else 1
    old_pin = 0 if arc.pin_edge == RISE else 1
    start = {pin: side.get(pin, old_pin if pin == arc.pin else None) for pin in function.inputs}
    if None in start.values() or set(side) - set(function.inputs) or arc.pin in side:
        raise ArcError(f"side state {side_label(side)} does not fit {arc.pin} of "
                       f"{' '.join(function.inputs)}")
    path = setup_sequence(function, start, old_q)
    measured = {**start, arc.pin: 1 - old_pin}
    if function.next_state(old_q, **measured) != 1 - old_q:
        raise ArcError(f"{arc.pin} {arc.pin_edge} from {side_label(start)} leaves "
                       f"{function.output} at {old_q}")
    return path + [measured]


# ----------------------------------------------------------------------------------------
# States for pin capacitance, input energy, races and pulses
# ----------------------------------------------------------------------------------------
def still_states(function: Function, pin: str) -> list[tuple[dict, int]]:
    """Side states and stored outputs in which pin may take either level, the output still.

    The side state holds every input but pin; the list follows vectors() with q = 0 first."""
    found = []
    for vector in vectors(function):
        if vector[pin] != 0:
            continue
        high = {**vector, pin: 1}
        if not function.legal(**high):
            continue
        side = {name: level for name, level in vector.items() if name != pin}
        for q in (0, 1):
            if function.next_state(q, **vector) == q and function.next_state(q, **high) == q:
                found.append((side, q))
    return found


@dataclass(frozen=True)
class Start:
    side: dict                        # the inputs other than the pins that move
    vector: dict                      # every input before the first edge
    q: int                            # stored output before the first edge
    q_pin_first: int                  # output when the pin's edge comes well first
    q_related_first: int              # output when the related edge comes well first


def race_starts(function: Function, race: Race) -> list[Start]:
    """Held states in which the order of the two edges decides the stored output."""
    old_pin = 0 if race.pin_edge == RISE else 1
    old_related = 0 if race.related_edge == RISE else 1
    found = []
    for vector in vectors(function):
        if vector[race.pin] != old_pin or vector[race.related_pin] != old_related:
            continue
        pin_moved = {**vector, race.pin: 1 - old_pin}
        related_moved = {**vector, race.related_pin: 1 - old_related}
        both = {**pin_moved, race.related_pin: 1 - old_related}
        if not all(function.legal(**v) for v in (pin_moved, related_moved, both)):
            continue
        side = {n: v for n, v in vector.items() if n not in (race.pin, race.related_pin)}
        for q in (0, 1):
            if function.next_state(q, **vector) != q:
                continue
            first = function.next_state(function.next_state(q, **pin_moved), **both)
            second = function.next_state(function.next_state(q, **related_moved), **both)
            if first != second:
                found.append(Start(side, vector, q, first, second))
    return found


def pulse_starts(function: Function, pulse: Pulse) -> list[tuple[dict, dict, int, int]]:
    """Held states in which a pulse of the pin changes the stored output for good.

    Each as (side state, input vector, stored output, output after the pulse)."""
    idle = 0 if pulse.level == "high" else 1
    found = []
    for vector in vectors(function):
        if vector[pulse.pin] != idle:
            continue
        active = {**vector, pulse.pin: 1 - idle}
        if not function.legal(**active):
            continue
        side = {n: v for n, v in vector.items() if n != pulse.pin}
        for q in (0, 1):
            if function.next_state(q, **vector) != q:
                continue
            after = function.next_state(function.next_state(q, **active), **vector)
            if after != q:
                found.append((side, vector, q, after))
    return found
