# ----------------------------------------------------------------------------------------
# constraints.py  Recovery, removal and least pulse width by boundary search
# ----------------------------------------------------------------------------------------
from __future__ import annotations

from pathlib import Path

from . import arcs, deck, measure, runner, search
from .arcs import Function, Pulse, Race, Start, side_label, start_label, start_tag, stored
from .measure import FALL, RISE

# ----------------------------------------------------------------------------------------
# Trial plan (ps)
# ----------------------------------------------------------------------------------------
TRANSITION_PS  = 33.0         # both pins
LOAD_FF        = 2.5
SETTLE_PS      = 800.0        # from the last edge to the end, where the stored value is read
RACE_RANGE_PS  = (-100.0, 500.0)        # related edge after the pin's edge, 50% to 50%
PULSE_RANGE_PS = (10.0, 410.0)          # pulse width, 50% to 50%
ROUNDS         = 3                      # ngspice runs a search
COPIES         = 9                      # trial offsets a run

# A run's cost grows with its copies times its time points, and each copy's edges add time
# points for every copy, so three runs of nine copies (a bracket of 75, 7.5, then 0.75 ps over
# a race's range) cost less than two runs of 31 and 19 copies for a like bracket.

# Stated value: the working end of the bracket plus the larger of MARGIN_PS and MARGIN_PCT of
# the boundary, because the sign-off simulates again at a load of its own. The load moves the
# boundary: uv_c2r_1 at tt, RESET_B against A, 80.4 ps with no load, 84.1 ps at 2.5 fF and
# 91.6 ps at 10 fF (pulse width 151.8, 158.2 and 173.2 ps). 30% short of the value must still
# disturb the cell, which holds while the margin stays well under 40%.
MARGIN_PS  = 2.0
MARGIN_PCT = 10.0

DEFINITION = (
    "boundary: where the stored output flips, found over copies of the cell in three runs of "
    "nine trial offsets, the first over the range and each later one inside the bracket, both "
    "pins at 33 ps, 50% to 50%, the output loaded "
    "with 2.5 fF and read 800 ps after the last edge; recovery: the related edge after the "
    "pin's edge; removal: the pin's edge after the related edge (the race's boundary negated); "
    "min_pulse_width: the pulse at the stated level; value: the working end of the bracket "
    "plus the larger of 2 ps and 10% of the boundary; each the worst side state")


class ConstraintError(RuntimeError):
    """A race or pulse whose boundary cannot be found."""


def margin(boundary_ps: float) -> float:
    return max(MARGIN_PS, MARGIN_PCT / 100 * abs(boundary_ps))


def edge_level(edge: str) -> int:
    return 1 if edge == RISE else 0


def trials(folder: Path, name: str, cell: str, ports: list[str], netlist: Path,
           corner: runner.Corner, function: Function, start: dict, q,
           offsets: list[float], events, title: str,
           read: tuple[str, ...] | None = None) -> list:
    """One run, a copy a trial offset; the stored level of the outputs read at the end of
    each (a level where one is read, else a tuple; None for a level between the rails).

    events(offset, t0) gives each copy's events (pin, 50% time, level), none before t0 (ps).
    read defaults to every output; every output is checked at its stored level after the
    setup."""
    read = function.outputs if read is None else read
    sequence = arcs.setup_sequence(function, start, q)
    slots = len(sequence)
    t0 = slots * deck.PERIOD_PS
    ramp = TRANSITION_PS / measure.RAMP_SHARE
    waves = [events(x, t0 + ramp / 2) for x in offsets]
    last = max(when for copy in waves for _, when, _ in copy)
    stop_ps = last + ramp / 2 + SETTLE_PS
    copies = [deck.Copy(f"offset {x:.6g} ps", deck.setup_waves(function, sequence, slots, ramp, w),
                        ramp, LOAD_FF) for x, w in zip(offsets, waves)]
    outputs = function.outputs
    text, vectors = deck.copies_deck(
        cell, ports, netlist, corner, function, copies, stop_ps,
        [f"v({output})" for output in outputs], f"{name}.data", title,
        [f"Setup vectors one each {deck.PERIOD_PS:g} ps: "
         + " / ".join(side_label(v) for v in sequence),
         f"Edges at {TRANSITION_PS:g} ps, load {LOAD_FF:g} fF; {' and '.join(read)} "
         f"{'is' if len(read) == 1 else 'are'} read {SETTLE_PS:g} ps after the last edge."])
    runner.run(folder, name, text, [f"{name}.data"])
    data = measure.read_tran(folder / f"{name}.data", vectors, stop_ps * 1e-12)
    levels = arcs.levels_of(function, q)
    outcomes = []
    for k in range(len(copies)):
        found = {}
        for output, vector in zip(outputs, vectors[k * len(outputs):(k + 1) * len(outputs)]):
            try:
                measure.check_level(data["time"], data[vector], t0 * 1e-12, bool(levels[output]),
                                    corner.vdd, f"{output} after the setup")
            except measure.MeasureError as exc:
                raise ConstraintError(f"{folder / name}.data, copy {k}: {exc}") from None
            found[output] = measure.outcome(measure.value_at(data["time"], data[vector],
                                                             stop_ps * 1e-12), corner.vdd)
        values = tuple(found[output] for output in read)
        outcomes.append(values[0] if len(values) == 1 else values)
    return outcomes


