# ----------------------------------------------------------------------------------------
# arcs.py  Timing arcs, side states and setup vectors by function
# ----------------------------------------------------------------------------------------
from __future__ import annotations

from collections import deque
from dataclasses import dataclass, replace
from itertools import product
from typing import Callable

RISE, FALL = "rise", "fall"

# State net of a function whose outputs each hold their inverse on the input of the inverter
# that drives them; the deck writer finds that net in the netlist.
DRIVER_INPUT = "driver input"


@dataclass(frozen=True)
class Arc:
    pin: str                          # related pin
    pin_edge: str                     # its edge
    out_edge: str                     # the output's edge
    sides: tuple[dict, ...]           # side states: the other inputs' and outputs' levels
    kind: str = "combinational"       # combinational, clear or preset
    output: str | None = None         # measured output; None names the function's only one

    @property
    def name(self) -> str:
        return f"{self.pin}_{self.pin_edge}" + (f"_{self.output}" if self.output else "")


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
    """A cell's logic. A stored state q is the output's level (0 or 1) where there is one
    output, and a tuple of the outputs' levels, in their order, where there are several."""
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]          # a name alone where there is one output
    next_state: Callable[..., int | tuple]    # next_state(q, **inputs) -> new q
    arcs: tuple[Arc, ...]
    state_net: str | None = None      # net at each output's inverse (X), or DRIVER_INPUT
    races: tuple[Race, ...] = ()
    pulses: tuple[Pulse, ...] = ()
    legal: Callable[..., bool] = lambda **inputs: True
    mirror: tuple[tuple[str, str], ...] = ()  # pins and outputs that the layout's mirror swaps

    def __post_init__(self):
        if isinstance(self.outputs, str):
            object.__setattr__(self, "outputs", (self.outputs,))

    @property
    def output(self) -> str:
        """The only output."""
        if len(self.outputs) != 1:
            raise ArcError(f"a function of {' '.join(self.inputs)} has outputs "
                           f"{' '.join(self.outputs)}, not one")
        return self.outputs[0]

    def measured(self, arc: Arc) -> str:
        """The output that an arc moves."""
        if arc.output is None:
            return self.output
        if arc.output not in self.outputs:
            raise ArcError(f"arc {arc.name} measures {arc.output}, which is no output of "
                           f"{' '.join(self.outputs)}")
        return arc.output


def side_label(side: dict) -> str:
    return " ".join(f"{pin}={level}" for pin, level in side.items())


# ----------------------------------------------------------------------------------------
# Stored states
# ----------------------------------------------------------------------------------------
def stored_values(function: Function) -> list:
    """Every stored state, the outputs low first."""
    if len(function.outputs) == 1:
        return [0, 1]
    return list(product((0, 1), repeat=len(function.outputs)))


def levels_of(function: Function, q) -> dict[str, int]:
    """Each output's level in stored state q."""
    if len(function.outputs) == 1:
        return {function.outputs[0]: q}
    return dict(zip(function.outputs, q))


def state_of(function: Function, levels: dict[str, int]):
    """The stored state that gives each output the level named."""
    values = tuple(levels[output] for output in function.outputs)
    return values[0] if len(values) == 1 else values


def pick(function: Function, q, outputs: tuple[str, ...]):
    """The levels of some outputs in stored state q: a level for one, a tuple for several."""
    levels = levels_of(function, q)
    values = tuple(levels[output] for output in outputs)
    return values[0] if len(values) == 1 else values


def state_label(function: Function, q) -> str:
    return side_label(levels_of(function, q))


def stored(function: Function, q):
    """Stored state q as the measurement files write it: a level, or levels by output."""
    return q if len(function.outputs) == 1 else levels_of(function, q)


def start_label(function: Function, side: dict, q) -> str:
    """A side state with the stored state where the function has several outputs."""
    if len(function.outputs) == 1:
        return side_label(side)
    return side_label({**side, **levels_of(function, q)})


def start_tag(function: Function, side: dict, q) -> str:
    """start_label as a part of a file name."""
    levels = side if len(function.outputs) == 1 else {**side, **levels_of(function, q)}
    return "".join(f"_{pin}{level}" for pin, level in levels.items())


