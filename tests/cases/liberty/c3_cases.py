# ----------------------------------------------------------------------------------------
# c3_cases.py  Writes the C3 measurement cases from the C2 ones
# ----------------------------------------------------------------------------------------
# python3 tests/cases/liberty/c3_cases.py, from the project's root: uv_c3r_1_tt.json and
# uv_c3s_1_tt.json, each from the two-input file of its kind, with uvring.charz's side states.
from __future__ import annotations

import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))

from uvring.charz.arcs import FUNCTIONS, held_states, side_label   # noqa: E402

CASES = (("uv_c3r_1", "C3R", "uv_c2r_1", "RESET_B"), ("uv_c3s_1", "C3S", "uv_c2s_1", "SET"))


def shifted(points: list[dict], delay_ps: float) -> list[dict]:
    return [dict(p, delay_ps=round(p["delay_ps"] + delay_ps, 4)) for p in points]


def make(cell: str, function_name: str, source: str, control: str) -> dict:
    data = json.loads((HERE / f"{source}_tt.json").read_text())
    function = FUNCTIONS[function_name]
    data["generated_by"] = "hand-made test case (tests/cases/liberty/c3_cases.py)"
    data["cell"], data["function"] = cell, function_name

    # data arcs: A and B as in the two-input file, C as B 5 ps slower
    old = {(a["pin"], a["pin_edge"]): a for a in data["arcs"]}
    arcs = []
    for arc in function.arcs:
        model = old[("B" if arc.pin == "C" else arc.pin, arc.pin_edge)]
        entry = dict(model, pin=arc.pin, side_states=[dict(s) for s in arc.sides], type=arc.kind)
        if arc.pin == "C":
            entry["points"] = shifted(model["points"], 5.0)
        if "by_side_state" in model:

            # each later side state 2 ps slower than the one before it
            first = next(iter(model["by_side_state"].values()))
            entry["by_side_state"] = {side_label(s): shifted(first, 2.0 * k)
                                      for k, s in enumerate(arc.sides)}
            entry["points"] = shifted(first, 2.0 * (len(arc.sides) - 1))
        arcs.append(entry)
    data["arcs"] = arcs

    # every held state, 10 pW apart
    data["static_power"] = [
        {"inputs": vector, "Q": q, "vdd_pW": 100.0 + 10.0 * k, "all_pW": 120.0 + 10.0 * k}
        for k, (vector, q) in enumerate(held_states(function))]

    capacitance = data["capacitance"]
    capacitance["C"] = {"rise_fF": 2.15, "fall_fF": 2.05, "state": "others at 0, Q = 0"}
    data["capacitance"] = {pin: capacitance[pin] for pin in function.inputs}

    # recovery and removal against C as against B; the pulse width as it is
    constraints = []
    for c in data["constraints"]:
        if c["kind"] == "min_pulse_width":
            constraints.append(c)
            continue
        level = next(iter(c["side"].values()))
        for pin in (("A",) if c["related_pin"] == "A" else ("B", "C")):
            side = {p: level for p in ("A", "B", "C") if p != pin}
            constraints.append(dict(c, related_pin=pin, side=side))
    data["constraints"] = constraints

    # input energy in a state that each pin's edges leave still: a data pin with the other
    # data pins at 0, Q = 0 and the control idle; the control with every data pin and Q at
    # its active level
    energy = []
    model = data["input_energy"][0]
    active = 0 if control == "RESET_B" else 1
    for pin in function.inputs:
        if pin == control:
            side, q = {p: active for p in function.inputs if p != pin}, active
        else:
            side = {p: 1 - active if p == control else 0 for p in function.inputs if p != pin}
            q = 0
        for edge in ("rise", "fall"):
            energy.append(dict(model, pin=pin, pin_edge=edge, side=side, q=q))
    data["input_energy"] = energy
    return data


def main() -> None:
    for cell, function_name, source, control in CASES:
        path = HERE / f"{cell}_tt.json"
        path.write_text(json.dumps(make(cell, function_name, source, control), indent=1) + "\n")
        print("wrote", path)


if __name__ == "__main__":
    main()
