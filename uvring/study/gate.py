# ----------------------------------------------------------------------------------------
# gate.py  Limiting cycles of the rings from the gate-level trace
# ----------------------------------------------------------------------------------------
from __future__ import annotations

from pathlib import Path

from ..ring.rings import RINGS
from . import cycle, traces

AGREEMENT_STEPS = 1           # limiting cycle against the bench's period, in trace time steps


def results(trace_file: Path, stages: int, rings=RINGS) -> dict[str, cycle.Result]:
    """worst_stage of each ring from the bench's VCD file."""
    changes, step = traces.read_vcd(trace_file)
    return {ring.name: cycle.worst_stage(cycle.Trace(ring, stages, changes, step))
            for ring in rings}


def limiting(trace_file: Path, stages: int, periods: dict[str, float],
             rings=RINGS) -> tuple[list[str], list[str]]:
    """Lines to print and failures: each ring's limiting cycle must give the bench's period
    within AGREEMENT_STEPS time steps of the trace."""
    lines = [f"Limiting cycles from the gate-level trace ({Path(trace_file).name}):"]
    failures = []
    for name, result in results(trace_file, stages, rings).items():
        lines.append(f"  {cycle.summary(result)}")
        bench = periods.get(name)
        margin = AGREEMENT_STEPS * result.resolution
        if bench is None:
            failures.append(f"{name}: no bench period to set beside its limiting cycle")
        elif abs(result.limiting.mean - bench) > margin:
            failures.append(f"{name}: limiting cycle {result.limiting.mean:.4f} ns differs from "
                            f"the bench's period {bench:.4f} ns by more than "
                            f"{margin * 1000:.1f} ps")
    return lines, failures
