# ----------------------------------------------------------------------------------------
# cycle.py  Worst stage and limiting cycle of a ring from its trace
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import bisect
from dataclasses import dataclass, field
from functools import lru_cache
from itertools import product

from ..ring import rings, wordmap
from ..ring.model import FUNCTIONS
from ..ring.rings import OUTPUTS, PINS, Builder, Instance, Ring

EVENT_LIMIT = 200_000         # level changes a trace may hold
WINDOW      = wordmap.MEASURED                    # revolutions a closed walk spans
LAST        = wordmap.DROPPED + wordmap.MEASURED  # stage 0's last measured data wave
EARLIEST    = 1               # first data wave a walk may start from (0 is the token word)
MODEL_SLACK = 1e-9            # ns, the comparison margin of a trace with no time step

# Gate classes, each a cell role and, for a register, the pin its edge came in on
MINTERM     = "minterm C2"
DIMS        = "DIMS gate"
TOKEN       = "token gate"
DATA_ARC    = "register data arc"
VALIDITY    = "validity gate"
TREE        = "tree C2"
ACKNOWLEDGE = "acknowledge inverter"
EN_ARC      = "register EN arc"
FORWARD_CLASSES  = (MINTERM, DIMS, TOKEN, DATA_ARC)
BACKWARD_CLASSES = (VALIDITY, TREE, ACKNOWLEDGE, EN_ARC)
CLASS_OF = {"minterm": MINTERM, "dims": DIMS, "token": TOKEN, "validity": VALIDITY,
            "tree": TREE, "acknowledge": ACKNOWLEDGE}

# Cycle classes
PAIR_LOOP   = "pair loop"
TOKEN_TRIP  = "token trip"
BUBBLE_TRIP = "bubble trip"
MIXED       = "mixed cycle"

DATA, SPACER = "data", "spacer"


class CycleError(ValueError):
    """A trace that can't be read as a run of its ring: missing, garbled or too long."""


# ----------------------------------------------------------------------------------------
# The ring's cells and their roles, from the writer
# ----------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Role:
    kind: str                 # register, minterm, dims, token, validity, tree, acknowledge
    stage: int                # the cell's stage; a link's gates: the stage the link leaves


@dataclass
class Structure:
    ring: Ring
    stages: int
    instances: list[Instance]           # the written cells, the twin's before its kit-gate forms
    roles: dict[str, Role]
    bits: dict[str, tuple[int, int]]    # register output net -> (stage, bit)
    enables: dict[str, int]             # EN net -> its stage
    done: str                           # stage 0's completion
    token: str                          # TOKEN port
    control: str                        # reset or set port


def structure(ring: Ring, stages: int) -> Structure:
    """The ring's cells as the writer names them, each with its role and stage. The twin's
    cells are taken whole (its kit-gate forms have the same outer nets)."""
    builder = Builder(Ring(ring.name, ring.protocol), stages, wordmap.RING_MAP, wordmap.TOKEN,
                      rings.liberty_cells())
    instances = builder.build()
    bits = {builder.q(k, bit, rail): (k, bit)
            for k in range(stages) for bit in range(wordmap.BITS) for rail in "tf"}
    enables = {builder.enable(k): k for k in range(stages)}
    control, token = builder.control(), builder.token_port()
    driver = {net: inst.name for inst in instances
              for pin, net in inst.pins.items() if pin in OUTPUTS}
    roles: dict[str, Role] = {}
    pending = []
    for inst in instances:
        outs = [net for pin, net in inst.pins.items() if pin in OUTPUTS]
        ins = [net for pin, net in inst.pins.items() if pin not in OUTPUTS and net != control]
        if any(net in bits for net in outs):
            roles[inst.name] = Role("register", bits[outs[0]][0])
        elif any(net in enables for net in outs):
            roles[inst.name] = Role("acknowledge", (enables[outs[0]] + 1) % stages)
        elif token in ins:
            roles[inst.name] = Role("token", stages - 1)
        elif ins and all(net in bits for net in ins):
            places = {bits[net] for net in ins}
            stage = {k for k, _ in places}
            if len(stage) != 1:
                raise CycleError(f"{inst.name} reads register outputs of two stages")
            kind = "validity" if len({bit for _, bit in places}) == 1 else "minterm"
            roles[inst.name] = Role(kind, stage.pop())
        else:
            pending.append((inst, ins))

    # trees read validity gates or trees, DIMS gates read minterms
    while pending:
        rest = []
        for inst, ins in pending:
            sources = [roles.get(driver.get(net, ""), None) for net in ins]
            if None in sources:
                rest.append((inst, ins))
                continue
            kinds, stage = {r.kind for r in sources}, {r.stage for r in sources}
            if len(stage) == 1 and kinds <= {"validity", "tree"}:
                roles[inst.name] = Role("tree", stage.pop())
            elif len(stage) == 1 and kinds == {"minterm"}:
                roles[inst.name] = Role("dims", stage.pop())
            else:
                raise CycleError(f"{inst.name}: no role from inputs of {sorted(kinds)}")
        if len(rest) == len(pending):
            raise CycleError(f"{rest[0][0].name}: no role; its inputs come from no placed cell")
        pending = rest
    return Structure(ring, stages, instances, roles, bits, enables, builder.done(0), token,
                     control)


