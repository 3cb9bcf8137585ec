# ----------------------------------------------------------------------------------------
# loops.py  Loop cuts of the ring SDC under OpenSTA
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from graphlib import CycleError, TopologicalSorter
from pathlib import Path

from .. import kit
from .rings import TOP
from .sdf import KIT_LIBS, kit_lib

SDC = Path(__file__).resolve().parents[2] / "flow" / "ring" / "uv_ringtop.sdc"
STA_TIMEOUT_S = 600
REASONS = {"constraint", "loop", "constant", "cond_default", "tristate", "bidirect",
           "timing_enable_preset_clear_arcs"}


class LoopError(RuntimeError):
    """OpenSTA could not run, or its report could not be read."""


@dataclass
class Report:
    loops: int                                           # check_setup's combinational loops
    loop_edges: list[str] = field(default_factory=list)  # edges OpenSTA disabled for loop
    cut_edges: dict = field(default_factory=dict)        # edge -> arc sets the SDC disabled
    sdc_messages: list[str] = field(default_factory=list)
    arcs: dict = field(default_factory=dict)             # cell -> [(from, to)] combinational
    arc_sets: dict = field(default_factory=dict)         # (cell, from, to) -> arc sets
    pins: dict = field(default_factory=dict)             # instance -> (cell, {pin: net})
    directions: dict = field(default_factory=dict)       # cell -> {pin: direction}


# ----------------------------------------------------------------------------------------
# OpenSTA run
# ----------------------------------------------------------------------------------------
SCRIPT = """\
foreach lib {{{libs}}} {{ read_liberty $lib }}
read_verilog {netlist}
link_design {top}
puts "== sdc"
read_sdc {sdc}
puts "== loops"
check_setup -verbose -loops
puts "== disabled"
report_disabled_edges
puts "== cells"
set refs {{}}
foreach inst [get_cells *] {{ lappend refs [get_property $inst ref_name] }}
foreach cell [lsort -unique $refs] {{
  set lib_cell [get_lib_cells */$cell]
  foreach port [get_lib_pins */$cell/*] {{
    puts "port $cell [get_name $port] [get_property $port direction]"
  }}
  foreach arc_set [$lib_cell timing_arc_sets] {{
    puts "arc $cell [[$arc_set from] name] [[$arc_set to] name] [string map {{{{ }} _}} [$arc_set role]]"
  }}
}}
puts "== pins"
foreach inst [get_cells *] {{
  foreach pin [get_pins -of_objects $inst] {{
    if {{[get_property $pin direction] eq "internal"}} {{ continue }}
    set net [get_nets -of_objects $pin]
    if {{$net ne ""}} {{
      puts "pin [get_full_name $inst] [get_property $inst ref_name] [get_name $pin] [get_full_name $net]"
    }}
  }}
}}
puts "== end"
"""


def run_sta(netlist: Path, libs: list[Path], sdc: Path = SDC, top: str = TOP) -> str:
    sta = shutil.which("sta")
    if not sta:
        raise LoopError("sta (OpenSTA) is not on PATH")
    for path in [netlist, sdc, *libs]:
        if not Path(path).is_file():
            raise LoopError(f"{path}: not found")
    with tempfile.TemporaryDirectory(prefix="uvring-loops-") as folder:
        script = Path(folder) / "loops.tcl"
        script.write_text(SCRIPT.format(libs=" ".join(str(Path(p).resolve()) for p in libs),
                                        netlist=Path(netlist).resolve(), top=top,
                                        sdc=Path(sdc).resolve()))
        try:
            run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)],
                                 capture_output=True, text=True, timeout=STA_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise LoopError(f"OpenSTA did not finish in {STA_TIMEOUT_S} s") from None
    text = run.stdout + run.stderr
    if run.returncode != 0 or "== end" not in text:
        tail = text.strip().splitlines()[-1:] or [f"exit {run.returncode}"]
        raise LoopError(f"OpenSTA failed: {tail[0]}")
    return text


# ----------------------------------------------------------------------------------------
# Report reader
# ----------------------------------------------------------------------------------------
LOOP_COUNT = re.compile(r"^Warning: There (?:are (\d+) combinational loops|is 1 combinational "
                        r"loop) in the design\.$")


def sections(text: str) -> dict[str, list[str]]:
    found, name = {}, None
    for line in text.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            found[name] = []
        elif name is not None and line.strip():
            found[name].append(line.rstrip())
    missing = [s for s in ("sdc", "loops", "disabled", "cells", "pins", "end") if s not in found]
    if missing:
        raise LoopError(f"OpenSTA's report has no section {missing[0]}")
    return found


