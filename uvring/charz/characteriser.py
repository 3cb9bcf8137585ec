# ----------------------------------------------------------------------------------------
# characteriser.py  Cells at corners over one pool of ngspice runs
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import json
import queue
import subprocess
import threading
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from . import arcs, constraints, deck, measure, pins, runner
from .arcs import Arc, Function, levels_of, side_label, start_label, state_label
from .deck import Point

TRANSITIONS_PS = deck.GRID_TRANSITIONS_PS
LOADS_FF = (2.5, 5.0, 10.0, 20.0, 40.0)

ENERGY = ("VDD times the VDD charge from the measured edge to the window end, less leakage (the "
          "mean VDD current before the edge up to the output's 50% crossing, the mean before the "
          "window end after it) and, for a rising output only, the load's C VDD^2")
STATIC = ("DC operating point of each held state, the stored output chosen by .nodeset and "
          "checked; vdd_pW from VDD alone, all_pW adds each input source's level times its current")

# Cells with several outputs only
OUTPUTS = ("every output loaded alike; an arc's side states hold the other inputs and the other "
           "outputs' stored levels, and other_outputs gives each other output's level before "
           "and after the edge; delay and slew from the slowest side state, energy from the "
           "slowest of those that leave the other outputs still (energy_side), because an "
           "output that moves beside the measured one is counted in its own arc")


# A node inside an off stack of a held state drifts through its off device for far longer than
# a period, so an arc after a long hold can be slower than one period after its setup vectors:
# B rise of uv_c2s_1 at tt, 66 ps and 10 fF, 173.15 ps after the setup and 177.33 ps from the
# operating point. Over the five cells at tt and ss the held state was slower by up to 3.1% in
# delay and 5.8% in slew, and the setup by up to 0.33% and 0.21%, so each side state runs from
# both histories, unless its setup already starts from the held state's operating point.
SETUP, HELD = "setup", "held"

HISTORY = ("each side state of an arc from two histories: after its setup vectors, the last one "
           "a period before the edge (setup), and from the DC operating point of the vector "
           "before the edge, the stored state picked by .nodeset on each output and its inverse "
           "(held); a side state whose start vector sets the stored state whatever was held has "
           "the held history alone, its setup being that vector; at each point delay, slew and "
           "energy each the larger of the two, history naming the delay's, because each bounds "
           "its own analysis")

# A mirrored arc's own run of one copy at 33 ps and 10 fF matched its image's within 0.036%
# (uv_drreg_r_1 and uv_drreg_s_1 at tt and ss, charz of both with --parts arcs). Over the whole
# grid, where both ran every side state, the two matched within 0.025% (make charz at 17f3fd9).
MIRROR_PCT = 0.1

MIRROR = ("a side state of an arc of QF whose setup vectors mirror those of its image among the "
          "arcs of QT (DT and DF swapped, QT and QF swapped) takes that image's figures, the "
          "layout's two rails being one mirrored; every other side state is run; one point of "
          "each mirrored arc is run to check the mirror (mirror_check)")


class CharzError(RuntimeError):
    """A cell, corner or run that gives no characterisation."""


# ----------------------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------------------
def job_name(arc: Arc, side: dict) -> str:
    levels = "".join(f"_{pin}{level}" for pin, level in side.items())
    return f"{arc.name}{levels}"


def histories(function: Function, arc: Arc, side: dict) -> tuple[str, ...]:
    """The histories that a side state of the arc runs from."""
    return (HELD,) if arcs.starts_held(function, arc, side) else (SETUP, HELD)


def run_key(function: Function, arc: Arc, side: dict, history: str) -> str:
    """A run's name among the jobs: the side state's, with the history where it has two."""
    name = job_name(arc, side)
    return name if history == histories(function, arc, side)[0] else f"{name} {history}"


def arc_vectors(function: Function, arc: Arc, side: dict, history: str) -> tuple[list[dict], object]:
    """The vectors of a run and the stored state that .nodeset picks at its start (None where
    the first vector sets it)."""
    if history not in (SETUP, HELD):
        raise CharzError(f"no history {history!r}; histories: {SETUP} {HELD}")
    if history == SETUP or arcs.starts_held(function, arc, side):
        return arcs.arc_sequence(function, arc, side), None
    return arcs.held_sequence(function, arc, side), arcs.arc_start(function, arc, side)[1]


