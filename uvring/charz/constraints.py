# ----------------------------------------------------------------------------------------
# constraints.py  Recovery, removal and least pulse width by boundary search
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from . import deck, measure, runner, search
from .arcs import (Function, Pulse, Race, Start, changed, levels_of, pick, pulse_starts,
                   race_starts, side_label, start_label, state_label, state_of, stored)
from .measure import FALL, RISE

# ----------------------------------------------------------------------------------------
# Trial plan (ps)
# ----------------------------------------------------------------------------------------
TRANSITION_PS  = 33.0                   # every edge
LOAD_FF        = 2.5                    # every output
START_PS       = 100.0                  # 50% of the first edge, after the operating point
SETTLE_PS      = 800.0                  # from the last edge to the end, where outputs are read
STEP_PS        = 10.0                   # TMAX
RACE_RANGE_PS  = (-100.0, 500.0)        # related edge after the pin's release, 50% to 50%
PULSE_RANGE_PS = (10.0, 410.0)          # pulse width, 50% to 50%
COPIES         = (7, 4, 4, 4)           # the sweep's offsets, then each refining run's

# Every trial starts from the DC operating point of its input vector, the stored state picked
# by .nodeset on each output and its inverse and checked before the first edge. That is the
# longest hold there is, and it replaces the setup vectors, which were most of the simulated
# time of a pulse trial.
#
# A copy costs about 0.17 s of ngspice's subcircuit expansion of the kit's devices whatever
# its length (uv_drreg_s_1, tt), so the searches spend few trials: a sweep of 7 over the
# range, then three runs of 4 inside the bracket, each cutting it by 5 (a race's bracket
# 100, 20, 4, then 0.8 ps). Every search of a job shares each run.

# Stated value: the working end of the bracket plus the larger of MARGIN_PS and MARGIN_PCT of
# the boundary, because the sign-off simulates again at a load of its own. The load moves the
# boundary: uv_c2r_1 at tt, RESET_B against A, 80.4 ps with no load, 84.1 ps at 2.5 fF and
# 91.6 ps at 10 fF (pulse width 151.8, 158.2 and 173.2 ps). 30% short of the value must still
# disturb the cell, which holds while the margin stays well under 40%.
MARGIN_PS  = 2.0
MARGIN_PCT = 10.0

# A short pulse leaves the stack's far node charged. SET of uv_drreg_s_1 at tt, DT = 1,
# DF = EN = 0: at the release sp_f (the set PMOS drain, the source of both pull-up stacks of
# X_F) is at 0.14 V after a long SET, 0.57 V after a 150 ps pulse and 0.69 V after a 77 ps
# pulse, though X_F and QF are already at their rails after 150 ps. X_F rises sooner on that
# charge, so DF must rise sooner to keep the set. RESET_B of uv_drreg_r_1 does the same with
# rn_f (the reset NMOS drain, the foot of both pull-down stacks): 1.09 V after a long reset,
# 0.63 V after 150 ps, 0.56 V after 94 ps. Each race is therefore searched from a long hold
# and from a pulse of the stated least width, and each of recovery and removal keeps the
# worse.
HELD, PULSED = "held", "pulse"


def definition() -> str:
    """The constraint records' definition in words, from the trial plan and the margin."""
    sweep, *refining = COPIES
    if not refining:
        raise ConstraintError(f"copies {COPIES} hold a sweep but no refining run")
    runs = (f"{len(refining)} runs of {refining[0]}" if len(set(refining)) == 1
            else f"runs of {', '.join(str(n) for n in refining)}")
    return (
        f"boundary: where the stored output flips, found over copies of the cell, a sweep of "
        f"{sweep} trial offsets over the range ({RACE_RANGE_PS[0]:g} to {RACE_RANGE_PS[1]:g} ps "
        f"for a race, {PULSE_RANGE_PS[0]:g} to {PULSE_RANGE_PS[1]:g} ps for a pulse) and "
        f"{runs} inside the bracket, every trial from the DC operating point of its input "
        f"vector, edges at {TRANSITION_PS:g} ps, 50% to 50%, every output loaded with "
        f"{LOAD_FF:g} fF and read {SETTLE_PS:g} ps after the last edge, time step at most "
        f"{STEP_PS:g} ps; recovery: the related edge after the pin's release; removal: the "
        f"pin's release after the related edge (the race's boundary negated); each race from "
        f"two histories of the pin, {HELD} from the operating point and a {PULSED} of the "
        f"stated min_pulse_width just before its release; min_pulse_width: the pulse at the "
        f"stated level; value: the working end of the bracket plus the larger of "
        f"{MARGIN_PS:g} ps and {MARGIN_PCT:g}% of the boundary; each the worst side state "
        f"and history")


