# ----------------------------------------------------------------------------------------
# pins.py  Pin capacitance and input-edge energy with the output still
# ----------------------------------------------------------------------------------------
from __future__ import annotations

from pathlib import Path

from . import arcs, deck, measure, runner
from .arcs import Function, levels_of, side_label, state_label, stored
from .measure import FALL, RISE

CAPACITANCE_TRANSITION_PS = 33.0
START_PS                  = 300.0     # from the operating point to the first edge
WINDOW_PS                 = 800.0     # from the first edge to the second, and to the end

# Each copy starts at its operating point, which no input moves before START_PS, so the lead
# only has to hold the QUIET_PS still check; it was 600 ps. The window stays: at 500 ps the
# input energy of uv_c2s_1 moved by up to 8.1% at tt and 11.7% at ss (A rise, B fall).

CAPACITANCE = ("charge that the input's source delivers over the edge, less its static current "
               "in each state, over VDD; at 33 ps in a held state where the output stays within "
               "10% of VDD of its rail, the state with the largest rise plus fall kept")
INPUT_ENERGY = ("VDD times the VDD charge from the input edge to the next edge (or the end), "
                "less leakage of each state, in a held state where the output stays within 10% "
                "of VDD of its rail; no load term, because the output does not move. Each state "
                "starts from its operating point with the pin high (fall, then rise)")


class PinError(RuntimeError):
    """A pin whose capacitance or input energy cannot be measured."""


def pin_job(folder: Path, tag: str, cell: str, ports: list[str], netlist: Path,
            corner: runner.Corner, function: Function, pin: str, transitions_ps: list[float],
            load_fF: float) -> dict:
    """One run: the pin moves both ways in each held state that leaves the outputs still, on
    copies loaded with load_fF, as copy_plan lays them out."""
    states = arcs.still_states(function, pin)
    if not states:
        raise PinError(f"{cell}: every held state moves {' or '.join(function.outputs)} when "
                       f"{pin} moves, so its capacitance has no still state to be measured in")
    start_ps = START_PS
    stop_ps = start_ps + 2 * WINDOW_PS

    # Each copy starts at the operating point of its held state, not after setup vectors:
    # a node that floats in that state (the PMOS stacks behind the set header with SET high)
    # carries the charge that leakage leaves on it, and the pin's first edge may dump it.
    copies, where, stored = [], [], []
    for side, q in states:
        for initial, transition in copy_plan(transitions_ps):
            ramp = transition / measure.RAMP_SHARE
            events = [(pin, start_ps + ramp / 2, 1 - initial),
                      (pin, start_ps + WINDOW_PS + ramp / 2, initial)]
            waves = deck.setup_waves(function, [{**side, pin: initial}], 1, ramp, events,
                                     start_ps)
            label = (f"{side_label(side)} {state_label(function, q)}, {pin} from {initial}, "
                     f"{transition:g} ps")
            copies.append(deck.Copy(label, waves, ramp, load_fF))
            where.append((side, q, transition, initial))
            stored.append(q)
    name = f"{tag}_{pin}_still"
    text, vectors = deck.copies_deck(
        cell, ports, netlist, corner, function, copies, stop_ps,
        [f"v({pin})", f"i({pin})", "i(VDD)"] + [f"v({output})" for output in function.outputs],
        f"{name}.data",
        f"{pin} rises and falls with {' and '.join(function.outputs)} still, {len(copies)} copies",
        [f"Each copy from its operating point; {pin} moves at {start_ps:g} ps and back "
         f"falls {WINDOW_PS:g} ps later.",
         "The input source's charge gives the pin capacitance, the VDD source's the energy."],
        stored)
    runner.run(folder, name, text, [f"{name}.data"])
    results = measure_copies(folder / f"{name}.data", vectors, [c.label for c in copies], where,
                             corner.vdd, function.outputs, pin, start_ps)
    return {"deck": str(folder / f"{name}.cir"), "pin": pin, "load_fF": load_fF,
            "setup": {f"{side_label(side)} {state_label(function, q)}": ["operating point"]
                      for side, q in states},
            "copies": results}


def copy_plan(transitions_ps: list[float]) -> list[tuple[int, float]]:
    """(initial level of the pin, transition) of each copy in a held state: low first at
    CAPACITANCE_TRANSITION_PS alone, for the capacitance; high first at every transition,
    for the input energy."""
    if CAPACITANCE_TRANSITION_PS not in transitions_ps:
        raise PinError(f"transitions {' '.join(f'{t:g}' for t in transitions_ps)} ps lack "
                       f"the capacitance's {CAPACITANCE_TRANSITION_PS:g} ps")
    return [(0, CAPACITANCE_TRANSITION_PS)] + [(1, t) for t in transitions_ps]