def arc_job(folder: Path, tag: str, cell: str, ports: list[str], netlist: Path,
            corner: runner.Corner, function: Function, arc: Arc, side: dict,
            points: list[Point], history: str) -> dict:
    name = f"{tag}_{run_key(function, arc, side, history).replace(' ', '_')}"
    sequence, stored = arc_vectors(function, arc, side, history)
    output = function.measured(arc)
    before, after = arcs.arc_levels(function, arc, side)
    others = [o for o in function.outputs if o != output]
    text, plan, vectors = deck.arc_deck(cell, ports, netlist, corner, function, arc, side,
                                        sequence, points, f"{name}.data", stored)
    runner.run(folder, name, text, [f"{name}.data"])
    data = measure.read_tran(folder / f"{name}.data", vectors, plan.stop_s)
    width = 3 + len(others)
    results = []
    for k, point in enumerate(points):
        pin, out, supply, *other_levels = (data[v] for v in vectors[width * k:width * (k + 1)])
        where = (f"{folder / name}.data, {output} of point {k} "
                 f"({point.transition_ps:g} ps, {point.load_fF:g} fF)")
        try:
            for other, level in zip(others, other_levels):
                measure.check_level(data["time"], level, plan.edge_s, bool(before[other]),
                                    corner.vdd, f"{other} before the edge")
                measure.check_level(data["time"], level, plan.stop_s, bool(after[other]),
                                    corner.vdd, f"{other} at the window end")
            timing = measure.edge_timing(data["time"], pin, out, corner.vdd, arc.pin_edge,
                                         arc.out_edge, plan.edge_s, plan.stop_s)
            energy = measure.switching_energy(data["time"], [-i for i in supply], corner.vdd,
                                              point.load_fF * 1e-15, arc.out_edge, plan.edge_s,
                                              timing["output_50"], plan.stop_s, plan.quiet_s)
        except measure.MeasureError as exc:
            raise CharzError(f"{where}: {exc}") from None
        results.append({
            "transition_ps": point.transition_ps,
            "load_fF":       point.load_fF,
            "delay_ps":      round(timing["delay"] * 1e12, 4),
            "slew_ps":       round(timing["slew"] * 1e12, 4),
            "energy_fJ":     round(energy["energy"] * 1e15, 5),
        })
    record = {"deck": str(folder / f"{name}.cir"), "history": history,
              "setup": [side_label(v) for v in sequence], "points": results}
    if others:
        record["other_outputs"] = {other: [before[other], after[other]] for other in others}
    return record


def worse_history(runs: list[dict]) -> dict:
    """A side state's figures from its runs of each history: at each point the larger delay,
    slew and energy, and the history of the larger delay."""
    if not runs:
        raise CharzError("no run of a side state to choose from")
    grids = [[(p["transition_ps"], p["load_fF"]) for p in run["points"]] for run in runs]
    if any(grid != grids[0] for grid in grids):
        raise CharzError(f"runs {' '.join(run['deck'] for run in runs)} hold unequal points")
    points = []
    for group in zip(*(run["points"] for run in runs)):
        slow = max(range(len(runs)), key=lambda k: group[k]["delay_ps"])
        points.append({"transition_ps": group[0]["transition_ps"],
                       "load_fF":       group[0]["load_fF"],
                       "delay_ps":      group[slow]["delay_ps"],
                       "slew_ps":       max(p["slew_ps"] for p in group),
                       "energy_fJ":     max(p["energy_fJ"] for p in group),
                       "history":       runs[slow]["history"]})
    record = {**runs[0], "points": points, "decks": [run["deck"] for run in runs]}
    if len(runs) > 1:
        record["by_history"] = {run["history"]: run["points"] for run in runs}
    return record


def mirrored(function: Function, arc: Arc, side: dict) -> bool:
    """Whether the side state takes the figures of its mirror image: the arc has an image and
    the side state's setup vectors mirror those of the image's side state.

    A side state whose setup vectors differ from its image's is run on its own, because the
    order of the setup vectors moves its figures by up to 1.05% (uv_drreg_r_1 at ss)."""
    source = arcs.mirror_source(function, arc)
    if source is None:
        return False
    image = arcs.mirror_levels(function, side)
    return arcs.arc_sequence(function, source, image) == [
        arcs.mirror_levels(function, v) for v in arcs.arc_sequence(function, arc, side)]