@lru_cache(maxsize=None)
def depends(cell: str) -> dict[str, dict[str, int]]:
    """Output pin -> {input pin: 1 where the input rising can raise the output, 0 where it can
    lower it}, found through the event model's function of the cell. Every cell of the rings
    is unate in each input; CycleError otherwise."""
    pins = PINS[cell]
    inputs = [p for p in pins if p not in OUTPUTS]
    found: dict[str, dict[str, set[int]]] = {p: {} for p in pins if p in OUTPUTS}
    for levels in product((0, 1), repeat=len(pins)):
        state = dict(zip(pins, levels))
        base = FUNCTIONS[cell](state)
        for pin in inputs:
            if state[pin]:
                continue
            raised = FUNCTIONS[cell]({**state, pin: 1})
            for out, senses in found.items():
                if raised[out] != base[out]:
                    senses.setdefault(pin, set()).add(raised[out])
    out_senses = {}
    for out, senses in found.items():
        if any(len(s) != 1 for s in senses.values()):
            raise CycleError(f"{cell} {out}: an input that both raises and lowers it")
        out_senses[out] = {pin: s.pop() for pin, s in senses.items()}
    return out_senses


# ----------------------------------------------------------------------------------------
# Trace and event graph
# ----------------------------------------------------------------------------------------
@dataclass
class Trace:
    ring: Ring
    stages: int
    changes: dict[str, list[tuple[float, str]]]   # net -> (time ns, level 0 1 x z), in time order
    resolution: float = 0.0                        # ns, the trace's time step; 0 for the model


@dataclass
class Event:
    time: float
    net: str
    level: int
    delay: float = 0.0                             # from the last-arriving input
    inputs: list[tuple[int, tuple, str]] = field(default_factory=list)  # (event, arc, class)


def levels_of(trace: Trace, net: str) -> list[tuple[float, str]]:
    """A net's level changes, repeats dropped; CycleError where the times go back."""
    out: list[tuple[float, str]] = []
    for time, level in trace.changes[net]:
        level = str(level).lower()
        if out and time < out[-1][0]:
            raise CycleError(f"{trace.ring.name}: net {net} goes back in time at {time} ns")
        if not out or out[-1][1] != level:
            out.append((time, level))
    return out


def token_time(trace: Trace, shape: Structure) -> float:
    active, idle = str(1 - trace.ring.protocol.spacer), str(trace.ring.protocol.spacer)
    changes = levels_of(trace, shape.token)
    for (_, before), (time, level) in zip(changes, changes[1:]):
        if before == idle and level == active:
            return time
    raise CycleError(f"{trace.ring.name}: {shape.token} is never pulsed in the trace")


