# ----------------------------------------------------------------------------------------
# leak.py  Bench leak: static power of the cells' spacers and data
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import json
import sys
from collections import deque
from dataclasses import dataclass
from pathlib import Path

from .. import kitgates
from ..charz import arcs, deck, measure, runner
from ..charz.arcs import FUNCTIONS
from . import power
from .power import Copy, PowerError, Source

REPO = Path(__file__).resolve().parents[2]
DECK = REPO / "benches" / "leak.sp"
DATA = "leak.data"
CELL_FUNCTIONS = {"uv_c2_1": "C2", "uv_c2r_1": "C2R", "uv_c2s_1": "C2S",
                  "uv_drreg_r_1": "DRREG_R", "uv_drreg_s_1": "DRREG_S"}

# ----------------------------------------------------------------------------------------
# Held states
# ----------------------------------------------------------------------------------------
@dataclass(frozen=True)
class State:
    name: str
    cell: str
    inputs: dict
    stored: int | tuple               # Q, or (QT, QF)
    about: str

    @property
    def function(self) -> arcs.Function:
        return FUNCTIONS[CELL_FUNCTIONS[self.cell]]


def states() -> list[State]:
    """RTO-C Table I (uv_c2_1 at 00 and 11), Table II (each protocol's resettable or settable
    C2 holding its spacer), and the register bits holding their spacer and a data word, in
    the states of the kit-gate comparison."""
    found = [
        State("c2_00", "uv_c2_1", {"A": 0, "B": 0}, 0, "inputs and output at 0"),
        State("c2_11", "uv_c2_1", {"A": 1, "B": 1}, 1, "inputs and output at 1"),
        State("c2r_spacer", "uv_c2r_1", {"A": 0, "B": 0, "RESET_B": 1}, 0,
              "the 0 spacer, RESET_B released"),
        State("c2s_spacer", "uv_c2s_1", {"A": 1, "B": 1, "SET": 0}, 1,
              "the 1 spacer, SET released"),
    ]
    for register in kitgates.REGISTERS:
        for kind, (inputs, stored) in register.states().items():
            found.append(State(f"{register.uvring[3:-2]}_{kind}", register.uvring,
                               dict(zip(register.inputs, inputs)), stored,
                               f"{kind} held, {register.label(inputs)}"))
    for state in found:
        function = state.function
        if function.next_state(state.stored, **state.inputs) != state.stored:
            raise PowerError(f"{state.name}: {arcs.side_label(state.inputs)} does not hold "
                             f"{arcs.state_label(function, state.stored)}")
    return found


# Each ratio is the return-to-zero state's static power over the return-to-one state's.
RATIOS = (
    ("c2_ratio",       "c2_00",          "c2_11"),
    ("c2rs_ratio",     "c2r_spacer",     "c2s_spacer"),
    ("reg_ratio",      "drreg_r_spacer", "drreg_s_spacer"),
    ("reg_data_ratio", "drreg_r_data",   "drreg_s_data"),
)


# ----------------------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------------------
def net(pin: str, state: State) -> str:
    return f"{pin.lower()}_{state.name}"


def copy_of(state: State) -> Copy:
    return Copy(state.name, Source(f"Vvdd_{state.name}", net("VDD", state)),
                tuple(Source(f"V{net(pin, state)}", net(pin, state)) for pin in state.inputs))


def schematic(cell: str) -> Path:
    return REPO / "cdl" / f"{cell}.cdl"


def nodesets(state: State) -> list[str]:
    """Each output at its level and the net that holds its inverse at the other."""
    inverse = deck.inverse_nets(schematic(state.cell), state.cell, state.function)
    found = []
    for output, level in arcs.levels_of(state.function, state.stored).items():
        if output not in inverse:
            raise PowerError(f"{state.cell}: no net holds the inverse of {output}")
        found.append(f"v({net(output, state)})={'{vdd}' if level else '0'}")
        found.append(f"v(x{state.name}.{inverse[output]})={'0' if level else '{vdd}'}")
    return found