class ConstraintError(RuntimeError):
    """A race or pulse whose boundary cannot be found."""


DEFINITION = definition()


def margin(boundary_ps: float) -> float:
    return max(MARGIN_PS, MARGIN_PCT / 100 * abs(boundary_ps))


def edge_level(edge: str) -> int:
    return 1 if edge == RISE else 0


# ----------------------------------------------------------------------------------------
# Trials
# ----------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Trial:
    label: str
    vector: dict                      # inputs at the operating point
    q: object                         # stored state picked there
    events: tuple                     # (pin, 50% time in ps, new level)
    read: tuple[str, ...]             # outputs whose level is the outcome


@dataclass(frozen=True)
class Plan:
    """One search: its start, range and outcomes, and the events of a trial offset."""
    key: str                          # job result key
    label: str
    vector: dict
    q: object
    read: tuple[str, ...]
    search: search.Search
    events: Callable[[float, float], list]      # events(offset, t0)
    lead: Callable[[float], float]              # time before t0 that an offset needs


def trial_deck(cell: str, ports: list[str], netlist: Path, corner: runner.Corner,
               function: Function, trials: list[Trial], stop_ps: float, data: str,
               title: str) -> tuple[str, list[str]]:
    """One .tran over a copy a trial; the deck and the vectors that data holds, every output
    of each copy in turn."""
    ramp = TRANSITION_PS / measure.RAMP_SHARE
    lines = deck.header(cell, corner, netlist, title)
    lines += [
        "* Every copy starts from the DC operating point of its inputs, the stored state",
        "* picked by .nodeset on each output and its inverse.",
        f"* Edges at {TRANSITION_PS:g} ps, load {LOAD_FF:g} fF on every output, outputs read "
        f"{SETTLE_PS:g} ps after the last edge.",
        f"* Time step at most {STEP_PS:g} ps (TMAX of the tran line).",
        "",
    ]
    inverse = deck.inverse_nets(netlist, cell, function)
    vectors = []
    for k, trial in enumerate(trials):
        sources = {}
        for pin in function.inputs:
            edges = tuple(sorted((when, level) for name, when, level in trial.events
                                 if name == pin))
            sources[pin] = deck.wave_pwl(deck.Wave(trial.vector[pin], edges), corner.vdd, ramp,
                                         stop_ps)
        lines += deck.copy_lines(cell, ports, corner, function, k, trial.label, sources, LOAD_FF)
        vectors += [f"v({deck.node(output, k)})" for output in function.outputs]
    for k, trial in enumerate(trials):
        lines += [f".nodeset {n}" for n in deck.nodesets(function, inverse, trial.q, k, corner.vdd)]
    lines += deck.control(vectors, data, f"tran {STEP_PS:g}p {stop_ps:g}p 0 {STEP_PS:g}p")
    return "\n".join(lines) + "\n", vectors