def mirror_checks(function: Function) -> list[tuple[Arc, dict]]:
    """For each mirrored arc, its first side state that takes its image's figures."""
    checks = []
    for arc in function.arcs:
        sides = [side for side in arc.sides if mirrored(function, arc, side)]
        if sides:
            checks.append((arc, sides[0]))
    return checks


def mirror_job(folder: Path, tag: str, cell: str, ports: list[str], netlist: Path,
               corner: runner.Corner, function: Function, point: Point) -> dict:
    """One point of each mirrored arc in each of its histories, for mirror_verdict."""
    runs = {}
    for arc, side in mirror_checks(function):
        for history in histories(function, arc, side):
            runs[run_key(function, arc, side, history)] = arc_job(
                folder, f"{tag}_mirror", cell, ports, netlist, corner, function, arc, side,
                [point], history)
    return runs


def mirror_run(function: Function, run: dict) -> dict:
    """An arc run seen in the mirror: its setup vectors and other outputs renamed."""
    def label(text: str) -> str:
        levels = {name: int(level) for name, level in (f.split("=") for f in text.split())}
        return side_label(arcs.mirror_levels(function, levels))
    record = {**run, "setup": [label(v) for v in run["setup"]], "mirror_of": run["deck"]}
    if "other_outputs" in run:
        record["other_outputs"] = {arcs.mirror_name(function, o): levels
                                   for o, levels in run["other_outputs"].items()}
    return record


def mirror_verdict(function: Function, results: dict, checks: dict) -> dict:
    """Each checked point against its image's; CharzError past MIRROR_PCT."""
    verdict = {}
    for arc, side, history in [(arc, side, history) for arc, side in mirror_checks(function)
                               for history in histories(function, arc, side)]:
        source = arcs.mirror_source(function, arc)
        image_side = arcs.mirror_levels(function, side)
        image = results[f"arc {run_key(function, source, image_side, history)}"]
        run = checks.get(run_key(function, arc, side, history))
        if run is None or len(run["points"]) != 1:
            raise CharzError(f"{arc.name} ({side_label(side)}, {history}): no mirror check of "
                             f"one point")
        (point,) = run["points"]
        (kept,) = [p for p in image["points"] if (p["transition_ps"], p["load_fF"])
                   == (point["transition_ps"], point["load_fF"])]
        worst = 0.0
        for key in ("delay_ps", "slew_ps", "energy_fJ"):
            pct = abs(point[key] - kept[key]) / max(abs(kept[key]), 1e-9) * 100
            if pct > MIRROR_PCT:
                raise CharzError(f"{run['deck']}: {key} {point[key]:g} of {arc.name} "
                                 f"({side_label(side)}, {history}) is {pct:.3f}% from "
                                 f"{kept[key]:g} of its "
                                 f"mirror image {source.name}, past {MIRROR_PCT:g}%; the layout "
                                 f"is not mirrored")
            worst = max(worst, pct)
        verdict[f"{arc.name} ({side_label(side)}, {history})"] = {"deck":      run["deck"],
                                                                  "worst_pct": round(worst, 5)}
    return verdict


def static_job(folder: Path, tag: str, cell: str, ports: list[str], netlist: Path,
               corner: runner.Corner, function: Function) -> dict:
    name = f"{tag}_static"
    states = arcs.held_states(function)
    text, vectors = deck.static_deck(cell, ports, netlist, corner, function, states, f"{name}.data")
    runner.run(folder, name, text, [f"{name}.data"])
    data = measure.read_op(folder / f"{name}.data", vectors)
    outputs = len(function.outputs)
    width = outputs + 1 + len(function.inputs)
    results = []
    for k, (inputs, q) in enumerate(states):
        values = [data[v] for v in vectors[width * k:width * (k + 1)]]
        settled, (supply, *currents) = values[:outputs], values[outputs:]
        state = f"{side_label(inputs)} {state_label(function, q)}"
        for (output, held), level in zip(levels_of(function, q).items(), settled):
            if abs(level - held * corner.vdd) > measure.RAIL_PCT / 100 * corner.vdd:
                raise CharzError(f"{folder / name}.data, state {state}: {output} settled "
                                 f"at {level:.3f} V")
        levels = [inputs[pin] * corner.vdd for pin in function.inputs]
        power = measure.static_power(corner.vdd, -supply, [(v, -i) for v, i in zip(levels, currents)])
        results.append({"inputs": inputs, **levels_of(function, q),
                        "vdd_pW": round(power["vdd"] * 1e12, 4),
                        "all_pW": round(power["all"] * 1e12, 4)})
    mean = measure.mean_static_power([{"vdd": r["vdd_pW"], "all": r["all_pW"]} for r in results])
    return {"deck": str(folder / f"{name}.cir"), "states": results,
            "mean": {"vdd_pW": round(mean["vdd"], 4), "all_pW": round(mean["all"], 4)}}


