# ----------------------------------------------------------------------------------------
# extracted.py  worst_stage of the extracted rings in ngspice
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .. import kit
from ..charz import measure, runner
from ..ring import rings
from ..ring.rings import MEASURED_RINGS as RINGS, Ring
from . import cycle

TIMEOUT_S = 3600              # stops a hung ngspice only; the run's length is its stop time
DATA = "{ring}.data"          # one wrdata file a ring


class StudyError(RuntimeError):
    """A bench deck, run or waveform from which no trace can be made."""


# ----------------------------------------------------------------------------------------
# Deck: the ring bench's, with its figures replaced by the nets' waveforms
# ----------------------------------------------------------------------------------------
def probes(ring: Ring, stages: int, ports: set[str]) -> dict[str, str]:
    """Every net between the ring's cells by its probe, as the ring bench names it: a port at
    the top, any other net inside the block instance xdut."""
    nets = sorted({net for inst in cycle.structure(ring, stages).instances
                   for net in inst.pins.values()})
    return {(f"v({net.lower()})" if net in ports else f"v(xdut.{net.lower()})"): net
            for net in nets}


def split(bench: str) -> tuple[str, list[str], str]:
    """The bench deck's title, its lines before .control, and its tran line."""
    lines = bench.splitlines()
    if not lines or lines[0].startswith((".", "*", "+")) or not lines[0].strip():
        raise StudyError("the ring bench deck has no title line")
    starts = [k for k, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(starts) != 1:
        raise StudyError(f"the ring bench deck holds {len(starts)} .control lines, not one")
    body = lines[1:starts[0]]
    trans = [line.strip() for line in lines[starts[0] + 1:] if line.strip().lower().startswith(
        "tran ")]
    if len(trans) != 1:
        raise StudyError(f"the ring bench deck holds {len(trans)} tran lines, not one")
    if not any(line.lower().startswith("xdut ") for line in body):
        raise StudyError("the ring bench deck instantiates no xdut")
    return lines[0], body, trans[0]


def deck(bench: str, netlist: Path, corner: runner.Corner, stages: int,
         design: rings.Block) -> str:
    """The ring bench deck with the kit's models, the extracted netlist and the corner, and
    in place of its figures one wrdata file a ring of every net between the ring's cells."""
    title, body, tran = split(bench)
    ports = {name for _, name in design.ports}
    lines = [f"{title} (study: every ring net)",
             "* Written by uvring.study.extracted (make study) from the ring bench deck; do not edit.",
             f".lib {runner.MODELS} {corner.section}",
             f".include {Path(netlist).resolve()}",
             f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}",
             "* the default sparse solver did not finish the block's operating point in 13.6 min",
             ".option klu",
             ""]
    lines += body
    lines += [".control", tran, "set wr_singlescale", "set wr_vecnames"]
    for ring in RINGS:
        lines.append(f"wrdata {DATA.format(ring=ring.name)} " + " ".join(
            probes(ring, stages, ports)))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------------------
# Waveforms to traces
# ----------------------------------------------------------------------------------------
def stop_time(tran: str) -> float:
    """The stop time of a tran line, in s."""
    fields = tran.split()
    try:
        return spice_number(fields[2])
    except (IndexError, ValueError):
        raise StudyError(f"no stop time in {tran!r}") from None


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(text: str) -> float:
    text = text.lower()
    if text and text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def changes(path: Path, names: dict[str, str], stop: float, vdd: float
            ) -> dict[str, list[tuple[float, str]]]:
    """Level changes of each probed net at half the supply, in ns, keyed by net name; the
    first sample gives each net's starting level."""
    try:
        data = measure.read_tran(path, list(names), stop)
    except measure.MeasureError as exc:
        raise StudyError(str(exc)) from None
    time, half = data["time"], vdd / 2
    found = {}
    for name, net in names.items():
        wave = data[name]
        level = "1" if wave[0] > half else "0"
        events = [(time[0] * 1e9, level)]
        rises = measure.crossings(time, wave, half, measure.RISE)
        falls = measure.crossings(time, wave, half, measure.FALL)
        for when, new in sorted([(t, "1") for t in rises] + [(t, "0") for t in falls]):
            events.append((when * 1e9, new))
        found[net] = events
    return found


def traces(folder: Path, tran: str, corner: runner.Corner, design: rings.Block,
           step: float) -> dict[str, cycle.Trace]:
    """One trace a ring from the run's wrdata files; its time step is the run's largest."""
    ports = {name for _, name in design.ports}
    stop = stop_time(tran)
    found = {}
    for ring in RINGS:
        names = probes(ring, design.stages, ports)
        nets = changes(folder / DATA.format(ring=ring.name), names, stop, corner.vdd)
        found[ring.name] = cycle.Trace(ring, design.stages, nets, step)
    return found


def max_step(tran: str) -> float:
    """The largest time step of a tran line (its fourth field, else its first), in ns."""
    fields = tran.split()
    try:
        return spice_number(fields[4] if len(fields) > 4 else fields[1]) * 1e9
    except (IndexError, ValueError):
        raise StudyError(f"no time step in {tran!r}") from None


# ----------------------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------------------
def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m uvring.study.extracted",
                                 description="worst_stage of the extracted rings in ngspice")
    ap.add_argument("--bench", type=Path, default=Path("build/ring/bench.sp"),
                    help="the ring bench deck (python3 -m uvring.ring.bench)")
    ap.add_argument("--netlist", type=Path, default=Path("build/extracted/uv_ringtop.spice"),
                    help="the extracted block (signoff extract)")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--out", type=Path, default=Path("build/study"))
    args = ap.parse_args(argv)
    try:
        for path in (args.bench, args.netlist):
            if not path.is_file():
                raise StudyError(f"{path}: not found")
        corner = runner.corners()[args.corner]
        design = rings.block()
        bench = args.bench.read_text()
        text = deck(bench, args.netlist, corner, design.stages, design)
        _, _, tran = split(bench)
        folder = runner.prepare(args.out, runner.kit_files())
        runner.run(folder, "study", text, [DATA.format(ring=r.name) for r in RINGS], TIMEOUT_S)
        found = traces(folder, tran, corner, design, max_step(tran))
        results = {name: cycle.worst_stage(trace) for name, trace in found.items()}
    except (StudyError, cycle.CycleError, runner.RunFailed, kit.KitMissing, KeyError,
            rings.RingError) as exc:
        print(f"uvring.study.extracted: {exc}", file=sys.stderr)
        return 1
    lines = [f"Limiting cycles of the extracted rings at {args.corner} ({args.bench}):"]
    lines += [f"  {cycle.summary(result)}" for result in results.values()]
    (args.out / "study.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
