# ----------------------------------------------------------------------------------------
# bench.py  Ring bench deck of the extracted block
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from . import rings, wordmap
from .census import CensusError, read_module
from .gatesim import RESET_NS, TOKEN_AT_NS, TOKEN_NS
from .model import Model, ModelError
from .rings import RINGS, Ring

# ----------------------------------------------------------------------------------------
# Window and step
# ----------------------------------------------------------------------------------------
# The transient pauses every CHECK_NS and stops MARGIN_NS after every ring's last counted
# edge, its eighth spacer completion after the token: the twin's eighth data completion came
# at 31.9 ns (tt) and 48.8 ns (ss), its spacer completion about half a period later. A ring
# that stops runs on to LIMIT_NS, where its measures fail.
STEP_PS       = 50            # maximum time step
LIMIT_NS      = 80.0          # end of the transient where an edge is missing
FIRST_CHECK_NS = 20.0         # first pause to count edges
CHECK_NS      = 2.0           # pause interval
MARGIN_NS     = 1.0           # run on past the last counted edge
EDGE_PS       = 50            # rise and fall of the reset and token sources
COUNT         = wordmap.DROPPED + wordmap.MEASURED + 1   # data completions counted
FIRST         = wordmap.DROPPED + 1                      # first measured revolution
TOLERANCE     = 0.1           # a rail's level within this share of the supply of its rail
MODEL_UNITS   = 1000.0        # event-model time allowed for the reset state to settle

FIGURES = ("cycle_rtz_ns", "cycle_rto_ns", "cycle_twin_ns", "speedup_rtz", "speedup_rto",
           "rto_cycle_ratio", "code_errors", "silent_rails", "stop_ns")


class BenchError(RuntimeError):
    """A ring set or netlist from which no bench can be written."""


# ----------------------------------------------------------------------------------------
# Names and levels
# ----------------------------------------------------------------------------------------
def done(ring: Ring) -> str:
    return f"{ring.port}_DONE".lower()


def rail(ring: Ring, bit: int, side: str) -> str:
    return f"{ring.port}_Q{side.upper()}{bit}".lower()


def edges(ring: Ring) -> tuple[str, str]:
    """DONE's edge at a data completion and at a spacer completion."""
    return ("rise", "fall") if ring.protocol.spacer == 0 else ("fall", "rise")


def rail_levels(spacer: int, word: tuple[int, ...]) -> list[tuple[int, int]]:
    """(true, false) rail levels of each bit of WORD, by the writer's code-word rule."""
    levels = []
    for bit in word:
        pairs = [(t, f) for t in (0, 1) for f in (0, 1)
                 if wordmap.code_word(spacer, [t], [f]) == (bit,)]
        if len(pairs) != 1:
            raise BenchError(f"spacer {spacer}: {len(pairs)} rail pairs carry bit {bit}")
        levels.append(pairs[0])
    return levels


def expected_words(stages: int, ring: Ring = RINGS[0]) -> dict[int, tuple[int, ...]]:
    """Stage 0's word in each measured revolution, by the ring's map and token."""
    word_map, token = rings.ring_map(ring)
    measured = wordmap.stage0_words(word_map, stages, token)
    return {FIRST + k: word for k, word in enumerate(measured)}


# ----------------------------------------------------------------------------------------
# Transient, stopped from counted edges
# ----------------------------------------------------------------------------------------
def transient(step_ps: int = STEP_PS, limit_ns: float = LIMIT_NS,
              first_check_ns: float = FIRST_CHECK_NS, ring_set=RINGS) -> list[str]:
    """Control lines that run the transient in pauses of CHECK_NS, count each ring's spacer
    completions after the token from DONE's samples (no measure, which would fail while the
    edges are missing), and stop MARGIN_NS after the last ring's COUNT-th one. A count is a
    mean times a length, so it is compared with COUNT less a half. A resume after the
    transient has ended would run it again, so the loop leaves at LIMIT_NS."""
    lines = ["* transient in pauses, stopped from counted edges",
             f"let limit = {limit_ns:g}n",
             f"let next = {first_check_ns:g}n",
             "stop when time > $&next",
             f"tran {step_ps}p {limit_ns:g}n 0 {step_ps}p",
             "let running = 1",
             "while running eq 1",
             "  let last = time[length(time) - 1]",
             "  let m = length(time) - 1",
             "  let k = length(time) - 2",
             f"  let after = time[1,$&m] gt {TOKEN_AT_NS}n",
             "  let counted = 1"]
    for ring in ring_set:
        _, back = edges(ring)
        now, before = "state[1,$&m]", "state[0,$&k]"
        change = f"({before} gt {now})" if back == "fall" else f"({now} gt {before})"
        lines += [f"  let state = v({done(ring)}) gt v(half)",
                  f"  let spacers = {change} * after",
                  "  let counted = counted and (mean(spacers) * length(spacers) gt "
                  f"{COUNT - 0.5})"]
    lines += ["  delete all",
              "  if last ge limit * 0.9999",
              "    let running = 0",
              "  else",
              "    if counted",
              f"      let next = last + {MARGIN_NS:g}n",
              "      let running = 0",
              "    else",
              f"      let next = last + {CHECK_NS:g}n",
              "    end",
              "    stop when time > $&next",
              "    resume",
              "  end",
              "end",
              "let stop_ns = time[length(time) - 1] * 1e9"]
    return lines