def run_trials(folder: Path, name: str, cell: str, ports: list[str], netlist: Path,
               corner: runner.Corner, function: Function, trials: list[Trial],
               title: str) -> tuple[list, float]:
    """One run; each trial's outcome (a level where one output is read, else a tuple; None
    for a level between the rails) and the longest settling of a decided trial after its
    last edge (ps). Every output is checked at its stored level before the first edge."""
    ramp = TRANSITION_PS / measure.RAMP_SHARE
    first = min(when for trial in trials for _, when, _ in trial.events) - ramp / 2
    last = max(when for trial in trials for _, when, _ in trial.events)
    stop_ps = math.ceil(last + ramp / 2 + SETTLE_PS)          # whole ps for the tran line
    text, vectors = trial_deck(cell, ports, netlist, corner, function, trials, stop_ps,
                               f"{name}.data", title)
    runner.run(folder, name, text, [f"{name}.data"])
    data = measure.read_tran(folder / f"{name}.data", vectors, stop_ps * 1e-12)
    time = data["time"]
    outputs = function.outputs
    outcomes, settle = [], 0.0
    for k, trial in enumerate(trials):
        waves = dict(zip(outputs, (data[v] for v in vectors[k * len(outputs):(k + 1) * len(outputs)])))
        for output, level in levels_of(function, trial.q).items():
            try:
                measure.check_level(time, waves[output], first * 1e-12, bool(level), corner.vdd,
                                    f"{output} before the first edge")
            except measure.MeasureError as exc:
                raise ConstraintError(f"{folder / name}.data, copy {k}: {exc}") from None
        found = tuple(measure.outcome(measure.value_at(time, waves[o], stop_ps * 1e-12),
                                      corner.vdd) for o in trial.read)
        outcomes.append(found[0] if len(found) == 1 else found)
        if None not in found:
            edge = max(when for _, when, _ in trial.events) * 1e-12
            for output, level in zip(trial.read, found):
                away = [t for t, v in zip(time, waves[output])
                        if t > edge and measure.outcome(v, corner.vdd) != level]
                if away:
                    settle = max(settle, (away[-1] - edge) * 1e12)
    return outcomes, settle


def run_plans(folder: Path, tag: str, cell: str, ports: list[str], netlist: Path,
              corner: runner.Corner, function: Function, plans: list[Plan], what: str) -> dict:
    """Every plan's search side by side, one run a round; the records by plan key."""
    runs, settles = [], []

    def simulate(offsets: list[list[float]]) -> list[list]:
        lead = max(plan.lead(x) for plan, xs in zip(plans, offsets) for x in xs)
        t0 = START_PS + lead
        trials, spans = [], []
        for plan, xs in zip(plans, offsets):
            spans.append((len(trials), len(trials) + len(xs)))
            trials += [Trial(f"{plan.label}, offset {x:.6g} ps", plan.vector, plan.q,
                             tuple(plan.events(x, t0)), plan.read) for x in xs]
        name = f"{tag}_{what}_{len(runs)}"
        runs.append(str(folder / f"{name}.cir"))
        outcomes, settle = run_trials(folder, name, cell, ports, netlist, corner, function, trials,
                                      f"{what}, {len(plans)} searches, {len(trials)} trials")
        settles.append(round(settle, 1))
        return [outcomes[a:b] for a, b in spans]

    try:
        found = search.find_boundaries(simulate, [plan.search for plan in plans], COPIES)
    except search.SearchError as exc:
        raise ConstraintError(f"{cell} {corner.name} {what}: {exc}") from None
    return {plan.key: {"boundary": boundary, "decks": runs, "settle_ps": settles}
            for plan, boundary in zip(plans, found)}


# ----------------------------------------------------------------------------------------
# Searches
# ----------------------------------------------------------------------------------------
def race_key(function: Function, race: Race, start: Start) -> str:
    return f"{race.name} {start_label(function, start.side, start.q)}"


def pulse_key(function: Function, pulse: Pulse, start: tuple) -> str:
    return f"{pulse.name} {start_label(function, start[0], start[2])}"


def pulse_history(function: Function, race: Race, start: Start) -> tuple[dict, object]:
    """The vector and stored state before a pulse of the pin that leads to the race's start.

    The outputs that the race decides start at the level that the pin does not force, so
    that the pulse must move them."""
    vector = {**start.vector, race.pin: 1 - start.vector[race.pin]}
    forced = levels_of(function, start.q)
    candidates = [state_of(function, {o: 1 - v if o in start.outputs else v
                                      for o, v in forced.items()}), start.q]
    for q in candidates:
        if function.next_state(q, **vector) == q and function.next_state(q, **start.vector) == start.q:
            return vector, q
    raise ConstraintError(f"no held state of {side_label(vector)} that a pulse of {race.pin} "
                          f"takes to {state_label(function, start.q)}")


