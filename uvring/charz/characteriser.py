# ----------------------------------------------------------------------------------------
# characteriser.py  One cell's arcs and held states at one corner
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import json
import queue
import subprocess
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

from . import arcs, deck, measure, runner
from .arcs import Arc, Function, side_label
from .deck import Point

TRANSITIONS_PS = (16.5, 33.0, 66.0)
LOADS_FF = (2.5, 5.0, 10.0, 20.0, 40.0)

ENERGY = ("VDD times the VDD charge from the measured edge to the window end, less leakage (the "
          "mean VDD current before the edge up to the output's 50% crossing, the mean before the "
          "window end after it) and, for a rising output only, the load's C VDD^2")
STATIC = ("DC operating point of each held state, the stored output chosen by .nodeset and "
          "checked; vdd_pW from VDD alone, all_pW adds each input source's level times its current")


class CharzError(RuntimeError):
    """A cell, corner or run that gives no characterisation."""


# ----------------------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------------------
def job_name(arc: Arc, side: dict) -> str:
    levels = "".join(f"_{pin}{level}" for pin, level in side.items())
    return f"{arc.name}{levels}"


def arc_job(folder: Path, cell: str, ports: list[str], netlist: Path, corner: runner.Corner,
            function: Function, arc: Arc, side: dict, points: list[Point]) -> dict:
    name = job_name(arc, side)
    sequence = arcs.arc_sequence(function, arc, side)
    text, plan, vectors = deck.arc_deck(cell, ports, netlist, corner, function, arc, side,
                                        sequence, points, f"{name}.data")
    runner.run(folder, name, text, [f"{name}.data"])
    data = measure.read_tran(folder / f"{name}.data", vectors, plan.stop_s)
    results = []
    for k, point in enumerate(points):
        pin, out, supply = (data[v] for v in vectors[3 * k:3 * k + 3])
        where = (f"{folder / name}.data, {function.output} of point {k} "
                 f"({point.transition_ps:g} ps, {point.load_fF:g} fF)")
        try:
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
    return {"deck": str(folder / f"{name}.cir"), "setup": [side_label(v) for v in sequence],
            "points": results}


def static_job(folder: Path, cell: str, ports: list[str], netlist: Path, corner: runner.Corner,
               function: Function) -> dict:
    states = arcs.held_states(function)
    text, vectors = deck.static_deck(cell, ports, netlist, corner, function, states, "static.data")
    runner.run(folder, "static", text, ["static.data"])
    data = measure.read_op(folder / "static.data", vectors)
    width = 2 + len(function.inputs)
    results = []
    for k, (inputs, q) in enumerate(states):
        level, supply, *currents = (data[v] for v in vectors[width * k:width * (k + 1)])
        state = f"{side_label(inputs)} {function.output}={q}"
        if abs(level - q * corner.vdd) > measure.RAIL_PCT / 100 * corner.vdd:
            raise CharzError(f"{folder}/static.data, state {state}: {function.output} settled "
                             f"at {level:.3f} V")
        levels = [inputs[pin] * corner.vdd for pin in function.inputs]
        power = measure.static_power(corner.vdd, -supply, [(v, -i) for v, i in zip(levels, currents)])
        results.append({"inputs": inputs, function.output: q,
                        "vdd_pW": round(power["vdd"] * 1e12, 4),
                        "all_pW": round(power["all"] * 1e12, 4)})
    mean = measure.mean_static_power([{"vdd": r["vdd_pW"], "all": r["all_pW"]} for r in results])
    return {"deck": str(folder / "static.cir"), "states": results,
            "mean": {"vdd_pW": round(mean["vdd"], 4), "all_pW": round(mean["all"], 4)}}


# ----------------------------------------------------------------------------------------
# Arc records
# ----------------------------------------------------------------------------------------
def arc_record(function: Function, arc: Arc, by_side: dict[str, dict]) -> dict:
    labels = list(by_side)
    worst = measure.slowest({label: [p["delay_ps"] for p in by_side[label]["points"]]
                             for label in labels})
    points = []
    for i, (label, _) in enumerate(worst):
        point = dict(by_side[label]["points"][i])
        if len(labels) > 1:
            point["slowest"] = label
        points.append(point)
    record = {
        "pin":          arc.pin,
        "pin_edge":     arc.pin_edge,
        "output":       function.output,
        "output_edge":  arc.out_edge,
        "type":         arc.kind,
        "side_states":  list(arc.sides),
        "setup":        {label: by_side[label]["setup"] for label in labels},
        "decks":        {label: by_side[label]["deck"] for label in labels},
        "points":       points,
    }
    if len(labels) > 1:
        record["by_side_state"] = {label: by_side[label]["points"] for label in labels}
    return record