def events(trace: Trace, shape: Structure, start: float) -> list[Event]:
    """Every level change from START on, each with its gate's delay from its last-arriving
    input and an edge from each input whose last move since the output last moved was
    towards the output's new level. Each change must be its cell's function of the pins'
    levels at that last-arriving input; CycleError otherwise."""
    series = {net: levels_of(trace, net) for net in {n for inst in shape.instances
                                                      for n in inst.pins.values()}}
    times = {net: [t for t, _ in changes] for net, changes in series.items()}
    driven = {}
    for inst in shape.instances:
        for pin, net in inst.pins.items():
            if pin in OUTPUTS:
                driven[net] = (inst, pin)

    # events in time order; outputs after inputs at equal times
    found: list[Event] = []
    for net, changes in series.items():
        for k, (time, level) in enumerate(changes):
            if time < start or k == 0:
                continue
            if level not in ("0", "1"):
                raise CycleError(f"{trace.ring.name}: net {net} is {level} at {time} ns")
            found.append(Event(time, net, int(level)))
    found.sort(key=lambda e: (e.time, e.net in driven, e.net))
    index = {(e.net, e.time): k for k, e in enumerate(found)}

    for event in found:
        if event.net not in driven:
            continue                                   # a port
        inst, out = driven[event.net]
        role = shape.roles[inst.name]
        where = times[event.net]
        before = where[bisect.bisect_left(where, event.time) - 1]
        latest, moved = None, []
        for pin, sense in sorted(depends(inst.cell)[out].items()):
            net = inst.pins[pin]
            k = bisect.bisect_right(times[net], event.time) - 1
            if k < 0 or times[net][k] <= before:
                continue
            if (series[net][k][1] == "1") != (event.level == sense):
                continue                               # moved away from the new level
            when = times[net][k]
            latest = when if latest is None else max(latest, when)
            if when >= start:
                moved.append((index[net, when], arc(shape, role, inst, pin), gate_class(
                    shape, role, inst, pin)))
        if latest is None:
            raise CycleError(f"{trace.ring.name}: {event.net} moves at {event.time} ns with no "
                             f"input of {inst.name} moving before it")
        state = {}
        for pin, net in inst.pins.items():
            k = bisect.bisect_right(times[net], latest) - 1
            if net == event.net:
                k = bisect.bisect_left(times[net], event.time) - 1
            state[pin] = int(series[net][k][1]) if k >= 0 and series[net][k][1] in "01" else None
        if None in state.values() or FUNCTIONS[inst.cell](state)[out] != event.level:
            raise CycleError(f"{trace.ring.name}: {event.net} goes to {event.level} at "
                             f"{event.time} ns against the levels of {inst.name}'s pins at its "
                             f"last input, {latest} ns")
        if latest >= event.time:
            raise CycleError(f"{trace.ring.name}: {inst.name} moves {event.net} at {event.time} "
                             f"ns with its input moving at {latest} ns, no delay")
        event.delay, event.inputs = event.time - latest, moved
    return found


def arc(shape: Structure, role: Role, inst: Instance, pin: str) -> tuple | None:
    """('F', k) for the forward arc from stage k to k + 1, ('B', j) for the backward arc from
    stage j to j - 1; None for the reset or set pin."""
    n = shape.stages
    if inst.pins[pin] == shape.control:
        return None
    if role.kind == "register":
        if inst.pins[pin] in shape.enables:
            return ("B", (role.stage + 1) % n)
        return ("F", (role.stage - 1) % n)
    if role.kind in ("minterm", "dims", "token"):
        return ("F", role.stage)
    return ("B", role.stage)


def gate_class(shape: Structure, role: Role, inst: Instance, pin: str) -> str:
    if role.kind == "register":
        return EN_ARC if inst.pins[pin] in shape.enables else DATA_ARC
    return CLASS_OF[role.kind]


def register_nodes(trace: Trace, shape: Structure, found: list[Event]) -> dict:
    """(stage, bit, wave) -> event index of each wave, in order: one rail of the bit leaves
    the spacer, then the same rail returns to it."""
    spacer = trace.ring.protocol.spacer
    per_bit: dict[tuple[int, int], list[int]] = {}
    for k, event in enumerate(found):
        if event.net in shape.bits:
            per_bit.setdefault(shape.bits[event.net], []).append(k)
    nodes: dict[tuple[int, int, str], list[int]] = {}
    for stage in range(shape.stages):
        for bit in range(wordmap.BITS):
            data, space, held = [], [], None
            for k in per_bit.get((stage, bit), []):
                event = found[k]
                if held is None and event.level != spacer:
                    held = event.net
                    data.append(k)
                elif held == event.net and event.level == spacer:
                    held = None
                    space.append(k)
                else:
                    raise CycleError(f"{trace.ring.name}: stage {stage} bit {bit}: {event.net} "
                                     f"goes to {event.level} at {event.time} ns out of turn")
            nodes[stage, bit, DATA], nodes[stage, bit, SPACER] = data, space
    return nodes