def race_plan(function: Function, race: Race, start: Start, width: float | None) -> Plan:
    """The related edge's delay after the pin's release, from a long hold (width None) or
    from a pulse of the pin of width ps just before the release."""
    low, high = RACE_RANGE_PS
    read = start.outputs or function.outputs
    release = edge_level(race.pin_edge)
    storing = edge_level(race.related_edge)
    before = pick(function, start.q_related_first, read)
    after = pick(function, start.q_pin_first, read)
    where = start_label(function, start.side, start.q)
    if width is None:
        def events(offset: float, t0: float):
            return [(race.pin, t0, release), (race.related_pin, t0 + offset, storing)]

        return Plan(race_key(function, race, start), f"{race.name} {where}, held", start.vector,
                    start.q, read, search.Search(low, high, before, after), events,
                    lambda offset: max(0.0, -offset))
    vector, q = pulse_history(function, race, start)

    def pulsed(offset: float, t0: float):
        return [(race.pin, t0, 1 - release), (race.pin, t0 + width, release),
                (race.related_pin, t0 + width + offset, storing)]

    return Plan(race_key(function, race, start), f"{race.name} {where}, pulse {width:g} ps",
                vector, q, read, search.Search(low, high, before, after), pulsed,
                lambda offset: max(0.0, -(width + offset)))


def pulse_plan(function: Function, pulse: Pulse, start: tuple) -> Plan:
    """Least width of a pulse that changes the stored output."""
    side, vector, q, after = start
    low, high = PULSE_RANGE_PS
    active = 1 if pulse.level == "high" else 0
    read = changed(function, q, after)

    def events(width: float, t0: float):
        return [(pulse.pin, t0, active), (pulse.pin, t0 + width, 1 - active)]

    return Plan(pulse_key(function, pulse, start),
                f"{pulse.name} {start_label(function, side, q)}", vector, q, read,
                search.Search(low, high, pick(function, q, read), pick(function, after, read)),
                events, lambda width: 0.0)


def start_record(function: Function, plan: Plan, side: dict, run: dict, history: str,
                 width: float | None = None) -> dict:
    record = {"side": side, "q": stored(function, plan.q), "boundary": run["boundary"],
              "decks": run["decks"], "settle_ps": run["settle_ps"], "history": history,
              "start": f"{side_label(plan.vector)} {state_label(function, plan.q)}"}
    if width is not None:
        record["pulse_ps"] = width
    if len(function.outputs) > 1:
        record["outputs"] = list(plan.read)
    return record


# ----------------------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------------------
def held_job(folder: Path, tag: str, cell: str, ports: list[str], netlist: Path,
             corner: runner.Corner, function: Function) -> dict:
    """Every race from a long hold of the pin, searched side by side."""
    plans, sides = [], {}
    for race in function.races:
        for start in race_starts(function, race):
            plans.append(race_plan(function, race, start, None))
            sides[plans[-1].key] = (start.side, plans[-1])
    if not plans:
        return {"races": {}}
    runs = run_plans(folder, tag, cell, ports, netlist, corner, function, plans, "races_held")
    return {"races": {key: start_record(function, plan, side, runs[key], HELD)
                      for key, (side, plan) in sides.items()}}


def pulse_job(folder: Path, tag: str, cell: str, ports: list[str], netlist: Path,
              corner: runner.Corner, function: Function) -> dict:
    """Every least pulse width, then every race from a pulse of the stated least width.

    The races need the pulse's stated value, so both run in one job, in this order."""
    common = (folder, tag, cell, ports, netlist, corner, function)
    result = {"pulses": {}, "races": {}}
    plans, sides = [], {}
    for pulse in function.pulses:
        for start in pulse_starts(function, pulse):
            plans.append(pulse_plan(function, pulse, start))
            sides[plans[-1].key] = (start[0], plans[-1])
    if plans:
        runs = run_plans(*common, plans, "pulses")
        result["pulses"] = {key: start_record(function, plan, side, runs[key], HELD)
                            for key, (side, plan) in sides.items()}
    widths = {}
    for pulse in function.pulses:
        found = [result["pulses"][pulse_key(function, pulse, s)] for s in pulse_starts(function, pulse)]
        widths[pulse.pin] = pulse_record(pulse, found)["value_ps"]

    plans, sides = [], {}
    for race in function.races:
        if race.pin not in widths:
            raise ConstraintError(f"{cell}: {race.pin} races but has no least pulse width")
        for start in race_starts(function, race):
            plans.append(race_plan(function, race, start, widths[race.pin]))
            sides[plans[-1].key] = (start.side, plans[-1], widths[race.pin])
    if plans:
        runs = run_plans(*common, plans, "races_pulsed")
        result["races"] = {key: start_record(function, plan, side, runs[key], PULSED, width)
                           for key, (side, plan, width) in sides.items()}
    return result