def bench_deck(chosen: list[State] | None = None) -> str:
    chosen = states() if chosen is None else chosen
    lines = [
        "uvring bench leak: the cells' spacers and data held at DC operating points",
        *power.banner("leak.sp", "Held spacers and data of the cells"),
        "* Written by uvring.study.leak (python3 -m uvring.study.leak deck); do not edit.",
        "* One copy of a cell for each held state, with its own VDD and input sources. A stack",
        "* node between two off devices settles over about 100 us, so each state is a DC",
        "* operating point, not a hold. .nodeset on every output and on the net that holds its",
        "* inverse picks the stored value; the post script checks each output's level.",
        "",
    ]
    picks, vectors = [], []
    for state in chosen:
        ports = deck.subckt_ports(schematic(state.cell), state.cell)
        lines.append(f"* {state.name}: {state.cell} {arcs.side_label(state.inputs)} "
                     f"{arcs.state_label(state.function, state.stored)} ({state.about})")
        lines.append(f"Vvdd_{state.name} {net('VDD', state)} 0 {{vdd}}")
        for pin, level in state.inputs.items():
            lines.append(f"V{net(pin, state)} {net(pin, state)} 0 {'{vdd}' if level else '0'}")
        nets = ["0" if port == "VSS" else net(port, state) for port in ports]
        lines += [f"X{state.name} {' '.join(nets)} {state.cell}", ""]
        picks += nodesets(state)
        vectors += copy_of(state).vectors()
        vectors += [f"v({net(output, state)})" for output in state.function.outputs]
    lines += [f".nodeset {pick}" for pick in picks]
    lines += [
        "",
        f".option abstol={power.ABSTOL_A:g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "save " + " ".join(vectors),
        "op",
        f"wrdata {DATA} " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------------------
def check_outputs(data: dict, state: State, where: str) -> None:
    vdd = data[copy_of(state).supply.voltage]
    for output, level in arcs.levels_of(state.function, state.stored).items():
        vector = f"v({net(output, state)})"
        if vector not in data:
            raise PowerError(f"{where}: no vector {vector}")
        if abs(data[vector] - level * vdd) > measure.RAIL_PCT / 100 * vdd:
            raise PowerError(f"{where}, {state.name}: {output} settled at {data[vector]:.4f} V, "
                             f"not {level * vdd:g} V (the wrong stored state)")


def state_powers(path: Path, chosen: list[State] | None = None) -> dict[str, dict[str, float]]:
    """Each state's static power in W, from VDD alone and from all sources."""
    chosen = states() if chosen is None else chosen
    names = []
    for state in chosen:
        names += copy_of(state).vectors()
        names += [f"v({net(output, state)})" for output in state.function.outputs]
    try:
        data = measure.read_op(path, names)
    except measure.MeasureError as exc:
        raise PowerError(str(exc)) from None
    found = {}
    for state in chosen:
        check_outputs(data, state, str(path))
        found[state.name] = power.held_power(data, copy_of(state), str(path))
    return found


def figures(powers: dict[str, dict[str, float]]) -> dict[str, float]:
    """Each state's power in pW and each ratio, all sources and VDD alone."""
    found = {}
    for name, watts in powers.items():
        found[f"{name}_pw"] = watts["all"] * 1e12
        found[f"{name}_vdd_pw"] = watts["vdd"] * 1e12
    for ratio, zero, one in RATIOS:
        for kind, suffix in (("all", ""), ("vdd", "_vdd")):
            if not powers[one][kind] > 0:
                raise PowerError(f"{one}: static power {powers[one][kind]:g} W is not positive")
            found[f"{ratio}{suffix}"] = powers[zero][kind] / powers[one][kind]
    return found


# ----------------------------------------------------------------------------------------
# Check of the operating points by long holds (outside CI)
# ----------------------------------------------------------------------------------------
HOLD_PERIOD_PS = 600.0        # one setup vector to the next
HOLD_RAMP_PS   = 55.0         # 33 ps 20-80%
HOLD_STEP_S    = 1e-6         # largest step of the hold
WINDOWS        = 10           # mean power over [2^k, 2^(k+1)] us after the last edge, to 1.024 ms
AGREE_PCT      = 1.0          # the last two windows
HOLD_PCT       = 1.0          # the operating point against the last window


def reach(state: State) -> list[dict]:
    """Legal input vectors, one input changing a step, from a vector that sets the stored
    state to the state's inputs holding its stored state, with an output moving on the way
    (breadth first), so that the outputs and the nodes inside the cell reach the state by real
    edges."""
    function = state.function
    starts = [(v, arcs.forced(function, v)) for v in arcs.vectors(function)]
    queue = deque((v, q, False, [v]) for v, q in starts if q is not None)
    seen = {(tuple(v.values()), q, False) for v, q, _, _ in queue}
    while queue:
        vector, stored, moved, path = queue.popleft()
        if moved and vector == state.inputs and stored == state.stored:
            return path
        for pin in function.inputs:
            step = {**vector, pin: 1 - vector[pin]}
            if not function.legal(**step):
                continue
            after = function.next_state(stored, **step)
            key = (tuple(step.values()), after, moved or after != stored)
            if key not in seen:
                seen.add(key)
                queue.append((step, after, key[2], path + [step]))
    raise PowerError(f"{state.name}: no input sequence reaches it with an output moving")


def hold_deck(chosen: list[State], corner: runner.Corner) -> tuple[str, float, float]:
    """One transient of every state, each reached by real edges from another stored state,
    then held; the deck, the last edge (s) and the stop time (s)."""
    sequences = {s.name: reach(s) for s in chosen}
    longest = max(len(seq) for seq in sequences.values())
    last_edge = (longest - 1) * HOLD_PERIOD_PS * 1e-12
    stop = last_edge + 2 ** WINDOWS * 1e-6
    lines = [f"uvring leak: operating points against long holds at {corner.name}",
             "* Written by uvring.study.leak (python3 -m uvring.study.leak hold).", ""]
    vectors = []
    for state in chosen:
        sequence = sequences[state.name]
        padded = [sequence[0]] * (longest - len(sequence)) + sequence
        ports = deck.subckt_ports(schematic(state.cell), state.cell)
        lines.append(f"* {state.name}: " + " / ".join(arcs.side_label(v) for v in padded))
        lines.append(f"Vvdd_{state.name} {net('VDD', state)} 0 {{vdd}}")
        for pin in state.inputs:
            wave = deck.pwl(padded, pin, corner.vdd, HOLD_RAMP_PS, HOLD_PERIOD_PS)
            lines.append(f"V{net(pin, state)} {net(pin, state)} 0 {wave}")
        nets = ["0" if port == "VSS" else net(port, state) for port in ports]
        lines += [f"X{state.name} {' '.join(nets)} {state.cell}", ""]
        vectors += copy_of(state).vectors()
        vectors += [f"v({net(output, state)})" for output in state.function.outputs]
    lines += [
        "* Gear integration: the trapezoidal rule rings at steps of 1 us.",
        f".option abstol={power.ABSTOL_A:g} method=gear",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "save " + " ".join(vectors),
        f"tran 10p {stop:.12g} 0 {HOLD_STEP_S:g}",
        f"wrdata hold.data " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", last_edge, stop


def window_means(data: dict, copy: Copy, last_edge: float) -> list[tuple[float, float]]:
    """Mean power from all sources over each window [2^k, 2^(k+1)] us after the last edge:
    (window end in s, W)."""
    t = data["time"]
    found = []
    for k in range(WINDOWS):
        start, end = last_edge + 2 ** k * 1e-6, last_edge + 2 ** (k + 1) * 1e-6
        total = sum(power.energy(t, data[s.voltage], data[s.current], start, end)
                    for s in copy.sources)
        found.append((end, total / (end - start)))
    return found


def settled(means: list[tuple[float, float]], where: str) -> float:
    """The last two windows' difference in %; PowerError past AGREE_PCT."""
    if len(means) < 2 or not means[-2][1] > 0:
        raise PowerError(f"{where}: no two windows of positive power")
    agree = abs(means[-1][1] / means[-2][1] - 1) * 100
    if agree > AGREE_PCT:
        raise PowerError(f"{where}: the last two windows differ by {agree:.3f}%, more than "
                         f"{AGREE_PCT:g}%: hold longer")
    return agree


def against_hold(op: float, last: float, where: str) -> float:
    """The operating point's difference from the last window in %; PowerError past
    HOLD_PCT."""
    if not last > 0:
        raise PowerError(f"{where}: the last window's power {last:g} W is not positive")
    difference = (op / last - 1) * 100
    if abs(difference) > HOLD_PCT:
        raise PowerError(f"{where}: the operating point lies {difference:+.3f}% from the 1 ms "
                         f"hold, more than {HOLD_PCT:g}%")
    return difference


def hold_check(corner_name: str, folder: Path, echo=print) -> dict:
    corner = runner.corners()[corner_name]
    chosen = states()
    text, last_edge, stop = hold_deck(chosen, corner)
    netlists = [REPO / "build" / "extracted" / f"{cell}.spice"
                for cell in sorted({s.cell for s in chosen})]
    power.run_alone(folder / "hold", "hold", text, corner, netlists, ["hold.data"])
    names = []
    for state in chosen:
        names += copy_of(state).vectors()
    try:
        data = measure.read_tran(folder / "hold" / "hold.data", names, stop)
    except measure.MeasureError as exc:
        raise PowerError(str(exc)) from None

    op_text = bench_deck(chosen)
    power.run_alone(folder / "op", "leak", op_text, corner, netlists, [DATA])
    held = state_powers(folder / "op" / DATA, chosen)
    result = {}
    for state in chosen:
        means = window_means(data, copy_of(state), last_edge)
        agree = settled(means, f"{corner_name} {state.name}")
        against = against_hold(held[state.name]["all"], means[-1][1],
                               f"{corner_name} {state.name}")
        result[state.name] = {"windows_pW": [round(w * 1e12, 4) for _, w in means],
                              "last_two_pct": round(agree, 4),
                              "op_pW": round(held[state.name]["all"] * 1e12, 4),
                              "op_against_hold_pct": round(against, 4)}
        echo(f"{corner_name} {state.name}: windows to {means[-1][0] * 1e3:.3f} ms "
             f"{' '.join(f'{w * 1e12:.2f}' for _, w in means)} pW; last two {agree:.3f}%; "
             f"operating point {held[state.name]['all'] * 1e12:.3f} pW, {against:+.3f}% "
             f"of the last window")
    return result


# ----------------------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------------------
def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m uvring.study.leak")
    sub = parser.add_subparsers(dest="command", required=True)
    written = sub.add_parser("deck", help="write benches/leak.sp")
    written.add_argument("--out", type=Path, default=DECK)
    sub.add_parser("post", help="print the figures from the run in $SIGNOFF_DIR")
    hold = sub.add_parser("hold", help="check the operating points against 1 ms holds")
    hold.add_argument("--corner", default="tt")
    hold.add_argument("--folder", type=Path, default=REPO / "build" / "study" / "leak_hold")
    args = parser.parse_args(argv)
    try:
        if args.command == "deck":
            args.out.write_text(bench_deck())
            print(f"wrote {args.out}")
        elif args.command == "post":
            print(power.figure_lines(figures(state_powers(power.run_folder() / DATA))))
        else:
            result = hold_check(args.corner, args.folder / args.corner)
            out = args.folder / f"hold_{args.corner}.json"
            out.write_text(json.dumps(result, indent=1) + "\n")
            print(f"wrote {out}")
    except (PowerError, deck.DeckError, runner.RunFailed, arcs.ArcError) as exc:
        print(f"leak: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