# ----------------------------------------------------------------------------------------
# Closed walks
# ----------------------------------------------------------------------------------------
@dataclass
class Walk:
    kind: str                     # cycle class
    name: str
    mean: float                   # ns a token: the cycle's delay over the tokens it holds
    tokens: int
    nodes: list[tuple]            # (stage, bit, wave) where the cycle meets its start waves
    first: int                    # the window, in waves of the start nodes
    last: int
    forward: int                  # forward and backward arcs passed
    backward: int
    classes: dict[str, float]     # ns of the cycle in each gate class


def best_cycle(matrix: list[list[float | None]]) -> tuple[float, tuple] | None:
    """Largest mean weight of a simple cycle in a square matrix of arc weights (None where
    there is no arc), and the cycle; the first found wins a tie."""
    size, best = len(matrix), None

    def extend(head, node, weight, path):
        nonlocal best
        closing = matrix[node][head]
        if closing is not None:
            mean = (weight + closing) / len(path)
            if best is None or mean > best[0]:
                best = (mean, tuple(path))
        for step in range(head + 1, size):
            if step not in path and matrix[node][step] is not None:
                extend(head, step, weight + matrix[node][step], path + [step])

    for head in range(size):
        extend(head, head, 0.0, [head])
    return best


def walk(found: list[Event], nodes: dict, starts: list[tuple], allowed, kind: str,
         name: str, latest: int = LAST) -> Walk | None:
    """Largest cycle mean of the walks between the START nodes through edges whose arc
    ALLOWED passes. Each walk runs from a start node's wave FIRST to a start node's wave
    FIRST + T in the WINDOW waves up to LATEST; the matrix of their longest delays is taken as
    one step of a periodic ring (the word sequence repeats every WINDOW revolutions), and its
    best cycle is returned. CycleError where the trace ends before wave LATEST of a start
    node: a window of other revolutions would not be the bench's."""
    short = [s for s in starts if len(nodes[s]) <= latest]
    if short:
        stage, bit, wave = short[0]
        raise CycleError(f"the trace ends before {wave} wave {latest} of stage {stage} bit {bit}")
    last = latest
    first = last - WINDOW
    if first < EARLIEST:
        return None
    size = len(starts)
    reach: list[dict[int, float]] = []
    backs: list[dict[int, tuple[int, str]]] = []
    end = max(nodes[s][last] for s in starts)
    for start in starts:
        origin = nodes[start][first]
        best, back = {origin: 0.0}, {}
        for k in range(origin + 1, end + 1):
            event = found[k]
            for source, label, cls in event.inputs:
                if source in best and label is not None and allowed(label):
                    value = best[source] + event.delay
                    if value > best.get(k, float("-inf")):
                        best[k], back[k] = value, (source, cls)
        reach.append(best)
        backs.append(back)
    spans = [m - first for m in range(first + 1, last + 1)
             if any(nodes[s][m] in reach[i] for i in range(size) for s in starts)]
    if not spans:
        return None
    span = max(spans)
    matrix = [[reach[i].get(nodes[s][first + span]) for s in starts] for i in range(size)]

    found_cycle = best_cycle(matrix)
    if found_cycle is None:
        return None
    mean, cycle = found_cycle
    mean /= span

    classes = {c: 0.0 for c in FORWARD_CLASSES + BACKWARD_CLASSES}
    forward = backward = 0
    for i, j in zip(cycle, cycle[1:] + cycle[:1]):
        origin, k = nodes[starts[i]][first], nodes[starts[j]][first + span]
        while k != origin:
            source, cls = backs[i][k]
            classes[cls] += found[k].delay
            forward += cls == DATA_ARC
            backward += cls == EN_ARC
            k = source
    return Walk(kind, name, mean, len(cycle) * span, [starts[i] for i in cycle], first,
                first + span, forward, backward, classes)