# ----------------------------------------------------------------------------------------
# Next state
# ----------------------------------------------------------------------------------------
def c2(q: int, A: int, B: int) -> int:
    return int(A and B or q and (A or B))


def c2r(q: int, A: int, B: int, RESET_B: int) -> int:
    return int(RESET_B and c2(q, A, B))


def c2s(q: int, A: int, B: int, SET: int) -> int:
    return int(SET or c2(q, A, B))


def c3(q: int, A: int, B: int, C: int) -> int:
    return int(A and B and C or q and (A or B or C))


def c3r(q: int, A: int, B: int, C: int, RESET_B: int) -> int:
    return int(RESET_B and c3(q, A, B, C))


def c3s(q: int, A: int, B: int, C: int, SET: int) -> int:
    return int(SET or c3(q, A, B, C))


def inv(q: int, A: int) -> int:
    return int(not A)


def drreg_r(q: tuple[int, int], DT: int, DF: int, EN: int, RESET_B: int) -> tuple[int, int]:
    return c2r(q[0], DT, EN, RESET_B), c2r(q[1], DF, EN, RESET_B)


def drreg_s(q: tuple[int, int], DT: int, DF: int, EN: int, SET: int) -> tuple[int, int]:
    return c2s(q[0], DT, EN, SET), c2s(q[1], DF, EN, SET)


# Legal dual-rail inputs
def return_to_zero(DT: int, DF: int, **others: int) -> bool:
    return not (DT and DF)


def return_to_one(DT: int, DF: int, **others: int) -> bool:
    return bool(DT or DF)


# ----------------------------------------------------------------------------------------
# Arc tables
# ----------------------------------------------------------------------------------------
def c_arcs(inputs: tuple[str, ...], extra: dict) -> tuple[Arc, ...]:
    """Each data pin of a C-element to Q, both edges, the other data pins at the new level."""
    arcs = []
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        arcs.append(Arc(pin, RISE, RISE, ({**{o: 1 for o in others}, **extra},)))
        arcs.append(Arc(pin, FALL, FALL, ({**{o: 0 for o in others}, **extra},)))
    return tuple(arcs)


def c2_arcs(extra: dict) -> tuple[Arc, ...]:
    return c_arcs(("A", "B"), extra)


def mixed_vectors(inputs: tuple[str, ...]) -> list[dict]:
    """Data vectors that are neither all ones nor all zeros, ones first."""
    found = []
    for levels in product((1, 0), repeat=len(inputs)):
        if 0 < sum(levels) < len(inputs):
            found.append(dict(zip(inputs, levels)))
    return found


def controlled(inputs: tuple[str, ...], control: str, active: int,
               next_state: Callable[..., int]) -> Function:
    """A C-element with a reset (active 0) or set (active 1) pin: the data arcs, the clear
    or preset from every held Q = 1 (Q = 0) state, the release from the state that the data
    pins hold against it, the races of the release against each data pin's storing edge, and
    the least pulse width."""
    release = RISE if active == 0 else FALL
    forcing = FALL if active == 0 else RISE
    storing = FALL if active == 0 else RISE
    agreed = {pin: 1 - active for pin in inputs}           # the data pins against the control
    return Function(
        inputs + (control,), "Q", next_state,
        c_arcs(inputs, {control: 1 - active}) + (
            Arc(control, forcing, forcing,
                (agreed,) + tuple(mixed_vectors(inputs)),
                "clear" if active == 0 else "preset"),
            Arc(control, release, release, (agreed,)),
        ), "X",
        races=tuple(Race(control, release, pin, storing) for pin in inputs),
        pulses=(Pulse(control, "low" if active == 0 else "high"),))


def every_side(function: Function, pin: str, pin_edge: str, output: str,
               out_edge: str) -> tuple[dict, ...]:
    """Side states of every legal held state from which the pin's edge moves the output as
    stated: the other inputs' levels, then the other outputs' stored levels."""
    old_pin = 0 if pin_edge == RISE else 1
    old_out = 0 if out_edge == RISE else 1
    sides = []
    for vector, q in held_states(function):
        levels = levels_of(function, q)
        moved = {**vector, pin: 1 - old_pin}
        if vector[pin] != old_pin or levels[output] != old_out or not function.legal(**moved):
            continue
        if levels_of(function, function.next_state(q, **moved))[output] != 1 - old_out:
            continue
        sides.append({**{name: level for name, level in vector.items() if name != pin},
                      **{name: level for name, level in levels.items() if name != output}})
    return tuple(sides)