# ----------------------------------------------------------------------------------------
# Arc records
# ----------------------------------------------------------------------------------------
def arc_record(function: Function, arc: Arc, by_side: dict[str, dict]) -> dict:
    """Each point from the slowest side state. Where the function has several outputs, the
    energy comes from the slowest of the side states that leave the other outputs still."""
    labels = list(by_side)
    delays = {label: [p["delay_ps"] for p in by_side[label]["points"]] for label in labels}
    worst = measure.slowest(delays)
    several = len(function.outputs) > 1
    if several:
        still = [label for label in labels
                 if all(a == b for a, b in by_side[label]["other_outputs"].values())]
        if not still:
            raise CharzError(f"{arc.name}: every side state moves another output, so the arc "
                             f"has no energy of its own output")
        quiet = measure.slowest({label: delays[label] for label in still})
    points = []
    for i, (label, _) in enumerate(worst):
        point = dict(by_side[label]["points"][i])
        if several:
            point["energy_fJ"] = by_side[quiet[i][0]]["points"][i]["energy_fJ"]
            if len(labels) > 1:
                point["energy_side"] = quiet[i][0]
        if len(labels) > 1:
            point["slowest"] = label
        points.append(point)
    record = {
        "pin":          arc.pin,
        "pin_edge":     arc.pin_edge,
        "output":       function.measured(arc),
        "output_edge":  arc.out_edge,
        "type":         arc.kind,
        "side_states":  list(arc.sides),
        "setup":        {label: by_side[label]["setup"] for label in labels},
        "decks":        {label: by_side[label]["decks"] for label in labels},
        "points":       points,
    }
    if any("by_history" in by_side[label] for label in labels):
        record["by_history"] = {label: by_side[label]["by_history"] for label in labels
                                if "by_history" in by_side[label]}
    if several:
        record["other_outputs"] = {label: by_side[label]["other_outputs"] for label in labels}
    if len(labels) > 1:
        record["by_side_state"] = {label: by_side[label]["points"] for label in labels}
    return record


def summary(cell: str, corner: str, record: dict) -> str:
    def span(key, unit):
        values = [p[key] for p in record["points"]]
        return f"{key.split('_')[0]} {min(values):.2f}..{max(values):.2f} {unit}"
    sides = ", ".join(side_label(s) or "no side" for s in record["side_states"])
    held = sum(p.get("history") == HELD for p in record["points"])
    return (f"{cell} {corner}  {record['pin']} {record['pin_edge']} -> {record['output']} "
            f"{record['output_edge']} ({sides}): {span('delay_ps', 'ps')}, {span('slew_ps', 'ps')}, "
            f"{span('energy_fJ', 'fJ')}, {len(record['points'])} points, {held} slowest from the "
            f"held state")


def ngspice_version() -> str:
    try:
        text = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, timeout=60).stdout
    except FileNotFoundError:
        raise runner.RunFailed("ngspice not found on PATH") from None
    for word in text.split():
        if word.startswith("ngspice-"):
            return word
    raise runner.RunFailed(f"ngspice --version printed no version: {text.strip()[:80]!r}")


# ----------------------------------------------------------------------------------------
# Jobs of one cell at one corner
# ----------------------------------------------------------------------------------------
PARTS = ("arcs", "static", "pins", "constraints")


@dataclass
class Job:
    group: str                        # arc group, unique in its task
    runs: int                         # ngspice runs, one after the other
    cost: float                       # copies times simulated ns, to start the longest first
    work: Callable[[Path], dict]      # takes the worker's run folder


def bind(work: Callable[..., dict], *args) -> Callable[[Path], dict]:
    return lambda folder: work(folder, *args)


@dataclass
class Task:
    cell: str
    function_name: str
    function: Function
    netlist: Path
    corner: runner.Corner
    transitions_ps: list[float]
    loads_fF: list[float]
    parts: tuple[str, ...]
    jobs: list[Job] = field(default_factory=list)
    results: dict = field(default_factory=dict)
    job_s: dict = field(default_factory=dict)

    @property
    def tag(self) -> str:
        return f"{self.cell}_{self.corner.name}"


