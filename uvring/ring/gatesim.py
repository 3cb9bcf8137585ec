# ----------------------------------------------------------------------------------------
# gatesim.py  Gate-level bench of the rings with SDF delays
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
import graphlib
from graphlib import TopologicalSorter
from pathlib import Path

from .. import kit
from ..cells import NAMES as LIBRARY_CELLS
from ..study import gate
from ..study.cycle import CycleError as TraceError
from . import rings, sdf, wordmap
from .rings import RINGS, Builder, Instance, Ring

REPO = Path(__file__).resolve().parents[2]
COUNT = wordmap.DROPPED + wordmap.MEASURED + 1     # data completions: token word, dropped, measured
TRACED = COUNT + 2 * wordmap.MEASURED              # data completions run: two windows past it
LIMIT_FACTOR = 20             # simulated-time limit: this many Liberty cycles a counted edge
PERIOD_FACTOR = 2.0           # the period must lie within this factor of the Liberty cycle
RESET_NS = 2.0                # reset held from time 0
TOKEN_AT_NS = 2.5             # TOKEN pulse start
TOKEN_NS = 2.0                # TOKEN pulse length
TOOL_TIMEOUT_S = 600
PASS_LINE = "GATESIM PASS"
TRACE_FILE = "trace.vcd"      # every net of uv_ringtop, for uvring.study


class GateSimError(RuntimeError):
    """A bench that could not be built or run, or whose trace fails the judge."""


# ----------------------------------------------------------------------------------------
# Liberty sum of each ring's limiting cycle
# ----------------------------------------------------------------------------------------
@dataclass
class Cycle:
    ring: str
    forward: dict[str, float]     # data and spacer wave, ns, the slowest stage
    backward: dict[str, float]    # acknowledge of data and of spacer, ns
    f: float
    b: float
    token: float                  # N f
    bubble: float                 # 2 N b / (N - 2)
    loop: float                   # 2 (f + b)
    period: float
    kind: str


FLIP = {"rise": "fall", "fall": "rise"}


def timing_graph(instances: list[Instance], delays: sdf.Delays):
    """(net, edge) -> {(net, edge): delay} over the cell arcs of one ring. The twin's C2 state
    loops are left out at the pin that each kit-gate form declares as its feedback."""
    by_name = {inst.name: inst for inst in instances}
    graph: dict[tuple[str, str], dict[tuple[str, str], float]] = {}
    for (name, source, sink), (rise, fall) in delays.arcs.items():
        inst = by_name.get(name)
        if inst is None or source == inst.feedback:
            continue
        sense = delays.senses[name, source, sink]
        if sense not in ("positive_unate", "negative_unate"):
            raise GateSimError(f"{name} {source}->{sink}: timing sense {sense!r} is not unate")
        start, end = inst.pins[source], inst.pins[sink]
        for edge in ("rise", "fall"):
            out = edge if sense == "positive_unate" else FLIP[edge]
            delay = rise if out == "rise" else fall
            targets = graph.setdefault((start, edge), {})
            targets[end, out] = max(targets.get((end, out), 0.0), delay)
    return graph


def longest(graph, sources: set, targets: set, stops: set[str]) -> float:
    """Longest path from a source node to a target node that passes no other net of STOPS
    (the register outputs); GateSimError where there is none."""
    reach: dict = {}
    pending = list(sources)
    while pending:
        node = pending.pop()
        if node in reach:
            continue
        reach[node] = {t for t in graph.get(node, {})
                       if t not in sources and (t[0] not in stops or t in targets)}
        pending += [t for t in reach[node] if t not in targets]
    order = TopologicalSorter({node: set() for node in reach})
    for node, succ in reach.items():
        for target in succ:
            order.add(target, node)
    try:
        nodes = list(order.static_order())
    except graphlib.CycleError as exc:
        cycle = exc.args[1]
        shown = " -> ".join(f"{net} {edge}" for net, edge in cycle[:6])
        raise GateSimError(f"a loop that no kit-gate form declares as its feedback: {shown}"
                           f"{' ...' if len(cycle) > 6 else ''}") from None
    best: dict = {node: 0.0 for node in sources}
    for node in nodes:
        if node not in best or node in targets:
            continue
        for target in reach.get(node, ()):
            best[target] = max(best.get(target, float("-inf")), best[node] + graph[node][target])
    found = [best[t] for t in targets if t in best]
    if not found:
        raise GateSimError(f"no path from {sorted(sources)[0]} to {sorted(targets)[0]}")
    return max(found)