# ----------------------------------------------------------------------------------------
# Worst stage
# ----------------------------------------------------------------------------------------
@dataclass
class Result:
    ring: str
    stages: int
    period: float                          # ns, stage 0's data completions over the window
    last: int                              # stage 0's last data wave of the window
    pairs: dict[tuple[int, int], Walk]     # each pair's loop
    worst: Walk                            # the largest pair loop
    token: Walk                            # the slower wave's trip
    tokens: dict[str, Walk]                # each wave's trip
    bubble: Walk
    every: Walk                            # the largest walk over every arc
    limiting: Walk
    f: float                               # ns, forward arc, mean of the two waves
    b: float                               # ns, backward arc
    resolution: float                      # ns, the trace's time step
    slack: float                           # ns, the comparison margin

    @property
    def pair(self) -> tuple[int, int]:
        return next(p for p, w in self.pairs.items() if w is self.worst)


def completions(trace: Trace, shape: Structure, start: float) -> list[float]:
    """Times of stage 0's data completions from START on, the token word's first."""
    data = str(1 - trace.ring.protocol.spacer)
    return [t for t, level in levels_of(trace, shape.done)[1:] if t >= start and level == data]


def period_of(trace: Trace, shape: Structure, start: float, last: int = LAST) -> float:
    """Stage 0's data completions after the token from revolution LAST - WINDOW to LAST, over
    WINDOW; by default revolutions 3 to 7 over five, as the bench."""
    done = completions(trace, shape, start)
    if len(done) <= last:
        raise CycleError(f"{trace.ring.name}: {len(done)} data completions of {shape.done}, "
                         f"{last + 1} needed")
    return (done[last] - done[last - WINDOW]) / WINDOW


def settled(trace: Trace, earliest: int = LAST) -> int:
    """Stage 0's last data wave of the first window, ending at EARLIEST or later, whose WINDOW
    revolutions each repeat WINDOW revolutions later within one time step of the trace.
    Only such a window has a period that a cycle mean can give; CycleError where the trace
    holds none."""
    shape = structure(trace.ring, trace.stages)
    done = completions(trace, shape, token_time(trace, shape))
    laps = [after - before for before, after in zip(done, done[1:])]
    slack = max(trace.resolution, MODEL_SLACK)
    for last in range(earliest, len(done) - WINDOW):
        window = laps[last - WINDOW:last]
        if all(abs(lap - later) <= slack for lap, later in zip(window, laps[last:])):
            return last
    raise CycleError(f"{trace.ring.name}: no {WINDOW} revolutions from revolution "
                     f"{earliest - WINDOW + 1} on repeat in the next {WINDOW} within the "
                     f"{len(done)} data completions of {shape.done}")


def check_walks(ring: str, walks: list[Walk], period: float, slack: float) -> None:
    """No cycle of a ring can take longer than its period; a trace that says so is garbled."""
    for found_walk in walks:
        if found_walk.mean > period + slack:
            raise CycleError(f"{ring}: the {found_walk.name} sums {found_walk.mean:.4f} ns, "
                             f"more than the period {period:.4f} ns: a garbled trace")