# ----------------------------------------------------------------------------------------
# Counting: measure and let lines, shared with the replayed traces of the tests
# ----------------------------------------------------------------------------------------
def counting(stages: int = rings.STAGES, ring_set=RINGS) -> list[str]:
    """Control lines after the transient: each ring's completion times, the rails at each
    measured completion, the flags and the figures. Every flag and figure is set to its
    failing value first, because a let that reads a failed measure leaves its target as it
    was."""
    last = FIRST + wordmap.MEASURED - 1
    lines = ["* supply and tolerance",
             "meas tran supply find v(vdd) at=1n",
             f"let tol = {TOLERANCE} * supply",
             "", "* failing values of the figures"]
    lines += ["let cycle_rtz_ns = 0", "let cycle_rto_ns = 0", "let cycle_twin_ns = 0",
              "let speedup_rtz = 0", "let speedup_rto = 0", "let rto_cycle_ratio = 0"]
    flags, silent = [], []
    for ring in ring_set:
        name, spacer = ring.name, ring.protocol.spacer
        words = expected_words(stages, ring)
        bits = len(words[FIRST])
        data, back = edges(ring)
        lines += ["", f"* ring {name}: completions after the token, {data} of {done(ring)} "
                  f"for data"]
        for k in (FIRST, COUNT):
            lines.append(f"meas tran {name}_d{k} when v({done(ring)})=v(half) {data}={k} "
                         f"td={TOKEN_AT_NS}n")
        lines.append(f"let {name}_period = ({name}_d{COUNT} - {name}_d{FIRST}) / "
                     f"{wordmap.MEASURED}")
        lines.append(f"* ring {name}: stage-0 rails at each measured completion")
        active_at: dict[tuple[int, str], list[str]] = {}
        spacer_at: dict[tuple[int, str], list[str]] = {}
        for revolution in range(FIRST, last + 1):
            k = revolution + 1
            levels = rail_levels(spacer, words[revolution])
            word_terms, spacer_terms = [], []
            for bit in range(bits):
                for side, level in zip("tf", levels[bit]):
                    sample = f"{name}_{side}{bit}d{k}"
                    idle = f"{name}_{side}{bit}s{k}"
                    lines.append(f"meas tran {sample} find v({rail(ring, bit, side)}) "
                                 f"when v({done(ring)})=v(half) {data}={k} td={TOKEN_AT_NS}n")
                    lines.append(f"meas tran {idle} find v({rail(ring, bit, side)}) "
                                 f"when v({done(ring)})=v(half) {back}={k} td={TOKEN_AT_NS}n")
                    word_terms.append(f"(abs({sample} - {level} * supply) gt tol)")
                    spacer_terms.append(f"(abs({idle} - {spacer} * supply) gt tol)")
                    active = 1 - spacer
                    active_at.setdefault((bit, side), []).append(
                        f"(abs({sample} - {active} * supply) lt tol)")
                    spacer_at.setdefault((bit, side), []).extend(
                        [f"(abs({sample} - {spacer} * supply) lt tol)",
                         f"(abs({idle} - {spacer} * supply) lt tol)"])
            word_flag, spacer_flag = f"{name}_word{k}", f"{name}_spacer{k}"
            lines += [f"let {word_flag} = 1",
                      f"let {word_flag} = " + " or ".join(word_terms),
                      f"let {spacer_flag} = 1",
                      f"let {spacer_flag} = " + " or ".join(spacer_terms)]
            flags += [word_flag, spacer_flag]
        lines.append(f"* ring {name}: a rail switched if it is active at a data completion "
                     f"and at the spacer at a completion")
        for bit in range(bits):
            for side in "tf":
                flag = f"{name}_silent_{side}{bit}"
                lines += [f"let {flag} = 1",
                          f"let {flag} = not ((" + " or ".join(active_at[bit, side]) + ") and ("
                          + " or ".join(spacer_at[bit, side]) + "))"]
                silent.append(flag)
    names = {ring.name for ring in ring_set}
    lines += ["", "* figures"]
    if {"rtz", "rto", "twin"} <= names:
        lines += ["let cycle_rtz_ns = rtz_period * 1e9", "let cycle_rto_ns = rto_period * 1e9",
                  "let cycle_twin_ns = twin_period * 1e9",
                  "let speedup_rtz = twin_period / rtz_period",
                  "let speedup_rto = twin_period / rto_period",
                  "let rto_cycle_ratio = rto_period / rtz_period"]
    for ring in ring_set:
        if ring.name not in rings.MEASURED:
            lines += [f"let {ring.name}_period_ns = {ring.name}_period * 1e9",
                      f'echo "ring {ring.name} period $&{ring.name}_period_ns ns"']
    lines += [f"let code_errors = {len(flags)}",
              "let code_errors = " + " + ".join(flags),
              f"let silent_rails = {len(silent)}",
              "let silent_rails = " + " + ".join(silent)]
    lines += [f'echo "{figure} = $&{figure}"' for figure in FIGURES]
    return lines