def plan(cell: str, function_name: str, netlist: Path, corner: runner.Corner,
         transitions_ps, loads_fF, parts=PARTS) -> Task:
    if function_name not in arcs.FUNCTIONS:
        raise CharzError(f"{cell}: no arcs for function {function_name!r}; "
                         f"functions: {' '.join(arcs.FUNCTIONS)}")
    unknown = set(parts) - set(PARTS)
    if unknown or not parts:
        raise CharzError(f"parts {' '.join(sorted(unknown)) or '(none)'} unknown; parts: {' '.join(PARTS)}")
    function = arcs.FUNCTIONS[function_name]
    ports = deck.subckt_ports(netlist, cell)
    task = Task(cell, function_name, function, Path(netlist), corner,
                [float(t) for t in transitions_ps], [float(c) for c in loads_fF], tuple(parts))
    points = [Point(t, c) for t in task.transitions_ps for c in task.loads_fF]
    common = (task.tag, cell, ports, task.netlist, corner, function)

    def span_ns(arc: Arc, side: dict, history: str) -> float:
        return deck.arc_span_ps(len(arc_vectors(function, arc, side, history)[0])) / 1e3

    if "arcs" in parts:
        for arc in function.arcs:
            for side in arc.sides:
                try:
                    if mirrored(function, arc, side):
                        continue
                except arcs.ArcError as exc:
                    raise CharzError(f"{cell}: {exc}") from None
                for history in histories(function, arc, side):
                    task.jobs.append(Job(f"arc {run_key(function, arc, side, history)}", 1,
                                         len(points) * span_ns(arc, side, history),
                                         bind(arc_job, *common, arc, side, points, history)))
        checks = [(arc, side, history) for arc, side in mirror_checks(function)
                  for history in histories(function, arc, side)]
        if checks:
            middle = Point(task.transitions_ps[len(task.transitions_ps) // 2],
                           task.loads_fF[len(task.loads_fF) // 2])
            task.jobs.append(Job("mirror check", len(checks),
                                 sum(span_ns(*check) for check in checks),
                                 bind(mirror_job, *common, middle)))
    if "static" in parts:
        task.jobs.append(Job("static", 1, len(arcs.held_states(function)) * 0.1,
                             bind(static_job, *common)))
    if "pins" in parts:
        transitions = sorted(set(task.transitions_ps) | {pins.CAPACITANCE_TRANSITION_PS})
        for pin in function.inputs:
            if not arcs.still_states(function, pin):
                raise CharzError(f"{cell}: every held state moves {' or '.join(function.outputs)} "
                                 f"when {pin} moves, so its pin capacitance has no still state; "
                                 f"leave out the part pins")
            copies = len(arcs.still_states(function, pin)) * len(pins.copy_plan(transitions))
            task.jobs.append(Job(f"pin {pin}", 1,
                                 copies * (pins.START_PS + 2 * pins.WINDOW_PS) / 1e3,
                                 bind(pins.pin_job, *common, pin, transitions,
                                         min(task.loads_fF))))
    if "constraints" in parts:
        for race in function.races:
            if not arcs.race_starts(function, race):
                raise CharzError(f"{cell}: {race.name} decides the output from no held state")
        for pulse in function.pulses:
            if not arcs.pulse_starts(function, pulse):
                raise CharzError(f"{cell}: a {pulse.level} pulse of {pulse.pin} changes the "
                                 f"output from no held state")
        if function.races or function.pulses:
            runs, held_cost, pulse_cost = constraints.cost(function)
            task.jobs.append(Job("constraints held", runs, held_cost,
                                 bind(constraints.held_job, *common)))
            task.jobs.append(Job("constraints pulsed", 2 * runs, pulse_cost,
                                 bind(constraints.pulse_job, *common)))
    return task


# ----------------------------------------------------------------------------------------
# Records of one cell at one corner
# ----------------------------------------------------------------------------------------
def assemble(task: Task, version: str, command: str, echo) -> dict:
    function, corner, cell = task.function, task.corner, task.cell
    results = task.results
    result = {
        "generated_by": f"uvring.charz ({command})",
        "cell":         cell,
        "function":     task.function_name,
        "corner":       {"name": corner.name, "process": corner.process, "vdd_V": corner.vdd,
                         "temp_C": corner.temp, "models": f"{runner.MODELS} {corner.section}"},
        "netlist":      str(task.netlist),
        "simulator":    version,
        "thresholds":   {"delay_pct": measure.DELAY_PCT, "slew_lower_pct": measure.SLEW_LOW_PCT,
                         "slew_upper_pct": measure.SLEW_HIGH_PCT, "slew_derate": 1.0,
                         "input": "straight ramp, 0-100% in transition / 0.6"},
        "definitions":  {"energy_fJ": ENERGY, "static_power": STATIC,
                         **({"outputs": OUTPUTS} if len(function.outputs) > 1 else {})},
        "grid":         {"transitions_ps": task.transitions_ps, "loads_fF": task.loads_fF},
        "time_step_ps": deck.STEP_PS,
        "setup_period_ps": deck.PERIOD_PS,
        "window_ps":    deck.WINDOW_PS,
        "parts":        list(task.parts),
    }

    if "arcs" in task.parts:
        records = []
        for arc in function.arcs:
            source = arcs.mirror_source(function, arc)
            by_side = {}
            for side in arc.sides:
                if mirrored(function, arc, side):
                    image = arcs.mirror_levels(function, side)
                    runs = [mirror_run(function, results[f"arc {run_key(function, source, image, h)}"])
                            for h in histories(function, source, image)]
                else:
                    runs = [results[f"arc {run_key(function, arc, side, h)}"]
                            for h in histories(function, arc, side)]
                by_side[side_label(side)] = worse_history(runs)
            record = arc_record(function, arc, by_side)
            if source is not None:
                record["mirror_of"] = source.name
            records.append(record)
            echo(summary(cell, corner.name, record))
        result["arcs"] = records
        result["definitions"]["history"] = HISTORY
        if mirror_checks(function):
            result["definitions"]["mirror"] = MIRROR
            result["mirror_check"] = mirror_verdict(function, results, results["mirror check"])
            worst = max(v["worst_pct"] for v in result["mirror_check"].values())
            echo(f"{cell} {corner.name}  mirror checked in {len(result['mirror_check'])} runs, "
                 f"within {worst:.4f}%")

    if "static" in task.parts:
        static = results["static"]
        echo(f"{cell} {corner.name}  static power, {len(static['states'])} held states: mean "
             f"{static['mean']['vdd_pW']:.2f} pW from VDD, {static['mean']['all_pW']:.2f} pW "
             f"from all sources")
        result["static_power"] = static["states"]
        result["static_power_mean"] = static["mean"]
        result["static_deck"] = static["deck"]

    if "pins" in task.parts:
        result["definitions"]["capacitance"] = pins.CAPACITANCE
        result["definitions"]["input_energy"] = pins.INPUT_ENERGY
        capacitance, energy, decks = {}, [], {}
        for pin in function.inputs:
            run = results[f"pin {pin}"]
            capacitance[pin] = pins.capacitance_record(function, run)
            energy += pins.energy_records(function, run, task.transitions_ps)
            decks[pin] = run["deck"]
            state = capacitance[pin]["state"]
            edges = [e for e in energy if e["pin"] == pin]
            values = [p["energy_fJ"] for e in edges for p in e["points"]]
            echo(f"{cell} {corner.name}  capacitance of {pin}: rise {capacitance[pin]['rise_fF']:.3f} fF, "
                 f"fall {capacitance[pin]['fall_fF']:.3f} fF ({side_label(state)}); input energy "
                 f"{min(values):.3f}..{max(values):.3f} fJ over {len(edges)} still edges")
        result["capacitance"] = capacitance
        result["input_energy"] = energy
        result["pin_decks"] = decks

    if "constraints" in task.parts:
        result["definitions"]["constraints"] = constraints.DEFINITION
        records = []
        if function.races or function.pulses:
            records = constraints.records(function, results["constraints held"],
                                          results["constraints pulsed"])
        for record in records:
            echo(constraints.summary(cell, corner.name, record))
        result["constraints"] = records
    return result


# ----------------------------------------------------------------------------------------
# One pool for every cell and corner
# ----------------------------------------------------------------------------------------
def characterise_all(cells: list[tuple[str, str, Path]], corner_names: list[str],
                     transitions_ps=TRANSITIONS_PS, loads_fF=LOADS_FF, jobs: int = 1,
                     build: Path = Path("build"), echo=print, parts=PARTS) -> list[dict]:
    """Every (cell, function, netlist) at every corner, all runs in one job list over jobs
    workers; one JSON a cell and corner, written as soon as its last job ends."""
    began = time.monotonic()
    table = runner.corners()
    for name in corner_names:
        if name not in table:
            raise CharzError(f"no corner {name!r}; corners: {' '.join(table)}")
    if not cells or not corner_names:
        raise CharzError("no cell or no corner to characterise")
    names = [cell for cell, _, _ in cells]
    for kind, listed in (("cell", names), ("corner", corner_names)):
        twice = sorted({x for x in listed if listed.count(x) > 1})
        if twice:
            raise CharzError(f"{kind} {twice[0]} named twice")
    files = runner.kit_files()
    for name in corner_names:
        files.check_section(table[name].section)
    tasks = [plan(cell, function, netlist, table[name], transitions_ps, loads_fF, parts)
             for cell, function, netlist in cells for name in corner_names]
    version = ngspice_version()
    command = (f"python3 -m uvring charz {' '.join(c for c, _, _ in cells)} "
               f"--corner {','.join(corner_names)}")

    # run folders, one a worker
    queued = sorted(((task, job) for task in tasks for job in task.jobs),
                    key=lambda pair: -pair[1].cost)
    workers = max(1, min(jobs, len(queued)))
    label = f"{'+'.join(c for c, _, _ in cells)}_{'+'.join(corner_names)}"
    folders: queue.Queue = queue.Queue()
    for i in range(workers):
        folders.put(runner.prepare(build / "charz" / "run" / f"{label}_{i}", files))

    lock = threading.Lock()

    def in_folder(task: Task, job: Job):
        folder = folders.get()
        start = time.monotonic()
        try:
            return job.work(folder)
        finally:
            with lock:
                task.job_s[job.group] = round(time.monotonic() - start, 2)
            folders.put(folder)

    results = []
    with ThreadPoolExecutor(workers) as pool:
        futures = {pool.submit(in_folder, task, job): (task, job) for task, job in queued}
        remaining = {id(task): len(task.jobs) for task in tasks}
        waiting = set(futures)
        while waiting:
            done, waiting = wait(waiting, return_when=FIRST_EXCEPTION)
            for future in done:
                if future.exception():
                    for other in waiting:
                        other.cancel()
                    raise future.exception()
                task, job = futures[future]
                task.results[job.group] = future.result()
                remaining[id(task)] -= 1
                if remaining[id(task)] == 0:
                    results.append(finish(task, version, command, build, workers, began, echo))

    runs = sum(job.runs for task in tasks for job in task.jobs)
    echo(f"charz: {len(cells)} cells at {len(corner_names)} corners, {len(queued)} jobs, "
         f"{runs} ngspice runs, wall {time.monotonic() - began:.1f} s with {workers} workers")
    order = {(task.cell, task.corner.name): i for i, task in enumerate(tasks)}
    return sorted(results, key=lambda r: order[(r["cell"], r["corner"]["name"])])


def finish(task: Task, version: str, command: str, build: Path, workers: int, began: float,
           echo) -> dict:
    result = assemble(task, version, command, echo)
    result["jobs"] = len(task.jobs)
    result["ngspice_runs"] = sum(job.runs for job in task.jobs)
    result["run_s"] = round(sum(task.job_s.values()), 2)
    result["job_s"] = dict(sorted(task.job_s.items()))
    result["workers"] = workers
    result["wall_s"] = round(time.monotonic() - began, 2)
    out = build / "charz" / f"{task.cell}_{task.corner.name}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1) + "\n")
    echo(f"{task.cell} {task.corner.name}  wrote {out}, {result['ngspice_runs']} runs taking "
         f"{result['run_s']:.1f} s, done {result['wall_s']:.1f} s into the pool")
    return result


def characterise(cell: str, function_name: str, netlist: Path, corner_name: str,
                 transitions_ps=TRANSITIONS_PS, loads_fF=LOADS_FF, jobs: int = 1,
                 build: Path = Path("build"), echo=print, parts=PARTS) -> dict:
    """One cell at one corner."""
    (result,) = characterise_all([(cell, function_name, Path(netlist))], [corner_name],
                                 transitions_ps, loads_fF, jobs, build, echo, parts)
    return result