def race_job(folder: Path, tag: str, cell: str, ports: list[str], netlist: Path,
             corner: runner.Corner, function: Function, race: Race, start: Start) -> dict:
    """Boundary of the related edge's delay after the pin's edge, from one side state."""
    low, high = RACE_RANGE_PS
    levels = start_tag(function, start.side, start.q)
    read = start.outputs or function.outputs
    runs = []

    def simulate(offsets: list[float]) -> list[int | None]:
        lead = max(0.0, -min(offsets))

        def events(offset: float, t0: float):
            return [(race.pin, t0 + lead, edge_level(race.pin_edge)),
                    (race.related_pin, t0 + lead + offset, edge_level(race.related_edge))]

        name = f"{tag}_{race.name}{levels}_{len(runs)}"
        runs.append(str(folder / f"{name}.cir"))
        return trials(folder, name, cell, ports, netlist, corner, function, start.vector,
                      start.q, offsets, events,
                      f"{race.pin} {race.pin_edge} against {race.related_pin} "
                      f"{race.related_edge}, side {start_label(function, start.side, start.q)}, "
                      f"{len(offsets)} trials", read)

    try:
        found = search.find_boundary(simulate, low, high, ROUNDS, COPIES,
                                     arcs.pick(function, start.q_related_first, read),
                                     arcs.pick(function, start.q_pin_first, read))
    except search.SearchError as exc:
        raise ConstraintError(f"{cell} {corner.name} {race.name} side "
                              f"{start_label(function, start.side, start.q)}: {exc}") from None
    record = {"side": start.side, "q": stored(function, start.q), "boundary": found, "decks": runs,
              "setup": [side_label(v) for v in arcs.setup_sequence(function, start.vector, start.q)]}
    if len(function.outputs) > 1:
        record["outputs"] = list(read)
    return record


def pulse_job(folder: Path, tag: str, cell: str, ports: list[str], netlist: Path,
              corner: runner.Corner, function: Function, pulse: Pulse,
              start: tuple[dict, dict, int, int]) -> dict:
    """Least width of a pulse that changes the stored output, from one side state."""
    side, vector, q, after = start
    low, high = PULSE_RANGE_PS
    active = 1 if pulse.level == "high" else 0
    levels = start_tag(function, side, q)
    read = arcs.changed(function, q, after)
    runs = []

    def events(width: float, t0: float):
        return [(pulse.pin, t0, active), (pulse.pin, t0 + width, 1 - active)]

    def simulate(widths: list[float]) -> list[int | None]:
        name = f"{tag}_{pulse.name}{levels}_{len(runs)}"
        runs.append(str(folder / f"{name}.cir"))
        return trials(folder, name, cell, ports, netlist, corner, function, vector, q, widths,
                      events, f"{pulse.pin} pulse {pulse.level}, side {side_label(side)} "
                      f"{arcs.state_label(function, q)}, {len(widths)} trials", read)

    try:
        found = search.find_boundary(simulate, low, high, ROUNDS, COPIES,
                                     arcs.pick(function, q, read), arcs.pick(function, after, read))
    except search.SearchError as exc:
        raise ConstraintError(f"{cell} {corner.name} {pulse.name} side "
                              f"{start_label(function, side, q)}: {exc}") from None
    record = {"side": side, "q": stored(function, q), "boundary": found, "decks": runs,
              "setup": [side_label(v) for v in arcs.setup_sequence(function, vector, q)]}
    if len(function.outputs) > 1:
        record["outputs"] = list(read)
    return record