def measure_copies(path: Path, vectors: list[str], labels: list[str], where: list[tuple],
                   vdd: float, outputs: str | tuple[str, ...], pin: str,
                   start_ps: float) -> list[dict]:
    """Energy and capacitance of each copy's first edge at start_ps and second edge WINDOW_PS
    later, from a data file that holds v(pin), i(pin), i(VDD) and v() of each output a copy.
    where holds (side, q, transition) or (side, q, transition, initial level of the pin),
    default low; q is a level, or a tuple of the outputs' levels."""
    outputs = (outputs,) if isinstance(outputs, str) else tuple(outputs)
    width = 3 + len(outputs)
    stop_ps = start_ps + 2 * WINDOW_PS
    data = measure.read_tran(path, vectors, stop_ps * 1e-12)
    time = data["time"]
    quiet = deck.QUIET_PS * 1e-12
    results = []
    for k, place in enumerate(where):
        side, q, transition = place[:3]
        initial = place[3] if len(place) > 3 else 0
        level, current, supply, *levels = (data[v] for v in vectors[width * k:width * (k + 1)])
        current = [-i for i in current]
        supply = [-i for i in supply]
        stored_levels = (q,) if len(outputs) == 1 else q
        record = {"side": side, "q": q, "transition_ps": transition, "initial": initial}
        try:
            for output, out, held in zip(outputs, levels, stored_levels):
                measure.check_still(time, out, start_ps * 1e-12 - quiet, stop_ps * 1e-12,
                                    bool(held), vdd, output)
            first, second = (RISE, FALL) if initial == 0 else (FALL, RISE)
            for edge, start in ((first, start_ps), (second, start_ps + WINDOW_PS)):
                begin, end = start * 1e-12, (start + WINDOW_PS) * 1e-12
                into = measure.crossings(time, level, vdd * measure.DELAY_PCT / 100, edge, begin)
                if not into or into[0] > end:
                    raise measure.MeasureError(f"{pin} never crosses {measure.DELAY_PCT}% ({edge})")
                energy = measure.switching_energy(time, supply, vdd, 0.0, FALL, begin, into[0],
                                                  end, quiet)
                charge = measure.charge_over_swing(time, current, vdd, edge, begin, into[0], end, quiet)
                record[edge] = {"energy_fJ": round(energy["energy"] * 1e15, 5),
                                "capacitance_fF": round(charge * 1e15, 5)}
        except measure.MeasureError as exc:
            raise PinError(f"{path}, copy {k} ({labels[k]}): {exc}") from None
        results.append(record)
    return results


# ----------------------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------------------
def capacitance_record(function: Function, run: dict) -> dict:
    """The pin's capacitance at CAPACITANCE_TRANSITION_PS, from the state with the largest
    rise plus fall; every state beside it."""
    rows = [c for c in run["copies"] if c["transition_ps"] == CAPACITANCE_TRANSITION_PS
            and c.get("initial", 0) == 0]
    if not rows:
        raise PinError(f"{run['pin']}: no copy at {CAPACITANCE_TRANSITION_PS:g} ps")
    by_state = [{"state": {**r["side"], **levels_of(function, r["q"])},
                 "rise_fF": r[RISE]["capacitance_fF"], "fall_fF": r[FALL]["capacitance_fF"]}
                for r in rows]
    largest = max(by_state, key=lambda s: s["rise_fF"] + s["fall_fF"])
    return {"rise_fF": largest["rise_fF"], "fall_fF": largest["fall_fF"],
            "state": largest["state"], "transition_ps": CAPACITANCE_TRANSITION_PS,
            "by_state": by_state}


def energy_records(function: Function, run: dict, transitions_ps: list[float]) -> list[dict]:
    """One record for each state and edge, over the grid's transitions, from the copies whose
    pin starts high (fall, then rise).

    A node that floats in the held state keeps the charge its history left, so the two orders
    can differ by about 1 fJ (DT with DF = 1, EN = 0, tt, on a stand-in of uv_drreg_s_1 made
    of two extracted uv_c2s_1: 0.81 fJ low first, 0.015 fJ high first). The high-first order is the one that signoff's arcs check was seen to
    simulate in the two such states compared (there and uv_c2s_1's B with SET = 1, ss)."""
    records = []
    states = []
    for row in run["copies"]:
        key = (side_label(row["side"]), row["q"])
        if key not in states:
            states.append(key)
    for label, q in states:
        rows = {r["transition_ps"]: r for r in run["copies"]
                if side_label(r["side"]) == label and r["q"] == q and r.get("initial", 0) == 1}
        missing = [t for t in transitions_ps if t not in rows]
        if missing:
            raise PinError(f"{run['pin']}, {label}: no copy with the pin high first at "
                           f"{' '.join(f'{t:g}' for t in missing)} ps")
        side = next(iter(rows.values()))["side"]
        for edge in (RISE, FALL):
            records.append({
                "pin":      run["pin"],
                "pin_edge": edge,
                "side":     side,
                "q":        stored(function, q),
                "load_fF":  run["load_fF"],
                "points":   [{"transition_ps": t, "energy_fJ": rows[t][edge]["energy_fJ"],
                              "pin_before": 1}
                             for t in transitions_ps],
            })
    return records