def cost(function: Function) -> tuple[int, float, float]:
    """Runs and copies times simulated ns of the held job and of the pulse job."""
    trials = sum(COPIES)
    races = sum(len(race_starts(function, race)) for race in function.races)
    pulses = sum(len(pulse_starts(function, pulse)) for pulse in function.pulses)
    race_ns = (START_PS + RACE_RANGE_PS[1] - RACE_RANGE_PS[0] + SETTLE_PS) / 1e3
    pulse_ns = (START_PS + PULSE_RANGE_PS[1] + SETTLE_PS) / 1e3
    return (len(COPIES), trials * races * race_ns,
            trials * (pulses * pulse_ns + races * (race_ns + PULSE_RANGE_PS[1] / 1e3)))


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
                              **{k: e[k] for k in ("outputs", "history", "pulse_ps") if k in e},
                              "boundary_ps": e["boundary_ps"],
                              "resolution_ps": e["resolution_ps"], "value_ps": e["value_ps"]}
                             for e in entries]
    return chosen


def run_fields(run: dict) -> dict:
    """What a run adds to its entries beside the boundary."""
    keep = ("outputs", "history", "pulse_ps", "start", "decks", "settle_ps")
    return {k: run[k] for k in keep if k in run}


def race_records(race: Race, runs: list[dict]) -> list[dict]:
    """Recovery and removal of one race, each from its worst side state and history."""
    recovery, removal = [], []
    for run in runs:
        found = run["boundary"]
        common = (race.pin, race.pin_edge, race.related_pin, race.related_edge, run["side"], run["q"])
        recovery.append({**entry("recovery", *common, found.boundary, found.resolution),
                         **run_fields(run)})
        removal.append({**entry("removal", *common, -found.boundary, found.resolution),
                        **run_fields(run)})
    return [worst(recovery), worst(removal)]


def pulse_record(pulse: Pulse, runs: list[dict]) -> dict:
    first, last = (FALL, RISE) if pulse.level == "low" else (RISE, FALL)
    entries = []
    for run in runs:
        found = run["boundary"]
        entries.append({**entry("min_pulse_width", pulse.pin, first, pulse.pin, last, run["side"],
                                run["q"], found.boundary, found.resolution),
                        "level": pulse.level, **run_fields(run)})
    return worst(entries)


def records(function: Function, held: dict, pulsed: dict) -> list[dict]:
    """Every constraint record of a cell at a corner from the two jobs' results."""
    found = []
    for race in function.races:
        runs = []
        for start in race_starts(function, race):
            key = race_key(function, race, start)
            runs += [held["races"][key], pulsed["races"][key]]
        found += race_records(race, runs)
    for pulse in function.pulses:
        found.append(pulse_record(pulse, [pulsed["pulses"][pulse_key(function, pulse, start)]
                                          for start in pulse_starts(function, pulse)]))
    return found


def summary(cell: str, corner: str, record: dict) -> str:
    against = ("" if record["kind"] == "min_pulse_width"
               else f" against {record['related_pin']} {record['related_edge']}")
    level = f" {record['level']}" if "level" in record else ""
    q = record["q"]
    kept = side_label(q) if isinstance(q, dict) else q
    history = ""
    if record["kind"] != "min_pulse_width" and "history" in record:
        history = (f", after a {record['pulse_ps']:g} ps pulse" if record["history"] == PULSED
                   else ", held")
    return (f"{cell} {corner}  {record['kind']} of {record['pin']}{level}{against} "
            f"(side {side_label(record['side'])}, stored {kept}{history}): boundary "
            f"{record['boundary_ps']:.1f} ps +/- {record['resolution_ps']:.1f} ps, "
            f"stated {record['value_ps']:.1f} ps")