def register_bit(next_state: Callable[..., tuple], control: str, active: int,
                 legal: Callable[..., bool]) -> Function:
    """A dual-rail register bit: QT = C(DT, EN), QF = C(DF, EN), control at active forcing
    both outputs to its level. Each arc runs from every legal side state."""
    release = RISE if active == 0 else FALL           # the control's releasing edge
    storing = FALL if active == 0 else RISE           # each data pin's storing edge

    # The two rails are one layout mirrored, so a side state of an arc of QF whose setup
    # mirrors that of its image among the arcs of QT takes the image's figures. The
    # characteriser checks the mirror at one grid point of each such arc.
    bare = Function(("DT", "DF", "EN", control), ("QT", "QF"), next_state, (), DRIVER_INPUT,
                    races=tuple(Race(control, release, pin, storing) for pin in ("DT", "DF", "EN")),
                    pulses=(Pulse(control, "low" if active == 0 else "high"),), legal=legal,
                    mirror=(("DT", "DF"), ("QT", "QF")))
    arcs = []
    for pin, output in (("DT", "QT"), ("DF", "QF"), ("EN", "QT"), ("EN", "QF")):
        for edge in (RISE, FALL):
            arcs.append(Arc(pin, edge, edge, every_side(bare, pin, edge, output, edge),
                            output=output))
    forcing = FALL if active == 0 else RISE
    for edge, kind in ((forcing, "clear" if active == 0 else "preset"), (release, "combinational")):
        for output in bare.outputs:
            arcs.append(Arc(control, edge, edge, every_side(bare, control, edge, output, edge),
                            kind, output))
    return replace(bare, arcs=tuple(arcs))