def summary(cell: str, corner: str, record: dict) -> str:
    def span(key, unit):
        values = [p[key] for p in record["points"]]
        return f"{key.split('_')[0]} {min(values):.2f}..{max(values):.2f} {unit}"
    sides = ", ".join(side_label(s) or "no side" for s in record["side_states"])
    return (f"{cell} {corner}  {record['pin']} {record['pin_edge']} -> {record['output']} "
            f"{record['output_edge']} ({sides}): {span('delay_ps', 'ps')}, {span('slew_ps', 'ps')}, "
            f"{span('energy_fJ', 'fJ')}, {len(record['points'])} points")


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
# One cell at one corner
# ----------------------------------------------------------------------------------------
def characterise(cell: str, function_name: str, netlist: Path, corner_name: str,
                 transitions_ps=TRANSITIONS_PS, loads_fF=LOADS_FF, jobs: int = 1,
                 build: Path = Path("build"), echo=print) -> dict:
    began = time.monotonic()
    if function_name not in arcs.FUNCTIONS:
        raise CharzError(f"{cell}: no arcs for function {function_name!r}; "
                         f"functions: {' '.join(arcs.FUNCTIONS)}")
    function = arcs.FUNCTIONS[function_name]
    table = runner.corners()
    if corner_name not in table:
        raise CharzError(f"no corner {corner_name!r}; corners: {' '.join(table)}")
    corner = table[corner_name]
    files = runner.kit_files()
    files.check_section(corner.section)
    ports = deck.subckt_ports(netlist, cell)
    points = [Point(float(t), float(c)) for t in transitions_ps for c in loads_fF]
    version = ngspice_version()

    # run folders, one a worker
    tasks = [(arc, side) for arc in function.arcs for side in arc.sides]
    workers = max(1, min(jobs, len(tasks) + 1))
    folders: queue.Queue = queue.Queue()
    for i in range(workers):
        folders.put(runner.prepare(build / "charz" / "run" / f"{cell}_{corner.name}_{i}", files))

    def in_folder(job, *args):
        folder = folders.get()
        try:
            return job(folder, *args)
        finally:
            folders.put(folder)

    common = (cell, ports, netlist, corner, function)
    with ThreadPoolExecutor(workers) as pool:
        arc_futures = [pool.submit(in_folder, arc_job, *common, arc, side, points)
                       for arc, side in tasks]
        static_future = pool.submit(in_folder, static_job, *common)
        done, pending = wait(arc_futures + [static_future], return_when=FIRST_EXCEPTION)
        for future in pending:
            future.cancel()
        for future in done:
            if future.exception():
                raise future.exception()

    # records
    records = []
    for arc in function.arcs:
        by_side = {side_label(side): arc_futures[tasks.index((arc, side))].result()
                   for side in arc.sides}
        record = arc_record(function, arc, by_side)
        records.append(record)
        echo(summary(cell, corner.name, record))
    static = static_future.result()
    echo(f"{cell} {corner.name}  static power, {len(static['states'])} held states: mean "
         f"{static['mean']['vdd_pW']:.2f} pW from VDD, {static['mean']['all_pW']:.2f} pW from all sources")

    result = {
        "generated_by": f"uvring.charz (python3 -m uvring charz {cell} --corner {corner.name})",
        "cell":         cell,
        "function":     function_name,
        "corner":       {"name": corner.name, "process": corner.process, "vdd_V": corner.vdd,
                         "temp_C": corner.temp, "models": f"{runner.MODELS} {corner.section}"},
        "netlist":      str(netlist),
        "simulator":    version,
        "thresholds":   {"delay_pct": measure.DELAY_PCT, "slew_lower_pct": measure.SLEW_LOW_PCT,
                         "slew_upper_pct": measure.SLEW_HIGH_PCT, "slew_derate": 1.0,
                         "input": "straight ramp, 0-100% in transition / 0.6"},
        "definitions":  {"energy_fJ": ENERGY, "static_power": STATIC},
        "grid":         {"transitions_ps": list(map(float, transitions_ps)),
                         "loads_fF": list(map(float, loads_fF))},
        "time_step_ps": deck.STEP_PS,
        "setup_period_ps": deck.PERIOD_PS,
        "window_ps":    deck.WINDOW_PS,
        "arcs":         records,
        "static_power": static["states"],
        "static_power_mean": static["mean"],
        "static_deck":  static["deck"],
    }
    result["wall_s"] = round(time.monotonic() - began, 2)
    out = build / "charz" / f"{cell}_{corner.name}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1) + "\n")
    echo(f"{cell} {corner.name}  wrote {out}, wall {result['wall_s']:.1f} s with {workers} workers")
    return result