# ----------------------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------------------
def entry(kind: str, pin: str, pin_edge: str, related_pin: str, related_edge: str,
          side: dict, q, boundary: float, resolution: float) -> dict:
    value = boundary + resolution + margin(boundary)
    return {"kind": kind, "pin": pin, "pin_edge": pin_edge, "related_pin": related_pin,
            "related_edge": related_edge, "side": side, "q": q,
            "boundary_ps": round(boundary, 3), "resolution_ps": round(resolution, 3),
            "bracket_ps": [round(boundary - resolution, 3), round(boundary + resolution, 3)],
            "value_ps": round(value, 1), "margin_ps": round(margin(boundary), 3),
            "transition_ps": TRANSITION_PS, "load_fF": LOAD_FF}


def worst(entries: list[dict]) -> dict:
    """The entry with the largest stated value (the most demanding), the others beside it."""
    if not entries:
        raise ConstraintError("no side state to choose from")
    chosen = dict(max(entries, key=lambda e: e["value_ps"]))
    if len(entries) > 1:
        chosen["by_side"] = [{"side": e["side"], "q": e["q"],
                              **({"outputs": e["outputs"]} if "outputs" in e else {}),
                              "boundary_ps": e["boundary_ps"],
                              "resolution_ps": e["resolution_ps"], "value_ps": e["value_ps"]}
                             for e in entries]
    return chosen


def read_outputs(run: dict) -> dict:
    """The outputs that a run of a cell with several outputs read."""
    return {"outputs": run["outputs"]} if "outputs" in run else {}


def race_records(race: Race, runs: list[dict]) -> list[dict]:
    """Recovery and removal of one race, each from its worst side state."""
    recovery, removal = [], []
    for run in runs:
        found = run["boundary"]
        common = (race.pin, race.pin_edge, race.related_pin, race.related_edge, run["side"], run["q"])
        recovery.append({**entry("recovery", *common, found.boundary, found.resolution),
                         **read_outputs(run), "decks": run["decks"], "setup": run["setup"]})
        removal.append({**entry("removal", *common, -found.boundary, found.resolution),
                        **read_outputs(run), "decks": run["decks"], "setup": run["setup"]})
    return [worst(recovery), worst(removal)]


def pulse_record(pulse: Pulse, runs: list[dict]) -> dict:
    first, last = (FALL, RISE) if pulse.level == "low" else (RISE, FALL)
    entries = []
    for run in runs:
        found = run["boundary"]
        entries.append({**entry("min_pulse_width", pulse.pin, first, pulse.pin, last, run["side"],
                                run["q"], found.boundary, found.resolution),
                        "level": pulse.level, **read_outputs(run), "decks": run["decks"],
                        "setup": run["setup"]})
    return worst(entries)


def summary(cell: str, corner: str, record: dict) -> str:
    against = ("" if record["kind"] == "min_pulse_width"
               else f" against {record['related_pin']} {record['related_edge']}")
    level = f" {record['level']}" if "level" in record else ""
    q = record["q"]
    kept = side_label(q) if isinstance(q, dict) else q
    return (f"{cell} {corner}  {record['kind']} of {record['pin']}{level}{against} "
            f"(side {side_label(record['side'])}, stored {kept}): boundary "
            f"{record['boundary_ps']:.1f} ps +/- {record['resolution_ps']:.1f} ps, "
            f"stated {record['value_ps']:.1f} ps")
