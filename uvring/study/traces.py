# ----------------------------------------------------------------------------------------
# traces.py  Ring traces from VCD files or the event model
# ----------------------------------------------------------------------------------------
from __future__ import annotations

from pathlib import Path

from vcd.reader import TokenKind, VCDParseError, tokenize

from ..ring import model, wordmap
from ..ring.rings import Instance, Ring
from .cycle import CycleError, Trace

UNIT_NS = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}
SCOPE = "dut"                 # the bench's instance of uv_ringtop


# ----------------------------------------------------------------------------------------
# VCD
# ----------------------------------------------------------------------------------------
def read_vcd(path: Path, scope: str = SCOPE) -> tuple[dict[str, list[tuple[float, str]]], float]:
    """Level changes of every one-bit variable in SCOPE, in ns, and the file's time step."""
    path = Path(path)
    if not path.is_file():
        raise CycleError(f"{path}: no trace file")
    step, names, scopes, now = None, {}, [], None
    changes: dict[str, list[tuple[float, str]]] = {}
    try:
        with path.open("rb") as stream:
            for token in tokenize(stream):
                kind = token.kind
                if kind is TokenKind.TIMESCALE:
                    scale = token.data
                    step = scale.magnitude * UNIT_NS[scale.unit.value]
                elif kind is TokenKind.SCOPE:
                    scopes.append(token.data.ident)
                elif kind is TokenKind.UPSCOPE:
                    scopes.pop()
                elif kind is TokenKind.VAR:
                    var = token.data
                    if scopes and scopes[-1] == scope and var.size == 1:
                        names.setdefault(var.id_code, []).append(var.reference)
                        changes.setdefault(var.reference, [])
                elif kind is TokenKind.CHANGE_TIME:
                    now = token.data
                elif kind is TokenKind.CHANGE_SCALAR:
                    change = token.data
                    if change.id_code in names:
                        if now is None or step is None:
                            raise CycleError(f"{path}: a value change before a time or timescale")
                        for name in names[change.id_code]:
                            changes[name].append((now * step, change.value.lower()))
    except VCDParseError as exc:
        raise CycleError(f"{path}: {exc}") from None
    except KeyError as exc:
        raise CycleError(f"{path}: time unit {exc} is not known") from None
    if step is None:
        raise CycleError(f"{path}: no timescale")
    if not names:
        raise CycleError(f"{path}: no one-bit variable in scope {scope}")
    return changes, step


# ----------------------------------------------------------------------------------------
# Event model
# ----------------------------------------------------------------------------------------
def model_trace(instances: list[Instance], ring: Ring, stages: int, delays: dict[str, float],
                completions: int = wordmap.DROPPED + wordmap.MEASURED + 2, step: float = 100.0,
                limit: int = 1_000_000) -> Trace:
    """Reset, pulse TOKEN and run the event model with the given instance delays until stage
    0 has COMPLETIONS data completions, recording every net."""
    protocol, port = ring.protocol, ring.port
    ring_instances = [i for i in instances if i.ring == ring.name]
    run = model.Model(ring_instances)
    unknown = sorted(set(delays) - set(run.delay))
    if unknown:
        raise CycleError(f"no instance {unknown[0]} in ring {ring.name}")
    run.delay.update(delays)
    changes = {net: [(0.0, str(level))] for net, level in run.level.items()}

    def recorder(net):
        return lambda time, level: changes[net].append((time, str(level)))

    for net in changes:
        run.hooks[net] = recorder(net)
    control, token = f"{port}_{protocol.control}", f"{port}_{protocol.token}"
    active = 0 if protocol.control == "RESET_B" else 1
    run.change(control, active)
    run.change(token, protocol.spacer)
    run.run(step, limit)
    run.change(control, 1 - active)
    run.run(2 * step, limit)
    run.change(token, 1 - protocol.spacer)
    data = str(1 - protocol.spacer)
    done = changes[f"{port}_DONE"]
    time, stop = 2 * step, 2 * step + step * 10 * (completions + 1) * wordmap.BITS
    while sum(1 for t, level in done if t > 2 * step and level == data) < completions:
        time += step
        if time > stop:
            raise CycleError(f"ring {ring.name} stopped in the event model")
        if time >= 4 * step:
            run.change(token, protocol.spacer)
        run.run(time, limit)
    return Trace(ring, stages, changes, 0.0)
