# ----------------------------------------------------------------------------------------
# gate.py  Limiting cycles of the rings from the gate-level trace
# ----------------------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..ring.rings import MEASURED_RINGS as RINGS
from . import cycle, traces

AGREEMENT_STEPS = 1           # each period against its figure, in trace time steps


@dataclass
class Windows:
    bench: cycle.Result       # revolutions 3 to 7, the bench's
    settled: cycle.Result     # the first window from there on whose revolutions repeat


def results(trace_file: Path, stages: int, rings=RINGS) -> dict[str, Windows]:
    """worst_stage of each ring from the bench's VCD file, over the bench's revolutions and
    over the first window whose revolutions repeat."""
    changes, step = traces.read_vcd(trace_file)
    found = {}
    for ring in rings:
        trace = cycle.Trace(ring, stages, changes, step)
        bench = cycle.worst_stage(trace)
        last = cycle.settled(trace)
        settled = bench if last == cycle.LAST else cycle.worst_stage(trace, last=last)
        found[ring.name] = Windows(bench, settled)
    return found


def revolutions(result: cycle.Result) -> str:
    return f"revolutions {result.last - cycle.WINDOW + 1} to {result.last}"


def limiting(trace_file: Path, stages: int, periods: dict[str, float],
             rings=RINGS) -> tuple[list[str], list[str]]:
    """Lines to print and failures. The trace's period of the bench's revolutions must be the
    bench's period, and each ring's limiting cycle the period of the first window whose
    revolutions repeat, each within AGREEMENT_STEPS time steps of the trace."""
    lines = [f"Limiting cycles from the gate-level trace ({Path(trace_file).name}):"]
    failures = []
    for name, found in results(trace_file, stages, rings).items():
        bench, settled = found.bench, found.settled
        start_up = bench.period - settled.period
        lines.append(f"  {cycle.summary(settled)}")
        if settled is bench:
            lines.append(f"  {'':<5} over {revolutions(bench)}, the bench's, which repeat")
        else:
            lines.append(f"  {'':<5} over {revolutions(settled)}; the bench's {revolutions(bench)} "
                         f"give {bench.period:.3f} ns, {start_up * 1000:+.1f} ps of start-up")
        measured = periods.get(name)
        margin = AGREEMENT_STEPS * bench.resolution
        if measured is None:
            failures.append(f"{name}: no bench period to set beside its limiting cycle")
            continue
        if abs(bench.period - measured) > margin:
            failures.append(f"{name}: the trace's period of {revolutions(bench)}, "
                            f"{bench.period:.4f} ns, differs from the bench's period "
                            f"{measured:.4f} ns by more than {margin * 1000:.1f} ps")
        if abs(settled.limiting.mean - settled.period) > margin:
            failures.append(f"{name}: limiting cycle {settled.limiting.mean:.4f} ns differs from "
                            f"the period {settled.period:.4f} ns of {revolutions(settled)} by "
                            f"more than {margin * 1000:.1f} ps")
    return lines, failures
