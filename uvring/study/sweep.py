# ----------------------------------------------------------------------------------------
# sweep.py  Gate-level sweep of the three rings over N
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .. import kit
from ..ring import gatesim, rings, sdf, wordmap
from . import cycle, traces

STAGE_COUNTS = (3, 4, 6, 7)
COMPLETIONS  = 20             # data completions of each ring's stage 0 in a sweep run
LATE         = COMPLETIONS - 2                      # last data wave of the late window


# ----------------------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------------------
def run(folder: Path, corner: str, stages: int):
    """Bench of the three rings at one N in FOLDER, run to COMPLETIONS data completions and
    judged; worst_stage over the bench's window (revolutions 3 to 7) and over the late window
    (the five revolutions up to LATE)."""
    design = rings.block(stages=stages, rings=rings.MEASURED_RINGS)
    _, _, cycles = gatesim.prepare(folder, corner, design)
    limit_ns = (gatesim.TOKEN_AT_NS
                + gatesim.LIMIT_FACTOR * gatesim.slowest(cycles).period * COMPLETIONS)
    sdf_name = f"{rings.TOP}_{corner}.sdf"
    (folder / "bench.v").write_text(gatesim.bench(design, sdf_name, limit_ns, COMPLETIONS))
    judged = gatesim.judge(gatesim.simulate(folder), cycles, stages=stages, count=COMPLETIONS,
                           ring_set=rings.MEASURED_RINGS)
    if judged.failures:
        raise gatesim.GateSimError(f"N = {stages}: {judged.failures[0]}")
    changes, step = traces.read_vcd(folder / gatesim.TRACE_FILE)
    early, late, margins = {}, {}, {}
    for ring in rings.MEASURED_RINGS:
        trace = cycle.Trace(ring, stages, changes, step)
        early[ring.name] = cycle.worst_stage(trace)
        late[ring.name] = cycle.worst_stage(trace, last=LATE)
        margins[ring.name] = cycle.start_margin(trace)
    return judged, cycles, early, late, margins


# ----------------------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------------------
def sweep_table(runs: dict) -> list[str]:
    first = f"{cycle.LAST - cycle.WINDOW + 1}-{cycle.LAST}"
    late = f"{LATE - cycle.WINDOW + 1}-{LATE}"
    lines = [f"| N | ring | bench period ns | limiting cycle {first} | period {late} ns | "
             f"limiting cycle {late} | token trip ns | bubble trip ns | largest pair loop ns | "
             f"Liberty cycle ns |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for stages, (judged, cycles, early, found, _) in runs.items():
        for ring in rings.MEASURED_RINGS:
            before, result, liberty = early[ring.name], found[ring.name], cycles[ring.name]
            lines.append(
                f"| {stages} | {ring.name} | {judged.periods[ring.name]:.3f} | "
                f"{before.limiting.kind} {before.limiting.mean:.3f} | {result.period:.3f} | "
                f"{result.limiting.kind} {result.limiting.mean:.3f} | {result.token.mean:.3f} | "
                f"{result.bubble.mean:.3f} | {result.worst.mean:.3f} ({result.pair[0]}-"
                f"{result.pair[1]}) | {liberty.period:.3f} ({liberty.kind}) |")
    return lines


def margin_table(runs: dict) -> list[str]:
    """Stage 0's acknowledge of the token against the token's first wave at stage N - 1."""
    lines = ["| N | " + " | ".join(f"{ring.name} ps" for ring in rings.MEASURED_RINGS) + " |",
             "|---|" + "---|" * len(rings.MEASURED_RINGS)]
    for stages, run_found in runs.items():
        margins = run_found[4]
        cells = [f"{margins[r.name][0] * 1000:.0f} ({margins[r.name][1]})" for r in rings.MEASURED_RINGS]
        lines.append(f"| {stages} | " + " | ".join(cells) + " |")
    return lines


def share_table(found: dict[str, cycle.Result]) -> list[str]:
    """Each gate class's part of f (the token trips, both waves) and of b (the bubble trip),
    in ps of one arc and in percent."""
    lines = ["| ring | arc | " + " | ".join(cycle.FORWARD_CLASSES + cycle.BACKWARD_CLASSES)
             + " | total ps |",
             "|---|---|" + "---|" * (len(cycle.FORWARD_CLASSES + cycle.BACKWARD_CLASSES) + 1)]
    for name, result in found.items():
        walks = {"f": list(result.tokens.values()), "b": [result.bubble]}
        for label, chosen in walks.items():
            arcs = sum(w.forward if label == "f" else w.backward for w in chosen)
            classes = cycle.FORWARD_CLASSES if label == "f" else cycle.BACKWARD_CLASSES
            part = cycle.shares(chosen, classes)
            total = sum(w.classes[c] for w in chosen for c in classes) / arcs
            cells = []
            for c in cycle.FORWARD_CLASSES + cycle.BACKWARD_CLASSES:
                cells.append(f"{part[c] * total * 1000:.1f} ({part[c] * 100:.0f}%)"
                             if c in classes else "")
            lines.append(f"| {name} | {label} | " + " | ".join(cells) + f" | {total * 1000:.1f} |")
    return lines


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m uvring.study.sweep",
                                 description="the three rings at gate level for several N")
    ap.add_argument("--out", type=Path, default=Path("build/sweep"))
    ap.add_argument("--corner", choices=sorted(sdf.KIT_LIBS), default="tt")
    ap.add_argument("--stages", default=",".join(str(n) for n in STAGE_COUNTS))
    ap.add_argument("--run", default="", help="the run's name for the report header")
    args = ap.parse_args(argv)
    try:
        counts = [int(n) for n in args.stages.split(",")]
        runs = {n: run(args.out / f"n{n}", args.corner, n) for n in counts}
    except (ValueError, gatesim.GateSimError, sdf.DelayError, sdf.LibertyError, kit.KitMissing,
            rings.RingError, wordmap.MapError, cycle.CycleError) as exc:
        print(f"uvring.study.sweep: {exc}", file=sys.stderr)
        return 1
    lines = [f"Gate-level sweep at {args.corner} ({args.run or 'no run named'}), "
             f"{COMPLETIONS} data completions a ring", ""]
    lines += sweep_table(runs)
    lines += ["", "Start-up margin: the first data at a stage N - 1 register input after stage "
                  "0's acknowledge of the token (below zero, before it):", ""]
    lines += margin_table(runs)
    if rings.STAGES in runs:
        lines += ["", f"Gate classes in f and b at N = {rings.STAGES}, revolutions "
                      f"{LATE - cycle.WINDOW + 1} to {LATE}:", ""]
        lines += share_table(runs[rings.STAGES][3])
    text = "\n".join(lines) + "\n"
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "sweep.md").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