# ----------------------------------------------------------------------------------------
# Reset state from the logic model
# ----------------------------------------------------------------------------------------
def reset_state(design: rings.Block) -> dict[str, int]:
    """Level of every net of the written rings with reset asserted and the tokens idle."""
    model = Model(design.instances)
    for ring in RINGS:
        protocol = ring.protocol
        model.change(f"{ring.port}_{protocol.control}", 0 if protocol.control == "RESET_B" else 1)
        model.change(f"{ring.port}_{protocol.token}", protocol.spacer)
    model.run(MODEL_UNITS)
    if model.queue and any(model.pending.get(key) == (due, value)
                           for due, _, key, _, value in model.queue):
        raise BenchError(f"the reset state did not settle in {MODEL_UNITS:g} model units")
    return dict(model.level)


# ----------------------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------------------
def sources(design: rings.Block) -> list[str]:
    """Supplies, reset held from 0 and each TOKEN held from TOKEN_AT_NS, by PWL."""
    release = round(RESET_NS * 1000)
    token_on = round(TOKEN_AT_NS * 1000)
    token_off = round((TOKEN_AT_NS + TOKEN_NS) * 1000)
    lines = ["Vdd VDD 0 {vdd}", "Ehalf HALF 0 VDD 0 0.5"]
    for ring in RINGS:
        protocol = ring.protocol
        control, token = f"{ring.port}_{protocol.control}", f"{ring.port}_{protocol.token}"
        on = 0 if protocol.control == "RESET_B" else 1
        lines.append(f"V{control} {control} 0 pwl(" + points(
            [(0, on), (release, on), (release + EDGE_PS, 1 - on)]) + ")")
        idle = protocol.spacer
        lines.append(f"V{token} {token} 0 pwl(" + points(
            [(0, idle), (token_on, idle), (token_on + EDGE_PS, 1 - idle),
             (token_off, 1 - idle), (token_off + EDGE_PS, idle)]) + ")")
    return lines


def points(pairs: list[tuple[int, int]]) -> str:
    """PWL points of (time ps, logic level)."""
    return " ".join(f"{time}p {level(bit)}" for time, bit in pairs)


def level(bit: int) -> str:
    return "{vdd}" if bit else "0"


def port_order(design: rings.Block, routed: list[str]) -> list[str]:
    """The routed module's port order, which must hold the written ports and no other."""
    written = [name for _, name in design.ports]
    if sorted(routed) != sorted(written):
        extra = sorted(set(routed) - set(written))
        lost = sorted(set(written) - set(routed))
        raise BenchError(f"the routed ports differ from the written ones: "
                         f"{'added ' + extra[0] if extra else 'lost ' + lost[0]}")
    return list(routed)