def worst_stage(trace: Trace, limit: int = EVENT_LIMIT, last: int = LAST) -> Result:
    """Largest local four-phase loop of neighbouring stages and the ring's limiting cycle,
    from the level changes of every net between its cells, over the WINDOW revolutions up
    to stage 0's data wave LAST."""
    ring, n = trace.ring, trace.stages
    shape = structure(ring, n)
    count = sum(len(changes) for changes in trace.changes.values())
    if count > limit:
        raise CycleError(f"{ring.name}: the trace holds {count} level changes, more than "
                         f"{limit}")
    needed = sorted({net for inst in shape.instances for net in inst.pins.values()})
    missing = [net for net in needed if not trace.changes.get(net)]
    if missing:
        owner = next(i.name for i in shape.instances if missing[0] in i.pins.values())
        raise CycleError(f"{ring.name}: no trace of {missing[0]} ({owner}), "
                         f"{len(missing)} nets missing")
    start = token_time(trace, shape)
    found = events(trace, shape, start)
    nodes = register_nodes(trace, shape, found)
    period = period_of(trace, shape, start, last)
    slack = max(2 * trace.resolution, MODEL_SLACK)

    def starts(stage, waves=(DATA, SPACER)):
        return [(stage, bit, wave) for wave in waves for bit in range(wordmap.BITS)]

    try:
        pairs = {}
        for k in range(n):
            after = (k + 1) % n
            pair = walk(found, nodes, starts(k, (DATA,)),
                        lambda a, k=k, after=after: a in (("F", k), ("B", after)),
                        PAIR_LOOP, f"pair {k}-{after}", last)
            if pair is None:
                raise CycleError(f"no closed loop of stages {k} and {after} in the trace")
            pairs[k, after] = pair
        tokens = {wave: walk(found, nodes, starts(0, (wave,)), lambda a: a[0] == "F",
                             TOKEN_TRIP, f"token trip ({wave} wave)", last)
                  for wave in (DATA, SPACER)}
        bubble = walk(found, nodes, starts(0), lambda a: a[0] == "B", BUBBLE_TRIP,
                      "bubble trip", last)
        every = walk(found, nodes, starts(0), lambda a: True, MIXED, "every arc", last)
    except CycleError as exc:
        raise CycleError(f"{ring.name}: {exc}") from None
    for name, found_walk in (*tokens.items(), ("bubble", bubble), ("every", every)):
        if found_walk is None:
            raise CycleError(f"{ring.name}: no closed {name} walk in the trace")

    check_walks(ring.name, list(pairs.values()) + list(tokens.values()) + [bubble, every],
                period, slack)

    worst = max(pairs.values(), key=lambda w: w.mean)
    token = max(tokens.values(), key=lambda w: w.mean)
    limiting = max([token, bubble, *pairs.values()], key=lambda w: w.mean)
    if every.mean > limiting.mean + slack:
        limiting = every
    f = sum(w.mean * w.tokens / w.forward for w in tokens.values()) / len(tokens)
    b = bubble.mean * bubble.tokens / bubble.backward
    return Result(ring.name, n, period, last, pairs, worst, token, tokens, bubble, every,
                  limiting, f, b, trace.resolution, slack)


def start_margin(trace: Trace) -> tuple[float, str]:
    """Time from the first move of stage N - 1's EN after the token (stage 0's acknowledge of
    the token) to the first data level on a data input of a stage N - 1 register, in ns, and
    that input's net. Below zero the token's first wave reaches stage N - 1 while stage 0
    still holds the token."""
    shape = structure(trace.ring, trace.stages)
    last, spacer = trace.stages - 1, trace.ring.protocol.spacer
    start = token_time(trace, shape)
    enable = next(net for net, stage in shape.enables.items() if stage == last)
    moves = [t for t, _ in levels_of(trace, enable)[1:] if t > start]
    if not moves:
        raise CycleError(f"{trace.ring.name}: {enable} never moves after the token")
    first = None
    for inst in shape.instances:
        if shape.roles[inst.name] != Role("register", last):
            continue
        for pin, net in inst.pins.items():
            if pin in OUTPUTS or net in shape.enables or net == shape.control:
                continue
            data = [t for t, level in levels_of(trace, net)[1:]
                    if t > start and level == str(1 - spacer)]
            if data and (first is None or data[0] < first[0]):
                first = (data[0], net)
    if first is None:
        raise CycleError(f"{trace.ring.name}: no data reaches stage {last} after the token")
    return first[0] - moves[0], first[1]


def shares(walks: list[Walk], classes) -> dict[str, float]:
    """Each gate class's part of the walks' summed delay in CLASSES."""
    total = {c: sum(w.classes[c] for w in walks) for c in classes}
    whole = sum(total.values())
    if whole <= 0:
        raise CycleError("the walks hold no delay in these classes")
    return {c: value / whole for c, value in total.items()}


def summary(result: Result) -> str:
    limiting = result.limiting
    return (f"{result.ring:<5} limiting cycle {limiting.kind} {limiting.mean:.3f} ns "
            f"(period {result.period:.3f} ns); worst pair stages {result.pair[0]}-"
            f"{result.pair[1]}, loop {result.worst.mean:.3f} ns; token trip "
            f"{result.token.mean:.3f} ns, bubble trip {result.bubble.mean:.3f} ns; f "
            f"{result.f:.3f} ns, b {result.b:.3f} ns")