def ring_cycle(ring: Ring, instances: list[Instance], delays: sdf.Delays,
               stages: int = rings.STAGES) -> Cycle:
    """Forward delay f (minterm C2, OR2 or AND2, register) and backward delay b (validity,
    tree, acknowledge inverter, register EN arc) of the slowest stage, each the mean of its
    two waves, and the largest of the token trip, the bubble trip and the stage loop."""
    word_map, token = rings.ring_map(ring)
    builder = Builder(ring, stages, word_map, token)
    outputs = {k: {builder.q(k, bit, rail) for bit in range(len(word_map)) for rail in "tf"}
               for k in range(stages)}
    stops = set().union(*outputs.values())
    graph = timing_graph([i for i in instances if i.ring == ring.name], delays)
    data = "rise" if ring.protocol.spacer == 0 else "fall"
    spacer = FLIP[data]
    forward = {"data": 0.0, "spacer": 0.0}
    backward = {"data": 0.0, "spacer": 0.0}
    for k in range(stages):
        after = (k + 1) % stages
        for wave, edge in (("data", data), ("spacer", spacer)):
            forward[wave] = max(forward[wave], longest(
                graph, {(n, edge) for n in outputs[k]}, {(n, edge) for n in outputs[after]},
                stops))
            backward[wave] = max(backward[wave], longest(
                graph, {(n, edge) for n in outputs[after]},
                {(n, FLIP[edge]) for n in outputs[k]}, stops))
    f = (forward["data"] + forward["spacer"]) / 2
    b = (backward["data"] + backward["spacer"]) / 2
    trips = {"token trip": stages * f, "bubble trip": 2 * stages * b / (stages - 2),
             "stage loop": 2 * (f + b)}
    kind = max(trips, key=trips.get)
    return Cycle(ring.name, forward, backward, f, b, trips["token trip"], trips["bubble trip"],
                 trips["stage loop"], trips[kind], kind)


def slowest(cycles: dict[str, Cycle]) -> Cycle:
    """The ring whose Liberty cycle is longest."""
    if not cycles:
        raise GateSimError("no ring to bound")
    return max(cycles.values(), key=lambda c: c.period)


# ----------------------------------------------------------------------------------------
# Testbench
# ----------------------------------------------------------------------------------------
def trace_line(ring: Ring) -> str:
    port, count = ring.port, len(rings.ring_map(ring)[0])
    rails = ", ".join([f"{port}_QT{i}" for i in range(count)]
                      + [f"{port}_QF{i}" for i in range(count)])
    bits = "%b" * count
    return (f'  always @({port}_DONE) $display("TRACE {ring.name} %0.1f %b {bits} {bits}", '
            f"$realtime * 1000.0, {port}_DONE, {rails});")


def rings_of(design: rings.Block) -> list[Ring]:
    """The rings whose instances the design holds, in the writer's order."""
    names = {inst.ring for inst in design.instances}
    return [ring for ring in RINGS if ring.name in names]