def deck(design: rings.Block, header: list[str], ports: list[str], step_ps: int = STEP_PS,
         limit_ns: float = LIMIT_NS, routed_nets: set[str] | None = None) -> str:
    """The bench deck. ROUTED_NETS, the routed netlist's nets where given, must hold every
    net that the .nodeset names, because ngspice skips a .nodeset of a missing node in
    silence."""
    ports = port_order(design, ports)
    state = reset_state(design)
    if routed_nets is not None:
        lost = sorted(set(state) - set(routed_nets))
        if lost:
            raise BenchError(f"{len(lost)} written nets are not in the routed netlist, first "
                             f"{lost[0]}")
    outputs = {name for direction, name in design.ports if direction == "output"}
    lines = [f"{rings.TOP} ring bench: periods, speed-ups and stage-0 words after extraction"]
    lines += [f"* {line}" for line in header]
    lines += ["", "* supplies, reset and tokens"] + sources(design)
    lines += ["", "* the extracted block, ports in the module's order then VDD and VSS"]
    lines += wrap(f"Xdut {' '.join(ports)} VDD 0 {rings.TOP}")
    lines += ["", "* reset state of every net of the written rings, from the logic model"]
    inputs = {name for direction, name in design.ports if direction == "input"}
    nodes = []
    for net in sorted(set(state) - inputs):
        node = net if net in outputs else f"xdut.{net}"
        nodes.append(f"v({node.lower()})={level(state[net])}")
    lines += wrap(".nodeset " + " ".join(nodes))
    lines += ["", ".control"] + transient(step_ps, limit_ns) + [""]
    lines += counting(design.stages)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def wrap(card: str, width: int = 96) -> list[str]:
    out, current = [], ""
    for word in card.split(" "):
        if current and len(current) + 1 + len(word) > width:
            out.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    return out + [current]


# ----------------------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------------------
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


def figures(text: str) -> dict[str, float]:
    """The bench's figures from its output; BenchError where one is missing or unread."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match.group(1) in FIGURES:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"figure line not read: {line.strip()}") from None
    missing = [f for f in FIGURES if f not in found]
    if missing:
        raise BenchError(f"the bench printed no {missing[0]}")
    return found


# ----------------------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------------------
def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m uvring.ring.bench",
                                 description=f"the ring bench deck of the extracted {rings.TOP}")
    ap.add_argument("netlist", type=Path, help="the routed netlist (6_final.v), for its port order")
    ap.add_argument("--out", type=Path, default=Path("build/block/bench.sp"))
    ap.add_argument("--step-ps", type=int, default=STEP_PS, help="maximum time step, ps")
    ap.add_argument("--limit-ns", type=float, default=LIMIT_NS,
                    help="end of the transient where an edge is missing, ns")
    args = ap.parse_args(argv)
    if args.step_ps <= 0 or args.limit_ns <= FIRST_CHECK_NS:
        print(f"uvring.ring.bench: step {args.step_ps} ps or limit {args.limit_ns:g} ns out of "
              f"range", file=sys.stderr)
        return 2
    try:
        module = read_module(args.netlist)
        routed = list(module["ports"])
        design = rings.block()
        header = [f"Generated by uvring.ring.bench (python3 -m uvring.ring.bench --step-ps "
                  f"{args.step_ps} --limit-ns {args.limit_ns:g}); do not edit.",
                  f"Maximum step {args.step_ps} ps; stop {MARGIN_NS:g} ns after the last counted "
                  f"edge, checked every {CHECK_NS:g} ns, {args.limit_ns:g} ns at most; reset held "
                  f"{RESET_NS:g} ns, "
                  f"each TOKEN held {TOKEN_NS:g} ns from {TOKEN_AT_NS:g} ns.",
                  f"Periods from data completions {FIRST} and {COUNT} of DONE; words of "
                  f"revolutions {FIRST} to {FIRST + wordmap.MEASURED - 1}."]
        text = deck(design, header, routed, args.step_ps, args.limit_ns,
                    set(module.get("netnames", {})))
    except (BenchError, CensusError, ModelError, rings.RingError, wordmap.MapError) as exc:
        print(f"uvring.ring.bench: {exc}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"{args.out}: ring bench, step {args.step_ps} ps, limit {args.limit_ns:g} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