def parse(text: str) -> Report:
    part = sections(text)
    report = Report(loops=0, sdc_messages=[line for line in part["sdc"]])
    for line in part["loops"]:
        match = LOOP_COUNT.match(line)
        if match:
            report.loops = int(match.group(1) or 1)
        elif not (line.startswith("  ") and (re.fullmatch(r"  \S+", line)
                                             or line.strip() in ("| loop cut point",)
                                             or set(line.strip()) == {"-"})):
            raise LoopError(f"unparsed line of check_setup: {line!r}")
    for line in part["disabled"]:
        fields, reasons = line.split(), set()
        while fields and fields[-1].rstrip(",") in REASONS:
            reasons.add(fields.pop().rstrip(","))
        # wire edge: driver pin, load pin; cell arc: instance, from, to, and "when: COND"
        # where the arc set is one of several conditional ones
        wire = len(fields) == 2 and all("/" in f for f in fields)
        arc = len(fields) in (3, 5) and "/" not in fields[0] and fields[3:4] in ([], ["when:"])
        if not reasons or not (wire or arc):
            raise LoopError(f"unparsed line of report_disabled_edges: {line!r}")
        edge = tuple(fields[:3])
        if "loop" in reasons:
            report.loop_edges.append(" ".join(fields))
        if "constraint" in reasons:
            report.cut_edges[edge] = report.cut_edges.get(edge, 0) + 1
    for line in part["cells"]:
        fields = line.split()
        if fields[:1] == ["port"] and len(fields) == 4:
            report.directions.setdefault(fields[1], {})[fields[2]] = fields[3]
        elif fields[:1] == ["arc"] and len(fields) == 5:
            if fields[4] == "combinational":
                report.arcs.setdefault(fields[1], []).append((fields[2], fields[3]))
                key = (fields[1], fields[2], fields[3])
                report.arc_sets[key] = report.arc_sets.get(key, 0) + 1
        else:
            raise LoopError(f"unparsed line of the cell arcs: {line!r}")
    for line in part["pins"]:
        fields = line.split()
        if fields[:1] != ["pin"] or len(fields) != 5:
            raise LoopError(f"unparsed line of the pins: {line!r}")
        _, inst, cell, pin, net = fields
        report.pins.setdefault(inst, (cell, {}))[1][pin] = net
    if not report.pins or not report.arcs:
        raise LoopError("OpenSTA's report holds no instance or no timing arc")
    return report


# ----------------------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------------------
def graph(report: Report) -> dict[str, set[str]]:
    """Timing graph as OpenSTA levelizes it, less the edges the SDC disabled: node -> its
    predecessors. Cell arcs are combinational arcs (timing checks and preset and clear arcs
    are not searched), cut where the SDC disabled every arc set of the pin pair; wire edges
    run from a net's driver to each load."""
    predecessors: dict[str, set[str]] = {}
    drivers, loads = {}, {}
    for inst, (cell, pins) in report.pins.items():
        for pin, net in pins.items():
            direction = report.directions.get(cell, {}).get(pin)
            if direction is None:
                raise LoopError(f"{inst}: {cell} has no pin {pin} in the Liberty read")
            (drivers if direction == "output" else loads).setdefault(net, []).append(f"{inst}/{pin}")
        for source, sink in set(report.arcs.get(cell, [])):
            cut = report.cut_edges.get((inst, source, sink), 0)
            if source in pins and sink in pins and cut < report.arc_sets[cell, source, sink]:
                predecessors.setdefault(f"{inst}/{sink}", set()).add(f"{inst}/{source}")
    for net, sources in drivers.items():
        for source in sources:
            for sink in loads.get(net, []):
                if (source, sink) not in report.cut_edges:
                    predecessors.setdefault(sink, set()).add(source)
    return predecessors


def uncut_loop(report: Report) -> list[str] | None:
    """One cycle of the timing graph left by the SDC's cuts, or None."""
    try:
        TopologicalSorter(graph(report)).prepare()
    except CycleError as exc:
        return list(exc.args[1])
    return None


def judge(report: Report) -> list[str]:
    """Failures of the project's own check: SDC messages and a loop the cuts leave."""
    failures = [f"read_sdc: {line}" for line in report.sdc_messages]
    if not report.cut_edges:
        failures.append("the SDC disables no edge")
    loop = uncut_loop(report)
    if loop:
        shown = " -> ".join(loop[:8]) + (" ..." if len(loop) > 8 else "")
        failures.append(f"a loop of {len(loop) - 1} pins is not cut: {shown}")
    return failures


def opensta_failures(report: Report) -> list[str]:
    """Failures of the plan's gate: OpenSTA reports a loop or disables an edge for loop."""
    failures = []
    if report.loops:
        failures.append(f"check_setup reports {report.loops} combinational loops")
    if report.loop_edges:
        failures.append(f"{len(report.loop_edges)} edges disabled for loop, first "
                        f"{report.loop_edges[0]}")
    return failures


# ----------------------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------------------
def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m uvring.ring.loops",
                                 description="loop cuts of the ring SDC under OpenSTA")
    ap.add_argument("netlist", type=Path)
    ap.add_argument("--sdc", type=Path, default=SDC)
    ap.add_argument("--lib", type=Path, action="append", required=True,
                    help="the project's Liberty of a corner (repeat for both)")
    ap.add_argument("--corner", choices=sorted(KIT_LIBS), action="append", required=True)
    args = ap.parse_args(argv)
    if len(args.lib) != len(args.corner):
        print("uvring.ring.loops: give one --corner for each --lib", file=sys.stderr)
        return 2
    failed = False
    for lib, corner in zip(args.lib, args.corner):
        try:
            report = parse(run_sta(args.netlist, [kit_lib(corner), lib], args.sdc))
        except (LoopError, kit.KitMissing) as exc:
            print(f"uvring.ring.loops: {corner}: {exc}", file=sys.stderr)
            return 1
        own, gate = judge(report), opensta_failures(report)
        print(f"{corner}: {len(report.cut_edges)} edges cut by the SDC; cut graph "
              f"{'has a loop' if own else 'acyclic'}; OpenSTA: {report.loops} loops, "
              f"{len(report.loop_edges)} edges disabled for loop")
        for line in own:
            print(f"  {line}", file=sys.stderr)
        failed |= bool(own)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