def bench(design: rings.Block, sdf_file: str, limit_ns: float, count: int = COUNT) -> str:
    ring_set = rings_of(design)
    ports = [name for _, name in design.ports]
    inputs = [name for direction, name in design.ports if direction == "input"]
    outputs = [name for direction, name in design.ports if direction == "output"]
    reset, idle, active = [], [], []
    for ring in ring_set:
        protocol, port = ring.protocol, ring.port
        on = 0 if protocol.control == "RESET_B" else 1
        reset.append(f"{port}_{protocol.control} = {on};")
        idle.append(f"{port}_{protocol.control} = {1 - on};")
        reset.append(f"{port}_{protocol.token} = {protocol.spacer};")
        active.append(f"{port}_{protocol.token} = {1 - protocol.spacer};")
    lines = ["// Generated by uvring.ring.gatesim; do not edit.", "`timescale 1ns/1ps",
             f"module {rings.TOP}_bench;"]
    lines += [f"  reg {name};" for name in inputs] + [f"  wire {name};" for name in outputs]
    lines += [f"  integer {ring.name}_data = 0;" for ring in ring_set]
    lines += [f"  {rings.TOP} dut (" + ", ".join(f".{p}({p})" for p in ports) + ");", ""]
    lines += ["  // reset, then one TOKEN pulse", "  initial begin",
              f'    $sdf_annotate("{sdf_file}", dut);',
              f'    $dumpfile("{TRACE_FILE}"); $dumpvars(1, dut);',
              "    " + " ".join(reset),
              f"    #{RESET_NS} " + " ".join(idle),
              f"    #{TOKEN_AT_NS - RESET_NS} " + " ".join(active),
              '    $display("TOKEN %0.1f", $realtime * 1000.0);',
              f"    #{TOKEN_NS} " + " ".join(f"{r.port}_{r.protocol.token} = {r.protocol.spacer};"
                                          for r in ring_set),
              "  end", "",
              "  // simulated-time limit for a ring that stops",
              f'  initial begin #{limit_ns:.1f} $display("LIMIT %0.1f", $realtime * 1000.0); '
              f"$finish; end", ""]
    lines += [trace_line(ring) for ring in ring_set]
    lines += ["", "  // data completions after the token, counted in each ring"]
    for ring in ring_set:
        edge = "posedge" if ring.protocol.spacer == 0 else "negedge"
        lines.append(f"  always @({edge} {ring.port}_DONE) if ($realtime > {TOKEN_AT_NS}) "
                     f"{ring.name}_data = {ring.name}_data + 1;")
    done = " && ".join(f"{ring.name}_data >= {count}" for ring in ring_set)
    lines += [f"  always @({', '.join(r.name + '_data' for r in ring_set)}) if ({done}) begin",
              f'    $display("COUNTS REACHED %0.1f", $realtime * 1000.0); $finish;',
              "  end", "endmodule", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------------------
# Judge
# ----------------------------------------------------------------------------------------
@dataclass
class Result:
    periods: dict[str, float] = field(default_factory=dict)      # ns
    words: dict[str, list[tuple[int, ...]]] = field(default_factory=dict)
    failures: list[str] = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return not self.failures


TRACE = re.compile(r"^TRACE (\w+) (\d+\.\d) ([01xz]) ([01xz]{3,4}) ([01xz]{3,4})$")
KNOWN = (re.compile(r"^\S+: \$finish called at \d+ \(1ps\)$"),
         re.compile(rf"^VCD info: dumpfile {re.escape(TRACE_FILE)} opened for output\.$"))


def judge(text: str, cycles: dict[str, Cycle], stages: int = rings.STAGES,
          count: int = COUNT, ring_set=RINGS) -> Result:
    result = Result()
    traces: dict[str, list[tuple[float, str, str, str]]] = {ring.name: [] for ring in ring_set}
    token_ps, last = None, None
    for line in text.splitlines():
        line = line.rstrip()
        if not line:
            continue
        if line.startswith("SDF") or "sdf" in line.lower():
            result.failures.append(f"SDF message: {line}")
            continue
        match = TRACE.match(line)
        if match:
            ring, time_ps, done, true, false = match.groups()
            if ring not in traces:
                result.failures.append(f"trace of an unknown ring: {line}")
            else:
                traces[ring].append((float(time_ps), done, true, false))
        elif line.startswith("TOKEN "):
            token_ps = float(line.split()[1])
        elif line.startswith("LIMIT "):
            result.failures.append(f"simulated-time limit reached at {line.split()[1]} ps: "
                                   f"a ring stopped")
        elif any(k.match(line) for k in KNOWN):
            continue                 # the simulator's own closing line
        elif not line.startswith("COUNTS REACHED "):
            result.failures.append(f"unparsed line: {line}")
            continue
        last = line
    if token_ps is None:
        result.failures.append("no TOKEN line: the bench did not start")
        return result
    if last is None or not last.startswith("COUNTS REACHED "):
        result.failures.append(f"the bench's last line is not COUNTS REACHED: {last!r}")
    for ring in ring_set:
        judge_ring(ring, traces[ring.name], token_ps, cycles.get(ring.name), stages, count,
                   result)
    return result


def judge_ring(ring: Ring, trace, token_ps: float, cycle: Cycle | None, stages: int,
               count: int, result: Result) -> None:
    word_map, token = rings.ring_map(ring)
    spacer = ring.protocol.spacer
    data_level = str(1 - spacer)
    data, words = [], []
    for time_ps, done, true, false in trace:
        if time_ps <= token_ps:
            continue
        if done == data_level:
            word = wordmap.code_word(spacer, true, false)
            if word is None:
                result.failures.append(f"{ring.name}: word QT {true} QF {false} at "
                                       f"{time_ps} ps is no code word")
                return
            data.append(time_ps)
            words.append(word)
        elif done == str(spacer):
            if set(true + false) != {str(spacer)}:
                result.failures.append(f"{ring.name}: rails QT {true} QF {false} at {time_ps} "
                                       f"ps are not the spacer at its completion")
                return
        else:
            result.failures.append(f"{ring.name}: DONE is {done} at {time_ps} ps")
            return
    result.words[ring.name] = words
    if len(words) < count:
        result.failures.append(f"{ring.name}: {len(words)} data completions, {count} needed: "
                               f"the ring stopped")
        return
    if words[0] != token:
        result.failures.append(f"{ring.name}: first word {wordmap.text(words[0])} is not the "
                               f"token {wordmap.text(token)}")
        return
    for r in range(1, count):
        expected = wordmap.power(word_map, words[r - 1], stages)
        if words[r] != expected:
            result.failures.append(f"{ring.name}: revolution {r} holds {wordmap.text(words[r])}, "
                                   f"the map's sequence gives {wordmap.text(expected)}")
            return
    first = wordmap.DROPPED + 1
    measured = words[first:first + wordmap.MEASURED]
    for bit in range(len(word_map)):
        values = {w[bit] for w in measured}
        if values != {0, 1}:
            rail = "F" if values == {1} else "T"
            result.failures.append(f"{ring.name}: rail Q{rail}{bit} of stage 0 never switches in "
                                   f"revolutions {first} to {first + wordmap.MEASURED - 1}")
            return
    period = (data[first + wordmap.MEASURED - 1] - data[first - 1]) / wordmap.MEASURED / 1000.0
    result.periods[ring.name] = period
    if cycle is None:
        result.failures.append(f"{ring.name}: no Liberty cycle to bound its period")
    elif not cycle.period / PERIOD_FACTOR <= period <= cycle.period * PERIOD_FACTOR:
        result.failures.append(f"{ring.name}: period {period:.3f} ns lies outside a factor of "
                               f"{PERIOD_FACTOR:g} of the Liberty cycle {cycle.period:.3f} ns")


# ----------------------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------------------
def models() -> list[Path]:
    stdcell = kit.pdk_root() / "libs.ref" / "sg13g2_stdcell" / "verilog"
    return ([REPO / "verilog" / f"{cell}.v" for cell in LIBRARY_CELLS]
            + [stdcell / "sg13g2_udp.v", stdcell / "sg13g2_stdcell.v"])


def tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise GateSimError(f"{name} is not on PATH")
    return path


def prepare(folder: Path, corner: str, design: rings.Block | None = None):
    """Netlist, SDF and testbench in FOLDER; the delays and each ring's Liberty cycle."""
    design = design or rings.block()
    folder.mkdir(parents=True, exist_ok=True)
    header = ["Generated by uvring.ring.gatesim (python3 -m uvring.ring.gatesim); do not edit."]
    (folder / f"{rings.TOP}.v").write_text(rings.verilog(design, header))
    lib = REPO / "lib" / f"uvring_{corner}.lib"
    cells = sdf.read_cells(sdf.libraries(corner, lib), {i.cell for i in design.instances})
    delays = sdf.calculate(design.instances, cells, corner)
    sdf_file = folder / f"{rings.TOP}_{corner}.sdf"
    text = sdf.sdf(design.instances, delays, f"uvring.ring.gatesim {corner}")
    failures = sdf.check(design.instances, cells, text)
    if failures:
        raise GateSimError(f"{sdf_file.name}: {len(failures)} cell arcs lack a delay, first "
                           f"{failures[0]}")
    sdf_file.write_text(text)
    cycles = {ring.name: ring_cycle(ring, design.instances, delays, design.stages)
              for ring in rings_of(design)}
    limit_ns = TOKEN_AT_NS + LIMIT_FACTOR * slowest(cycles).period * TRACED
    (folder / "bench.v").write_text(bench(design, sdf_file.name, limit_ns, TRACED))
    (folder / TRACE_FILE).unlink(missing_ok=True)
    return design, delays, cycles


def simulate(folder: Path) -> str:
    iverilog, vvp = tool("iverilog"), tool("vvp")
    folder = Path(folder).resolve()
    sources = [str(folder / "bench.v"), str(folder / f"{rings.TOP}.v")] + [str(m) for m in models()]
    missing = [s for s in sources if not Path(s).is_file()]
    if missing:
        raise GateSimError(f"{missing[0]}: not found")
    try:
        build = subprocess.run([iverilog, "-gspecify", "-Tmax", "-o", "bench.vvp", *sources],
                               cwd=folder, capture_output=True, text=True, timeout=TOOL_TIMEOUT_S)
        if build.returncode != 0:
            raise GateSimError(f"iverilog failed: {(build.stderr or build.stdout).strip()[-300:]}")
        run = subprocess.run([vvp, "-n", "bench.vvp"], cwd=folder, capture_output=True,
                             text=True, timeout=TOOL_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise GateSimError(f"the bench did not finish in {TOOL_TIMEOUT_S} s of wall time") from None
    (folder / "bench.out").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise GateSimError(f"vvp exited {run.returncode}")
    return run.stdout + run.stderr


def report(result: Result, cycles: dict[str, Cycle], corner: str) -> list[str]:
    lines = [f"SDF-level estimates at {corner} (Liberty delays at each instance's pin load, no "
             f"wires):"]
    for name, cycle in cycles.items():
        period = result.periods.get(name)
        shown = f"{period:.3f} ns" if period is not None else "none"
        lines.append(f"  {name:<5} period {shown}; Liberty cycle {cycle.period:.3f} ns "
                     f"({cycle.kind}; f {cycle.f:.3f} ns, b {cycle.b:.3f} ns, token trip "
                     f"{cycle.token:.3f}, bubble trip {cycle.bubble:.3f}, stage loop "
                     f"{cycle.loop:.3f})")
    if {"twin", "rtz", "rto"} <= set(result.periods):
        lines.append(f"  twin / rtz {result.periods['twin'] / result.periods['rtz']:.3f}, "
                     f"twin / rto {result.periods['twin'] / result.periods['rto']:.3f}")
    return lines


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m uvring.ring.gatesim",
                                 description="the rings at gate level with SDF delays")
    ap.add_argument("--out", type=Path, default=Path("build/gatesim"))
    ap.add_argument("--corner", choices=sorted(sdf.KIT_LIBS), default="tt")
    args = ap.parse_args(argv)
    try:
        design, _, cycles = prepare(args.out, args.corner)
        result = judge(simulate(args.out), cycles, count=TRACED)
        studied, failures = ([], [])
        if result.passed:
            studied, failures = gate.limiting(args.out / TRACE_FILE, design.stages,
                                              result.periods)
    except (GateSimError, sdf.DelayError, sdf.LibertyError, kit.KitMissing, rings.RingError,
            wordmap.MapError, TraceError) as exc:
        print(f"uvring.ring.gatesim: {exc}", file=sys.stderr)
        return 1
    result.failures += failures
    for line in studied + report(result, cycles, args.corner):
        print(line)
    for failure in result.failures:
        print(f"  FAIL {failure}")
    if not result.passed:
        print("GATESIM FAIL")
        return 1
    print(PASS_LINE)
    return 0


if __name__ == "__main__":
    sys.exit(main())