FUNCTIONS: dict[str, Function] = {
    "C2": Function(("A", "B"), "Q", c2, c2_arcs({}), "X"),
    "C2R": controlled(("A", "B"), "RESET_B", 0, c2r),
    "C2S": controlled(("A", "B"), "SET", 1, c2s),
    "C3R": controlled(("A", "B", "C"), "RESET_B", 0, c3r),
    "C3S": controlled(("A", "B", "C"), "SET", 1, c3s),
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


# ----------------------------------------------------------------------------------------
# Mirror images
# ----------------------------------------------------------------------------------------
def mirror_name(function: Function, name: str) -> str:
    for a, b in function.mirror:
        if name == a:
            return b
        if name == b:
            return a
    return name


def mirror_levels(function: Function, levels: dict) -> dict:
    """Levels by name with the mirrored names, in the order of the function's inputs and
    outputs."""
    moved = {mirror_name(function, name): level for name, level in levels.items()}
    order = function.inputs + function.outputs
    return {name: moved[name] for name in sorted(moved, key=order.index)}


def mirror_source(function: Function, arc: Arc) -> Arc | None:
    """The earlier arc whose mirror image arc is, or None: arc then takes that arc's figures
    at each of its side states' mirror images."""
    if not function.mirror:
        return None
    output = function.measured(arc)
    for earlier in function.arcs:
        if earlier is arc:
            return None
        if (mirror_name(function, earlier.pin) == arc.pin
                and mirror_name(function, function.measured(earlier)) == output
                and (earlier.pin_edge, earlier.out_edge, earlier.kind)
                == (arc.pin_edge, arc.out_edge, arc.kind)):
            images = [mirror_levels(function, side) for side in arc.sides]
            missing = [side_label(s) for s in images if s not in earlier.sides]
            if missing:
                raise ArcError(f"arc {arc.name} mirrors {earlier.name}, which lacks side "
                               f"states {', '.join(missing)}")
            return earlier
    raise ArcError(f"arc {arc.name} is not among the arcs of its function")


def vectors(function: Function):
    """Every legal input vector."""
    for levels in product((0, 1), repeat=len(function.inputs)):
        vector = dict(zip(function.inputs, levels))
        if function.legal(**vector):
            yield vector


def held_states(function: Function) -> list[tuple[dict, int | tuple]]:
    """Every legal input vector with each stored state that it holds."""
    return [(v, q) for v in vectors(function) for q in stored_values(function)
            if function.next_state(q, **v) == q]


def setup_sequence(function: Function, target: dict, q) -> list[dict]:
    """Legal input vectors from a vector that sets the outputs whatever they held, to target
    holding stored state q.

    One input changes a step; the outputs never move on the way (breadth first, inputs in
    their declared order). A state that no legal vector sets (QT = QF = 1 of a return-to-zero
    register bit) is reached through states that move, by the shortest such path."""
    path = held_path(function, target, q)
    if path is None:
        path = moving_path(function, target, q)
    if path is None:
        raise ArcError(f"no input sequence reaches {side_label(target)} holding "
                       f"{state_label(function, q)}")

    # An output that moves on the last step is still settling a period later at ss and 40 fF
    # (QF of uv_drreg_r_1 at 90% of VDD), so the target is held one period more.
    if len(path) > 1 and state_after(function, path) != state_after(function, path[:-1]):
        path.append(dict(path[-1]))
    return path


def state_after(function: Function, path: list[dict]):
    """The stored state after a path that starts at a vector that sets it."""
    q = forced(function, path[0])
    for vector in path[1:]:
        q = function.next_state(q, **vector)
    return q


def forced(function: Function, vector: dict):
    """The stored state that vector sets whatever was stored, or None."""
    found = {function.next_state(q, **vector) for q in stored_values(function)}
    return found.pop() if len(found) == 1 else None


def held_path(function: Function, target: dict, q) -> list[dict] | None:
    starts = [v for v in vectors(function) if forced(function, v) == q]
    queue = deque((v, [v]) for v in starts)
    seen = {tuple(v.values()) for v in starts}
    while queue:
        vector, path = queue.popleft()
        if vector == target:
            return path
        for pin in function.inputs:
            step = {**vector, pin: 1 - vector[pin]}
            key = tuple(step.values())
            if key in seen or not function.legal(**step) or function.next_state(q, **step) != q:
                continue
            seen.add(key)
            queue.append((step, path + [step]))
    return None


def moving_path(function: Function, target: dict, q) -> list[dict] | None:
    starts = [(v, forced(function, v)) for v in vectors(function)]
    starts = [(v, s) for v, s in starts if s is not None]
    queue = deque((v, s, [v]) for v, s in starts)
    seen = {(tuple(v.values()), s) for v, s in starts}
    while queue:
        vector, state, path = queue.popleft()
        if vector == target and state == q:
            return path
        for pin in function.inputs:
            step = {**vector, pin: 1 - vector[pin]}
            if not function.legal(**step):
                continue
            after = function.next_state(state, **step)
            key = (tuple(step.values()), after)
            if key in seen:
                continue
            seen.add(key)
            queue.append((step, after, path + [step]))
    return None


def arc_start(function: Function, arc: Arc, side: dict) -> tuple[dict, object]:
    """The input vector and stored state before the arc's edge."""
    output = function.measured(arc)
    others = tuple(o for o in function.outputs if o != output)
    old_q = 0 if arc.out_edge == RISE else 1
    old_pin = 0 if arc.pin_edge == RISE else 1
    start = {pin: side.get(pin, old_pin if pin == arc.pin else None) for pin in function.inputs}
    if (None in start.values() or set(side) - set(function.inputs) - set(others)
            or arc.pin in side or any(o not in side for o in others)):
        raise ArcError(f"side state {side_label(side)} does not fit {arc.pin} of "
                       f"{' '.join(function.inputs + others)}")
    return start, state_of(function, {output: old_q, **{o: side[o] for o in others}})


def arc_sequence(function: Function, arc: Arc, side: dict) -> list[dict]:
    """Setup vectors to the arc's start state, then the measured vector (the last)."""
    output = function.measured(arc)
    start, q = arc_start(function, arc, side)
    old_q = 0 if arc.out_edge == RISE else 1
    measured = {**start, arc.pin: 1 - start[arc.pin]}
    for vector in (start, measured):
        if not function.legal(**vector):
            raise ArcError(f"{side_label(vector)} is no legal input vector")
    path = setup_sequence(function, start, q)
    if levels_of(function, function.next_state(q, **measured))[output] != 1 - old_q:
        raise ArcError(f"{arc.pin} {arc.pin_edge} from {side_label(start)} leaves "
                       f"{output} at {old_q}")
    return path + [measured]


def held_sequence(function: Function, arc: Arc, side: dict) -> list[dict]:
    """The arc's start vector, held from its DC operating point, then the measured vector."""
    return arc_sequence(function, arc, side)[-2:]


def starts_held(function: Function, arc: Arc, side: dict) -> bool:
    """Whether the arc's setup is its start vector alone: that vector sets the stored state
    whatever was held, so that the setup starts from the held state's operating point."""
    return len(arc_sequence(function, arc, side)) == 2


def arc_levels(function: Function, arc: Arc, side: dict) -> tuple[dict, dict]:
    """Every output's level before and after the arc's edge."""
    start, q = arc_start(function, arc, side)
    measured = {**start, arc.pin: 1 - start[arc.pin]}
    return levels_of(function, q), levels_of(function, function.next_state(q, **measured))


# ----------------------------------------------------------------------------------------
# States for pin capacitance, input energy, races and pulses
# ----------------------------------------------------------------------------------------
def still_states(function: Function, pin: str) -> list[tuple[dict, object]]:
    """Side states and stored states in which pin may take either level, the outputs still.

    The side state holds every input but pin; the list follows vectors() with the outputs low
    first."""
    found = []
    for vector in vectors(function):
        if vector[pin] != 0:
            continue
        high = {**vector, pin: 1}
        if not function.legal(**high):
            continue
        side = {name: level for name, level in vector.items() if name != pin}
        for q in stored_values(function):
            if function.next_state(q, **vector) == q and function.next_state(q, **high) == q:
                found.append((side, q))
    return found


@dataclass(frozen=True)
class Start:
    side: dict                        # the inputs other than the pins that move
    vector: dict                      # every input before the first edge
    q: object                         # stored state before the first edge
    q_pin_first: object               # stored state when the pin's edge comes well first
    q_related_first: object           # stored state when the related edge comes well first
    outputs: tuple[str, ...] = ()     # the outputs whose stored level the order decides


def race_starts(function: Function, race: Race) -> list[Start]:
    """Held states in which the order of the two edges decides a stored output."""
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
        for q in stored_values(function):
            if function.next_state(q, **vector) != q:
                continue
            first = function.next_state(function.next_state(q, **pin_moved), **both)
            second = function.next_state(function.next_state(q, **related_moved), **both)
            if first != second:
                decided = changed(function, first, second)
                found.append(Start(side, vector, q, first, second, decided))
    return found


def changed(function: Function, before, after) -> tuple[str, ...]:
    """The outputs whose levels differ between two stored states."""
    old, new = levels_of(function, before), levels_of(function, after)
    return tuple(output for output in function.outputs if old[output] != new[output])


def pulse_starts(function: Function, pulse: Pulse) -> list[tuple[dict, dict, object, object]]:
    """Held states in which a pulse of the pin changes a stored output for good.

    Each as (side state, input vector, stored state, stored state after the pulse)."""
    idle = 0 if pulse.level == "high" else 1
    found = []
    for vector in vectors(function):
        if vector[pulse.pin] != idle:
            continue
        active = {**vector, pulse.pin: 1 - idle}
        if not function.legal(**active):
            continue
        side = {n: v for n, v in vector.items() if n != pulse.pin}
        for q in stored_values(function):
            if function.next_state(q, **vector) != q:
                continue
            after = function.next_state(function.next_state(q, **active), **vector)
            if after != q:
                found.append((side, vector, q, after))
    return found


# ----------------------------------------------------------------------------------------
# Register bits
# ----------------------------------------------------------------------------------------
FUNCTIONS["DRREG_R"] = register_bit(drreg_r, "RESET_B", 0, return_to_zero)
FUNCTIONS["DRREG_S"] = register_bit(drreg_s, "SET", 1, return_to_one)
