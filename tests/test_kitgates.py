# ----------------------------------------------------------------------------------------
# test_kitgates.py  Kit-gate C-elements and register bits: netlists, truth tables, figures
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import dataclasses
import heapq
import itertools
import json
import os
import re
from pathlib import Path

import pytest

from conftest import REPO
from uvring import kitgates, liberty
from uvring.charz import arcs
from uvring.charz.characteriser import characterise

CASES = REPO / "tests" / "cases" / "kitgates"

# Hand figures within 30% of the simulated ones: loose for a sum of interpolated Liberty
# tables read at points where the kit's characterisation did not stand, tight enough to catch
# a factor of 2. A swapped edge is caught where rise and fall differ by more than 30%, and
# everywhere by requiring the rise-rise, fall-fall pairing to lie closer than the swapped one.
BOUND = 0.30


# ----------------------------------------------------------------------------------------
# Netlists of the forms
# ----------------------------------------------------------------------------------------
def test_forms_take_port_order_from_the_kit(tmp_path):
    text = kitgates.write_form(kitgates.USERS, tmp_path).read_text()
    assert ".subckt kitgate_c2_a21oi A B Q VDD VSS" in text
    assert "XAOI Q NAND_AB X NOR_AB VDD VSS sg13g2_a21oi_1" in text
    assert f".include {kitgates.stdcell_spice().resolve()}" in text
    text = kitgates.write_form(kitgates.THREE, tmp_path).read_text()
    assert "XOAI X A B Q VDD VSS sg13g2_o21ai_1" in text
    assert "XOUT Q NAND_AB X VDD VSS sg13g2_nand2_1" in text


def test_missing_kit_cell_fails_with_a_message(tmp_path):
    spice = CASES / "no_o21ai.spice"
    with pytest.raises(kitgates.KitGateError, match=r"no_o21ai\.spice: no \.subckt sg13g2_o21ai_1"):
        kitgates.write_form(kitgates.THREE, tmp_path, spice)
    kitgates.write_form(kitgates.USERS, tmp_path, spice)      # every cell that it needs is there


def test_garbled_port_line_fails(tmp_path):
    with pytest.raises(kitgates.KitGateError, match=r"sg13g2_nand2_1 has ports A B VDD VSS"):
        kitgates.write_form(kitgates.THREE, tmp_path, CASES / "garbled_ports.spice")


def test_missing_spice_file_fails(tmp_path):
    with pytest.raises(kitgates.KitGateError, match="not found"):
        kitgates.write_form(kitgates.USERS, tmp_path, tmp_path / "absent.spice")


def test_areas_from_the_kit_lef(tmp_path):
    assert kitgates.form_area(kitgates.USERS) == pytest.approx(29.0304, abs=1e-6)
    assert kitgates.form_area(kitgates.THREE) == pytest.approx(23.5872, abs=1e-6)
    lef = tmp_path / "one.lef"
    lef.write_text("MACRO sg13g2_inv_1\n  CLASS CORE ;\nEND sg13g2_inv_1\n")
    with pytest.raises(kitgates.KitGateError, match="has no SIZE"):
        kitgates.lef_size(lef, "sg13g2_inv_1")
    with pytest.raises(kitgates.KitGateError, match="no MACRO sg13g2_nand2_1"):
        kitgates.lef_size(lef, "sg13g2_nand2_1")


# ----------------------------------------------------------------------------------------
# Truth table
# ----------------------------------------------------------------------------------------
def test_walk_makes_every_single_input_change():
    function = arcs.FUNCTIONS["C2"]
    every = {((v["A"], v["B"]), q, pin) for v, q in arcs.held_states(function) for pin in "AB"}
    assert len(every) == 12
    assert kitgates.walk_edges() == every
    with pytest.raises(kitgates.KitGateError, match="does not force Q"):
        kitgates.expected_levels(((0, 1), (1, 1)))


def square(levels, vdd, vector_ps=kitgates.TRUTH_PS, offsets=None):
    """Q at its rails, two samples a vector, with offsets {(step, sample): volts} added."""
    t, q = [], []
    for k, level in enumerate(levels):
        for n, share in enumerate((0.5, 1.0)):
            t.append((k + share) * vector_ps * 1e-12)
            q.append(level * vdd + (offsets or {}).get((k, n), 0.0))
    return [0.0] + t, [levels[0] * vdd] + q


def test_judge_at_the_rail_band():
    vdd, levels = 1.2, kitgates.expected_levels()
    held = next(k for k in range(1, len(levels)) if levels[k] == levels[k - 1] == 1)
    band = 0.10 * vdd

    steps, failures = kitgates.judge(*square(levels, vdd), vdd)
    assert len(steps) == len(kitgates.WALK) and not failures

    # a dip in a held vector: just inside, then just past the band
    assert not kitgates.judge(*square(levels, vdd, offsets={(held, 0): -0.99 * band}), vdd)[1]
    failures = kitgates.judge(*square(levels, vdd, offsets={(held, 0): -1.01 * band}), vdd)[1]
    assert len(failures) == 1 and "left its rail" in failures[0]

    # the level at the end of a vector that sets Q
    sets = next(k for k in range(1, len(levels)) if levels[k] != levels[k - 1])
    sign = 1 if levels[sets] == 0 else -1
    assert not kitgates.judge(*square(levels, vdd, offsets={(sets, 1): sign * 0.99 * band}), vdd)[1]
    failures = kitgates.judge(*square(levels, vdd, offsets={(sets, 1): sign * 1.01 * band}), vdd)[1]
    assert len(failures) == 1 and f"step {sets}" in failures[0] and "sets" in failures[0]

    # data that end before the walk
    t, q = square(levels, vdd)
    with pytest.raises(kitgates.KitGateError, match="before the walk"):
        kitgates.judge(t[:-3], q[:-3], vdd)


def test_bench_past_its_last_time_fails(tmp_path):
    with pytest.raises(kitgates.KitGateError, match="runs past"):
        kitgates.bench("c", kitgates.PORTS, tmp_path / "c.spice", kitgates.corner_of("tt"), "t",
                       [(0, 0)], 100.0, 55.0, kitgates.LAST_PS + 1, "x.data", ["v(q)"])


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("form", kitgates.FORMS, ids=lambda f: f.cell)
def test_truth_table_of_each_form(tmp_path, form, corner):
    netlist = kitgates.write_form(form, tmp_path)
    table = kitgates.truth_table(netlist, form.cell, corner, tmp_path / "run")
    assert table.passed, table.failures
    assert [s["Q"] for s in table.steps] == kitgates.expected_levels()


def test_truth_table_fails_with_b1_tied_low(tmp_path):
    # o21ai's B1 at VSS makes X = 1 always, so Q = AB: an AND gate that sets but never holds
    gates = tuple(dataclasses.replace(g, pins={**g.pins, "B1": "VSS"}) if g.cell == "sg13g2_o21ai_1"
                  else g for g in kitgates.THREE.gates)
    broken = dataclasses.replace(kitgates.THREE, cell="kitgate_c2_b1_low", gates=gates,
                                 feedback=())
    netlist = kitgates.write_form(broken, tmp_path)
    assert "XOAI X A B VSS VDD VSS sg13g2_o21ai_1" in netlist.read_text()
    table = kitgates.truth_table(netlist, broken.cell, "tt", tmp_path / "run")
    assert not table.passed
    assert "holds Q=1" in table.failures[0], table.failures


# ----------------------------------------------------------------------------------------
# Reference and rows
# ----------------------------------------------------------------------------------------
def reference_build(tmp_path, result: dict | None) -> Path:
    build = tmp_path / "build"
    for folder in ("charz", "extracted", "lef"):
        (build / folder).mkdir(parents=True)
    (build / "extracted" / "uv_c2_1.spice").write_text(".subckt uv_c2_1 A B Q VDD VSS\n.ends\n")
    (build / "lef" / "uv_c2_1.lef").write_text("MACRO uv_c2_1\n  SIZE 3.84 BY 3.78 ;\nEND uv_c2_1\n")
    if result is not None:
        (build / "charz" / "uv_c2_1_tt.json").write_text(json.dumps(result))
    return build


def test_reference_missing_stale_or_garbled_fails(tmp_path):
    with pytest.raises(kitgates.KitGateError, match="uv_c2_1_tt.json not found; run make extracted"):
        kitgates.reference(reference_build(tmp_path / "a", None), "tt")

    build = reference_build(tmp_path / "b", {"cell": "uv_c2_1", "corner": {"name": "tt"}})
    netlist = build / "extracted" / "uv_c2_1.spice"
    stamp = (build / "charz" / "uv_c2_1_tt.json").stat().st_mtime
    os.utime(netlist, (stamp + 10, stamp + 10))
    with pytest.raises(kitgates.KitGateError, match="is older than"):
        kitgates.reference(build, "tt")
    os.utime(netlist, (stamp - 10, stamp - 10))
    assert kitgates.reference(build, "tt")[2] == pytest.approx(14.5152)

    build = reference_build(tmp_path / "c", {"cell": "uv_c2s_1", "corner": {"name": "tt"}})
    with pytest.raises(kitgates.KitGateError, match="holds uv_c2s_1 at tt"):
        kitgates.reference(build, "tt")

    build = reference_build(tmp_path / "d", None)
    (build / "charz" / "uv_c2_1_tt.json").write_text('{"cell": "uv_c2_1", ')
    os.utime(build / "extracted" / "uv_c2_1.spice", (0, 0))
    with pytest.raises(kitgates.KitGateError, match="not JSON"):
        kitgates.reference(build, "tt")


def test_row_needs_both_a_arcs_and_both_states():
    point = {"transition_ps": 33.0, "load_fF": 10.0, "delay_ps": 1.0, "slew_ps": 2.0, "energy_fJ": 3.0}
    other = {**point, "load_fF": 20.0}
    arc = lambda edge, points: {"pin": "A", "pin_edge": edge, "output_edge": edge, "points": points}
    state = lambda a, b, q: {"inputs": {"A": a, "B": b}, "Q": q, "vdd_pW": 1.0, "all_pW": 2.0}
    result = {"cell": "c", "arcs": [arc("rise", [point]), arc("fall", [other, point])],
              "static_power": [state(0, 0, 0), state(1, 1, 1)]}
    energy = {"energy_fJ": 4.0}
    assert kitgates.row(result, 1.0, energy, "r")["delay_fall_ps"] == 1.0

    with pytest.raises(kitgates.KitGateError, match="no arc A -> Q fall"):
        kitgates.row({**result, "arcs": result["arcs"][:1]}, 1.0, energy, "r")
    with pytest.raises(kitgates.KitGateError, match="no point at 33 ps, 10 fF"):
        kitgates.row({**result, "arcs": [arc("rise", [point]), arc("fall", [other])]}, 1.0, energy, "r")
    with pytest.raises(kitgates.KitGateError, match="no held state A=1 B=1 Q=1"):
        kitgates.row({**result, "static_power": [state(0, 0, 0)]}, 1.0, energy, "r")


# ----------------------------------------------------------------------------------------
# The kit's typical Liberty
# ----------------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def typical() -> liberty.Group:
    return liberty.read_library(kitgates.stdcell() / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")


def holds(expression: str, state: dict) -> bool:
    python = expression
    for sign, word in (("!", " not "), ("*", " and "), ("&", " and "), ("+", " or "), ("|", " or ")):
        python = python.replace(sign, word)
    return bool(eval(python, {"__builtins__": {}}, {k: bool(v) for k, v in state.items()}))


def table_at(group: liberty.Group, name: str, transition_ns: float, load_pF: float) -> float:
    """The group's table of that name, bilinear within the kit's grid."""
    return liberty.lookup(group.find(name)[0], transition_ns, load_pF, f"{group.kind} {name}")


# ----------------------------------------------------------------------------------------
# Hand figures from the kit's typical Liberty
# ----------------------------------------------------------------------------------------
# Each gate is a kit cell of the form; its output net drives the pins of the form that the
# net reaches, and Q (QT and QF in a register bit) also drives the 10 fF load. The figures
# come from a small event model:
#
# - State. A held state (A, B, Q) gives every other net by the Liberty `function` of the gate
#   that drives it, repeated until no net changes; the gate that drives Q must agree.
# - Edges. An input edge (33 ps) reaches the gates whose pins it drives. A gate whose output
#   changes is looked up in its timing group for that related pin (the group whose `when`
#   holds for its other pins, else the group without `when`), at its input transition and its
#   load: the rise or fall capacitance of every pin that its output net drives, by that net's
#   edge, plus 10 fF at Q. cell_rise or cell_fall gives the delay, rise_transition or
#   fall_transition the transition passed on to the next gate; edges run in time order.
# - Delay and slew. A->Q delay is the time at which Q changes after A's 50% crossing (the sum
#   of the Liberty delays on its path); the slew is the transition of the last gate's table.
# - Leakage at inputs 00. The sum over the gates of the leakage_power whose `when` holds for
#   the gate's pins (output included) in the state A = B = Q = 0; exactly one must hold.
# - Energy per cycle. B rises, A rises, B falls, A falls, from the state 00. Every output
#   change adds the gate's internal energy (rise_power or fall_power of its internal_power
#   group for the related pin, chosen as the timing group is, at its input transition and
#   load), and every rising net adds C VDD^2 of the pins that it drives; the 10 fF load is
#   left out, as it is from the simulated figure. Input edges that change no gate output cost
#   nothing here, because the kit's cells state no input-pin internal power; they are part of
#   what the bound allows for.
VDD = 1.2
LOAD_PF = kitgates.LOAD_FF / 1e3
TRANSITION_NS = kitgates.TRANSITION_PS / 1e3


class Model:
    def __init__(self, form: kitgates.Form, library: liberty.Group, stored=("Q",)):
        self.form = form
        self.stored = stored
        self.cells = {}
        for cell in form.cells:
            found = library.find("cell", cell)
            assert len(found) == 1, cell
            self.cells[cell] = found[0]

    def output(self, gate: kitgates.Gate) -> liberty.Group:
        return [g for g in self.cells[gate.cell].find("pin")
                if g.simple.get("direction") == "output"][0]

    def function(self, gate: kitgates.Gate, nets: dict) -> int:
        return int(holds(self.output(gate).simple["function"],
                         {pin: nets[net] for pin, net in gate.pins.items() if pin != "Y"}))

    def settle(self, a: int, b: int, q: int) -> dict:
        return self.state({"A": a, "B": b, "Q": q})

    def state(self, levels: dict) -> dict:
        """Every net from the inputs and stored outputs in levels."""
        nets = {**levels, "VSS": 0, "VDD": 1}
        for _ in self.form.gates:
            for gate in self.form.gates:
                inputs = [net for pin, net in gate.pins.items() if pin != "Y"]
                if gate.pins["Y"] not in self.stored and all(net in nets for net in inputs):
                    nets[gate.pins["Y"]] = self.function(gate, nets)
        for gate in self.form.gates:
            assert self.function(gate, nets) == nets[gate.pins["Y"]], (gate.name, nets)
        return nets

    def load_pF(self, net: str, edge: str) -> tuple[float, float]:
        """Pins on net by the edge, and the external load."""
        pins = 0.0
        for gate in self.form.gates:
            for pin, driven in gate.pins.items():
                if driven == net and pin != "Y":
                    group = self.cells[gate.cell].find("pin", pin)[0]
                    pins += float(group.simple[f"{edge}_capacitance"])
        return pins, LOAD_PF if net in self.stored else 0.0

    def chosen(self, gate: kitgates.Gate, kind: str, related: str, nets: dict) -> liberty.Group:
        state = {pin: nets[net] for pin, net in gate.pins.items() if pin != "Y"}
        groups = [g for g in self.output(gate).find(kind) if g.simple.get("related_pin") == related]
        fitting = [g for g in groups if "when" in g.simple and holds(g.simple["when"], state)]
        plain = [g for g in groups if "when" not in g.simple]
        assert len(fitting) <= 1 and len(plain) == 1, (gate.name, kind, related)
        return (fitting or plain)[0]

    def edge(self, nets: dict, pin: str, level: int) -> tuple[dict, list[dict]]:
        """Events that one input edge sets off: net, edge, time and transition, energy."""
        queue = [(0.0, pin, level, TRANSITION_NS, None)]
        events = []
        while queue:
            time, net, value, transition, cause = heapq.heappop(queue)
            if nets[net] == value:
                continue
            nets = {**nets, net: value}
            edge = "rise" if value else "fall"
            pins, external = self.load_pF(net, edge)
            if cause:
                events.append({"gate": cause[0], "pin": cause[1], "net": net, "edge": edge,
                               "time_ns": time, "transition_ns": transition,
                               "energy_pJ": cause[2], "pins_pF": pins})
            for gate in self.form.gates:
                related = [p for p, n in gate.pins.items() if n == net and p != "Y"]
                if not related:
                    continue
                out = self.function(gate, nets)
                target = gate.pins["Y"]
                if out == nets[target]:
                    continue
                out_edge = "rise" if out else "fall"
                load = sum(self.load_pF(target, out_edge))
                timing = self.chosen(gate, "timing", related[0], nets)
                power = self.chosen(gate, "internal_power", related[0], nets)
                delay = table_at(timing, f"cell_{out_edge}", transition, load)
                slew = table_at(timing, f"{out_edge}_transition", transition, load)
                energy = table_at(power, f"{out_edge}_power", transition, load)
                heapq.heappush(queue, (time + delay, target, out, slew,
                                       (gate.name, related[0], energy)))
        return nets, events

    def arc(self, side_b: int, edge: str) -> dict:
        """A -> Q with B at side_b: Q's event."""
        old = 0 if edge == "rise" else 1
        nets = self.settle(old, side_b, old)
        _, events = self.edge(nets, "A", 1 - old)
        return next(e for e in events if e["net"] == "Q")

    def leakage_pW(self, a: int, b: int, q: int) -> float:
        return self.leakage_at(self.settle(a, b, q))

    def leakage_at(self, nets: dict) -> float:
        total = 0.0
        for gate in self.form.gates:
            state = {pin: nets[net] for pin, net in gate.pins.items()}
            groups = [g for g in self.cells[gate.cell].find("leakage_power")
                      if holds(g.simple["when"], state)]
            assert len(groups) == 1, (gate.name, state)
            total += float(groups[0].simple["value"])
        return total

    def cycle_fJ(self) -> float:
        nets = self.settle(0, 0, 0)
        energy = 0.0
        for pin, level in (("B", 1), ("A", 1), ("B", 0), ("A", 0)):
            nets, events = self.edge(nets, pin, level)
            for event in events:
                energy += event["energy_pJ"]
                if event["edge"] == "rise":
                    energy += event["pins_pF"] * VDD ** 2
        assert nets == self.settle(0, 0, 0)
        return energy * 1e3


def compare(name: str, simulated: float, hand: float, unit: str):
    print(f"  {name}: simulated {simulated:.2f} {unit}, Liberty hand figure {hand:.2f} {unit}, "
          f"{100 * (simulated / hand - 1):+.1f}%")


@pytest.mark.parametrize("form", kitgates.FORMS, ids=lambda f: f.cell)
def test_hand_figures_against_the_kit_liberty(tmp_path, capsys, typical, form):
    netlist = kitgates.write_form(form, tmp_path)
    result = characterise(form.cell, "C2", netlist, "tt", [kitgates.TRANSITION_PS],
                          [kitgates.LOAD_FF], jobs=2, build=tmp_path, echo=lambda line: None,
                          parts=kitgates.PARTS)
    cycle = kitgates.cycle_energy(netlist, form.cell, "tt", tmp_path / "cycle",
                                  kitgates.held_power(result))
    figures = kitgates.row(result, kitgates.form_area(form), cycle, "test")

    model = Model(form, typical)
    hand = {edge: model.arc(1 if edge == "rise" else 0, edge) for edge in ("rise", "fall")}
    delay = {edge: hand[edge]["time_ns"] * 1e3 for edge in hand}
    slew = {edge: hand[edge]["transition_ns"] * 1e3 for edge in hand}
    leak = model.leakage_pW(0, 0, 0)
    energy = model.cycle_fJ()

    with capsys.disabled():
        print(f"\n{form.cell} ({form.title}), tt (1.2 V, 25 C), {kitgates.TRANSITION_PS:g} ps, "
              f"{kitgates.LOAD_FF:g} fF: uvring.charz and uvring.kitgates against hand figures "
              f"from sg13g2_stdcell_typ_1p20V_25C")
        for edge in ("rise", "fall"):
            compare(f"A->Q {edge} delay", figures[f"delay_{edge}_ps"], delay[edge], "ps")
        for edge in ("rise", "fall"):
            compare(f"Q {edge} slew", figures[f"slew_{edge}_ps"], slew[edge], "ps")
        compare("leakage at inputs 00", figures["leak_00_vdd_pW"], leak, "pW")
        compare("energy per cycle less the load's C V^2", figures["energy_cycle_fJ"], energy, "fJ")

    for kind, hands in (("delay", delay), ("slew", slew)):
        ours = {edge: figures[f"{kind}_{edge}_ps"] for edge in hands}
        matched = sum(abs(ours[e] - hands[e]) for e in ("rise", "fall"))
        swapped = abs(ours["rise"] - hands["fall"]) + abs(ours["fall"] - hands["rise"])
        assert matched < swapped, (kind, ours, hands)
        for edge in hands:
            assert abs(ours[edge] / hands[edge] - 1) <= BOUND, (kind, edge, ours[edge], hands[edge])
    assert abs(figures["leak_00_vdd_pW"] / leak - 1) <= BOUND, (figures["leak_00_vdd_pW"], leak)
    assert abs(figures["energy_cycle_fJ"] / energy - 1) <= BOUND, (figures["energy_cycle_fJ"], energy)


# ----------------------------------------------------------------------------------------
# Register bits: netlists
# ----------------------------------------------------------------------------------------
def test_register_forms_take_port_order_from_the_kit(tmp_path):
    text = kitgates.write_form(kitgates.RTZ_FORM, tmp_path).read_text()
    assert ".subckt kitgate_drreg_r DT DF EN RESET_B QT QF VDD VSS" in text
    assert "kit-gate register bit of 8 gates" in text
    assert "XOAI_T NOR_T DT EN RESET_B VDD VSS sg13g2_o21ai_1" in text
    assert "XAOI_F QF NAND_F XF NOR_F VDD VSS sg13g2_a21oi_1" in text
    text = kitgates.write_form(kitgates.RTO_FORM, tmp_path).read_text()
    assert ".subckt kitgate_drreg_s DT DF EN SET QT QF VDD VSS" in text
    assert "XNOR3_F NOR_F DF EN SET VDD VSS sg13g2_nor3_1" in text
    assert "XNOR2_T XT QT SET VDD VSS sg13g2_nor2_1" in text


def test_register_areas_from_the_kit_lef():
    assert kitgates.form_area(kitgates.RTZ_FORM) == pytest.approx(61.6896, abs=1e-6)
    assert kitgates.form_area(kitgates.RTO_FORM) == pytest.approx(65.3184, abs=1e-6)


def test_register_missing_kit_cell_fails(tmp_path):
    with pytest.raises(kitgates.KitGateError, match=r"no_nor3\.spice: no \.subckt sg13g2_nor3_1"):
        kitgates.write_form(kitgates.RTO_FORM, tmp_path, CASES / "no_nor3.spice")
    kitgates.write_form(kitgates.RTZ_FORM, tmp_path, CASES / "no_nor3.spice")
    with pytest.raises(kitgates.KitGateError, match=r"no \.subckt sg13g2_o21ai_1"):
        kitgates.write_form(kitgates.RTZ_FORM, tmp_path, CASES / "no_o21ai.spice")


@pytest.mark.parametrize("register", kitgates.REGISTERS, ids=lambda r: r.form.cell)
def test_control_forces_the_spacer_in_the_gates_liberty_functions(typical, register):
    # every legal input vector with every stored pair, by the kit's Liberty functions
    model = Model(register.form, typical, stored=kitgates.OUTPUTS)
    spacer = register.spacer
    for vector in itertools.product((0, 1), repeat=3):
        if not register.legal(vector + (register.active,)):
            continue
        for stored in itertools.product((0, 1), repeat=2):
            levels = {**dict(zip(register.inputs, vector + (register.active,))),
                      **dict(zip(kitgates.OUTPUTS, stored))}
            nets = {**levels, "VSS": 0, "VDD": 1}
            for _ in register.form.gates:
                for gate in register.form.gates:
                    inputs = [n for p, n in gate.pins.items() if p != "Y"]
                    if gate.pins["Y"] not in kitgates.OUTPUTS and all(n in nets for n in inputs):
                        nets[gate.pins["Y"]] = model.function(gate, nets)
            for gate in register.form.gates:
                if gate.pins["Y"] in kitgates.OUTPUTS:
                    assert model.function(gate, nets) == spacer, (register.label(vector), stored)


# ----------------------------------------------------------------------------------------
# Register bits: walks and judging
# ----------------------------------------------------------------------------------------
@pytest.mark.parametrize("register", kitgates.REGISTERS, ids=lambda r: r.form.cell)
def test_register_walks_make_every_change(register):
    every = kitgates.register_edges(register)
    assert len(every) == 64
    made = set()
    for walk in kitgates.register_walks(register):
        assert len(walk) <= kitgates.WALK_VECTORS
        assert walk[0] == kitgates.register_start(register)[0]
        levels = kitgates.register_levels(register, walk)
        for k in range(1, len(walk)):
            moved = [i for i in range(4) if walk[k][i] != walk[k - 1][i]]
            assert len(moved) == 1
            stored = (levels[k - 1]["QT"], levels[k - 1]["QF"])
            made.add(((walk[k - 1], stored), moved[0]))
    assert made == every

    # the control against every legal input vector, the outputs off the spacer where they can be
    control = {state for state, index in every if index == 3 and state[0][3] != register.active}
    data = 1 - register.spacer
    assert ((data, register.spacer, data, 1 - register.active), (data, data)) in control
    assert {state[0][:3] for state in control} == {
        v for v in itertools.product((0, 1), repeat=3) if register.legal(v + (0,))}


def test_walk_fits_its_run():
    vectors = kitgates.WALK_VECTORS
    assert vectors * kitgates.TRUTH_PS + kitgates.END_PS <= kitgates.LAST_PS
    assert (vectors + 1) * kitgates.TRUTH_PS + kitgates.END_PS > kitgates.LAST_PS
    with pytest.raises(kitgates.KitGateError, match="fits a walk of 2 vectors"):
        kitgates.register_walks(kitgates.RTZ, limit=2)


def test_register_levels_need_a_forcing_start_and_legal_vectors():
    register = kitgates.RTZ
    assert kitgates.register_levels(register, [(1, 0, 1, 0), (1, 0, 1, 1)])[-1] == {"QT": 1, "QF": 0}
    with pytest.raises(kitgates.KitGateError, match="does not force QT and QF"):
        kitgates.register_levels(register, [(1, 0, 0, 1), (1, 0, 1, 1)])
    with pytest.raises(kitgates.KitGateError, match="illegal vector DT=1 DF=1 EN=0 RESET_B=0"):
        kitgates.register_levels(register, [(1, 0, 0, 0), (1, 1, 0, 0)])
    with pytest.raises(kitgates.KitGateError, match="illegal vector DT=0 DF=0 EN=1 SET=1"):
        kitgates.register_levels(kitgates.RTO, [(1, 0, 1, 1), (0, 0, 1, 1)])


def test_judge_levels_at_the_band_on_either_output():
    vdd, step = 1.2, kitgates.TRUTH_PS * 1e-12
    band = 0.10 * vdd
    expected = [{"QT": 0, "QF": 0}, {"QT": 1, "QF": 0}, {"QT": 1, "QF": 0}]
    labels = ["v0", "v1", "v2"]
    t = [0.0] + [(k + share) * kitgates.TRUTH_PS * 1e-12 for k in range(3)
                 for share in (0.25, 0.5, 1.0)]

    def waves(offsets=None):
        values = {"QT": [0.0], "QF": [0.0]}
        for k, levels in enumerate(expected):
            for n in range(3):
                for output in values:
                    values[output].append(levels[output] * vdd
                                          + (offsets or {}).get((output, k, n), 0.0))
        return values

    ends, failures = kitgates.judge_levels(t, waves(), expected, labels, vdd, kitgates.TRUTH_PS)
    assert not failures and ends[1] == {"QT": 1.2, "QF": 0.0}

    # QF held at 0 through step 2: just inside, then just past the band
    assert not kitgates.judge_levels(t, waves({("QF", 2, 0): 0.99 * band}), expected, labels,
                                     vdd, kitgates.TRUTH_PS)[1]
    failures = kitgates.judge_levels(t, waves({("QF", 2, 0): 1.01 * band}), expected, labels,
                                     vdd, kitgates.TRUTH_PS)[1]
    assert failures == [f"step 2 (v2, holds QF=0): QF left its rail, {1.01 * band:.3f} V at "
                        f"{2.25 * step * 1e9:.3f} ns"]

    # QT set to 1 in step 1, at its end
    assert not kitgates.judge_levels(t, waves({("QT", 1, 2): -0.99 * band}), expected, labels,
                                     vdd, kitgates.TRUTH_PS)[1]
    failures = kitgates.judge_levels(t, waves({("QT", 1, 2): -1.01 * band}), expected, labels,
                                     vdd, kitgates.TRUTH_PS)[1]
    assert len(failures) == 1 and failures[0].startswith("step 1 (v1, sets QT=1): QT is 1.079 V")

    # the larger of two dips in a held vector is named, in either order
    for first, second in ((0.2, 0.3), (0.3, 0.2)):
        failures = kitgates.judge_levels(t, waves({("QF", 2, 0): first, ("QF", 2, 1): second}),
                                         expected, labels, vdd, kitgates.TRUTH_PS)[1]
        assert failures == [f"step 2 (v2, holds QF=0): QF left its rail, 0.300 V at "
                            f"{(2.25 if first > second else 2.5) * step * 1e9:.3f} ns"]

    with pytest.raises(kitgates.KitGateError, match="before the walk"):
        kitgates.judge_levels(t[:-2], {k: v[:-2] for k, v in waves().items()}, expected, labels,
                              vdd, kitgates.TRUTH_PS)


def test_register_bench_limits_and_ports(tmp_path):
    netlist = kitgates.write_form(kitgates.RTZ_FORM, tmp_path)
    corner = kitgates.corner_of("tt")
    sequence, _ = kitgates.delay_sequence(kitgates.RTZ)
    with pytest.raises(kitgates.KitGateError, match="runs past"):
        kitgates.register_bench(kitgates.RTZ, netlist, corner, "t", sequence, 100.0,
                                kitgates.LAST_PS + 1, "x.data", ["v(qt)"])
    kitgates.register_bench(kitgates.RTZ, netlist, corner, "t", sequence, 100.0,
                            kitgates.LAST_PS, "x.data", ["v(qt)"])
    other = tmp_path / "other.spice"
    other.write_text(".subckt kitgate_drreg_r DT DF EN RESET_B QT VDD VSS\n.ends\n")
    with pytest.raises(kitgates.KitGateError, match="has ports DT DF EN RESET_B QT VDD VSS, not"):
        kitgates.register_bench(kitgates.RTZ, other, corner, "t", sequence, 100.0, 1000.0,
                                "x.data", ["v(qt)"])
    with pytest.raises(kitgates.KitGateError, match="has ports"):
        kitgates.register_leakage(kitgates.RTZ, other, "tt", tmp_path / "static")


def test_delay_sequence_measures_both_edges_of_qt():
    for register in kitgates.REGISTERS:
        sequence, measured = kitgates.delay_sequence(register)
        levels = kitgates.register_levels(register, sequence)
        edges = set()
        for k in measured:
            assert [i for i in range(4) if sequence[k][i] != sequence[k - 1][i]] == [0]
            assert levels[k]["QT"] == sequence[k][0] != levels[k - 1]["QT"]
            edges.add(levels[k]["QT"])
        assert edges == {0, 1}
        assert {level["QF"] for level in levels} == {register.spacer}


# ----------------------------------------------------------------------------------------
# Register bits: ngspice
# ----------------------------------------------------------------------------------------
@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("register", kitgates.REGISTERS, ids=lambda r: r.form.cell)
def test_truth_table_of_each_register(tmp_path, register, corner):
    netlist = kitgates.write_form(register.form, tmp_path)
    table = kitgates.register_truth_table(register, netlist, corner, tmp_path / "truth", jobs=2)
    assert table["passed"], table["failures"][:3]
    assert table["walks"] == len(kitgates.register_walks(register))
    assert table["steps"] == sum(len(w) for w in kitgates.register_walks(register))


def cut(form: kitgates.Form, gate: str, pin: str, net: str) -> kitgates.Form:
    """The form with one pin of one gate tied to net."""
    gates = tuple(dataclasses.replace(g, pins={**g.pins, pin: net}) if g.name == gate else g
                  for g in form.gates)
    return dataclasses.replace(form, cell=f"{form.cell}_cut", gates=gates)


@pytest.mark.parametrize("register, gate, pin, net", [
    (kitgates.RTZ, "XOAI_T", "B1", "VDD"),      # RESET_B leaves QT to its C-element
    (kitgates.RTO, "XNOR3_T", "C", "VSS"),      # SET leaves B1 of QT's a21oi to DT and EN
], ids=["reset_cut", "set_cut"])
def test_register_truth_table_fails_with_control_cut(tmp_path, register, gate, pin, net):
    broken = dataclasses.replace(register, form=cut(register.form, gate, pin, net))
    netlist = kitgates.write_form(broken.form, tmp_path)

    # the first walk that holds the control active while DT and EN would take data
    data = 1 - register.spacer
    index, walk = next((i, w) for i, w in enumerate(kitgates.register_walks(register))
                       if (data, register.spacer, data, register.active) in w)
    result = kitgates.register_truth(broken, netlist, "tt", tmp_path / "run", index, walk)
    assert result["failures"], "a cut control passed its walk"
    assert f"{register.control}={register.active}" in result["failures"][0]
    assert f"QT={register.spacer}" in result["failures"][0]


def test_register_delays_fail_when_qt_never_takes_data(tmp_path):
    broken = dataclasses.replace(kitgates.RTZ, form=cut(kitgates.RTZ_FORM, "XAOI_T", "A1", "VDD"))
    netlist = kitgates.write_form(broken.form, tmp_path)
    with pytest.raises(kitgates.KitGateError, match=r"delay\.data: step 3 .*sets QT=1"):
        kitgates.register_delays(broken, netlist, "tt", tmp_path / "delay")


def test_register_leakage_fails_when_a_state_does_not_hold(tmp_path):
    broken = dataclasses.replace(kitgates.RTZ, form=cut(kitgates.RTZ_FORM, "XAOI_T", "A1", "VSS"))
    netlist = kitgates.write_form(broken.form, tmp_path)
    with pytest.raises(kitgates.KitGateError, match="spacer state .*: QT settled at 1.2"):
        kitgates.register_leakage(broken, netlist, "tt", tmp_path / "static")


# ----------------------------------------------------------------------------------------
# Register bits: the uvring cells' figures
# ----------------------------------------------------------------------------------------
def register_build(tmp_path, result) -> Path:
    build = tmp_path / "build"
    for folder in ("charz", "extracted", "lef"):
        (build / folder).mkdir(parents=True)
    (build / "extracted" / "uv_drreg_r_1.spice").write_text(
        ".subckt uv_drreg_r_1 DT DF EN RESET_B QT QF VDD VSS\n.ends\n")
    (build / "lef" / "uv_drreg_r_1.lef").write_text(
        "MACRO uv_drreg_r_1\n  SIZE 8.64 BY 3.78 ;\nEND uv_drreg_r_1\n")
    if result is not None:
        text = result if isinstance(result, str) else json.dumps(result)
        (build / "charz" / "uv_drreg_r_1_tt.json").write_text(text)
        os.utime(build / "extracted" / "uv_drreg_r_1.spice", (0, 0))
    return build


def register_case() -> dict:
    return json.loads((CASES / "uv_drreg_r_1_tt.json").read_text())


def test_uvring_register_row_from_its_characterisation(tmp_path):
    build = register_build(tmp_path, register_case())
    entry = kitgates.uvring_register_row(kitgates.RTZ, build, "tt")
    assert entry["area_um2"] == pytest.approx(32.6592)
    assert (entry["delay_rise_ps"], entry["delay_fall_ps"]) == (111.0, 122.0)
    assert (entry["leak_spacer_vdd_pW"], entry["leak_spacer_all_pW"]) == (201.0, 301.0)
    assert (entry["leak_data_vdd_pW"], entry["leak_data_all_pW"]) == (203.0, 303.0)
    absent = register_build(tmp_path / "absent", None)
    assert kitgates.uvring_register_row(kitgates.RTZ, absent, "tt") is None


def test_uvring_register_row_refuses_a_faulty_characterisation(tmp_path):
    def refused(result, message, name):
        build = register_build(tmp_path / name, result)
        with pytest.raises(kitgates.KitGateError, match=message):
            kitgates.uvring_register_row(kitgates.RTZ, build, "tt")

    case = register_case()
    refused(json.dumps(case)[:200], "not JSON", "truncated")
    refused([], "holds no characterisation record", "list")
    refused({**case, "cell": "uv_drreg_s_1"}, "holds uv_drreg_s_1 at tt", "other_cell")
    refused({**case, "corner": {"name": "ss"}}, "holds uv_drreg_r_1 at ss", "other_corner")

    rise = [a for a in case["arcs"] if a["pin"] == "DT" and a["output_edge"] == "rise"]
    fall = [a for a in case["arcs"] if a["pin"] == "DT" and a["output_edge"] == "fall"]
    refused({**case, "arcs": rise}, "0 arcs DT -> QT fall, not one", "no_fall")
    refused({**case, "arcs": case["arcs"] + rise}, "2 arcs DT -> QT rise, not one", "two_rise")
    far = [{**fall[0], "points": fall[0]["points"][:1]}]
    refused({**case, "arcs": rise + far}, "no point at 33 ps, 10 fF", "no_point")

    states = case["static_power"]
    data = [s for s in states if s["inputs"]["DT"] == 1 and (s["QT"], s["QF"]) == (1, 0)]
    refused({**case, "static_power": [s for s in states if s not in data]},
            r"0 held states DT=1 DF=0 EN=1 RESET_B=1 QT=1 QF=0", "no_data_state")
    refused({**case, "static_power": states + data}, "2 held states", "two_data_states")
    lacking = [{k: v for k, v in s.items() if k != "all_pW"} if s in data else s for s in states]
    refused({**case, "static_power": lacking}, "has no all_pW", "no_all")

    build = register_build(tmp_path / "stale", case)
    stamp = (build / "charz" / "uv_drreg_r_1_tt.json").stat().st_mtime
    os.utime(build / "extracted" / "uv_drreg_r_1.spice", (stamp + 10, stamp + 10))
    with pytest.raises(kitgates.KitGateError, match="is older than"):
        kitgates.uvring_register_row(kitgates.RTZ, build, "tt")


def test_compare_registers_refuses_a_garbled_characterisation_before_simulating(tmp_path):
    build = register_build(tmp_path, '{"cell": "uv_drreg_r_1", ')
    with pytest.raises(kitgates.KitGateError, match="uv_drreg_r_1_tt.json: not JSON"):
        kitgates.compare_registers("tt", build=build, echo=lambda line: None)
    assert not (build / "kitgates" / "run").exists()


def test_register_markdown_names_missing_figures_and_failed_forms():
    kit = {"cell": "kitgate_drreg_r", "gates": 8, "area_um2": 61.6896, "delay_rise_ps": 167.12,
           "delay_fall_ps": 165.46, "energy_cycle_fJ": 57.08, "leak_spacer_vdd_pW": 612.3,
           "leak_spacer_all_pW": 816.7,
           "leak_data_vdd_pW": 623.5, "leak_data_all_pW": 892.3, "source": "d; l"}
    table = {
        "corner": {"name": "tt", "vdd_V": 1.2, "temp_C": 25.0},
        "generated_by": "uvring.kitgates (test)",
        "rows": [kit, {"cell": "kitgate_drreg_s", "gates": 8, "failed": ["walk 0, step 6"]}],
        "missing": ["build/charz/uv_drreg_r_1_tt.json", "build/charz/uv_drreg_s_1_tt.json"],
        "states": {},
        "truth_table": {
            "kitgate_drreg_r": {"passed": True, "walks": 7, "steps": 124, "changes": 64,
                                "failures": []},
            "kitgate_drreg_s": {"passed": False, "walks": 7, "steps": 124, "changes": 64,
                                "failures": ["walk 0, step 6"]}},
    }
    text = kitgates.register_markdown(table)
    assert ("| kitgate_drreg_r | 8 | 61.6896 | 167.1 | 165.5 | 57.08 | 612.3 / 816.7 "
            "| 623.5 / 892.3 |") in text
    assert "| kitgate_drreg_s | 8 | fails the truth table, not characterised |" in text
    assert ("The uvring figures are missing: build/charz/uv_drreg_r_1_tt.json and "
            "build/charz/uv_drreg_s_1_tt.json not found") in text
    assert "Truth table of kitgate_drreg_s at tt (7 walks, 124 vectors" in text
    assert "fails (walk 0, step 6)" in text
    assert "missing" not in kitgates.register_markdown({**table, "missing": []})


# ----------------------------------------------------------------------------------------
# Register bits: hand figures from the kit's typical Liberty
# ----------------------------------------------------------------------------------------
# The RTZ register bit at tt: DT -> QT at both edges from the delay bench's states, and the
# spacer's leakage, against the event model above with QT and QF stored and loaded. The
# simulated leakage compared is from all sources, because the kit's Liberty counts the input
# pins' gate current: sg13g2_inv_1 at A = 1 states 82.5 pW, and a trial operating point at tt
# gave 54.1 pW from VDD and 25.4 pW from the input source. EN and RESET_B are high in the
# spacer; at the C2 forms' inputs 00 the two figures are the same.
def test_register_hand_figures_against_the_kit_liberty(tmp_path, capsys, typical):
    register = kitgates.RTZ
    netlist = kitgates.write_form(register.form, tmp_path)
    delays = kitgates.register_delays(register, netlist, "tt", tmp_path / "delay")
    leakage = kitgates.register_leakage(register, netlist, "tt", tmp_path / "static")

    model = Model(register.form, typical, stored=kitgates.OUTPUTS)
    sequence, measured = kitgates.delay_sequence(register)
    levels = kitgates.register_levels(register, sequence)
    hand = {}
    for k in measured:
        nets = model.state({**dict(zip(register.inputs, sequence[k - 1])), **levels[k - 1]})
        _, events = model.edge(nets, "DT", sequence[k][0])
        event = next(e for e in events if e["net"] == "QT")
        path = [e["gate"] for e in events if e["time_ns"] <= event["time_ns"]]
        hand[event["edge"]] = {"delay_ps": event["time_ns"] * 1e3, "path": path}
    inputs, stored = register.states()["spacer"]
    nets = model.state({**dict(zip(register.inputs, inputs)),
                        **dict(zip(kitgates.OUTPUTS, stored))})
    leak = model.leakage_at(nets)
    simulated = {edge: delays[edge]["delay_ps"] for edge in ("rise", "fall")}

    with capsys.disabled():
        print(f"\n{register.form.cell} ({register.form.title}), tt (1.2 V, 25 C), "
              f"{kitgates.TRANSITION_PS:g} ps, {kitgates.LOAD_FF:g} fF on QT and QF: "
              f"uvring.kitgates against hand figures from sg13g2_stdcell_typ_1p20V_25C")
        for edge in ("rise", "fall"):
            compare(f"DT->QT {edge} delay (path {' '.join(hand[edge]['path'])})",
                    simulated[edge], hand[edge]["delay_ps"], "ps")
        compare(f"leakage of the spacer ({register.label(inputs)}, QT=QF=0), all sources",
                leakage["spacer"]["all_pW"], leak, "pW")
        print(f"  (the spacer's leakage from VDD alone: {leakage['spacer']['vdd_pW']:.2f} pW)")

    matched = sum(abs(simulated[e] - hand[e]["delay_ps"]) for e in ("rise", "fall"))
    swapped = (abs(simulated["rise"] - hand["fall"]["delay_ps"])
               + abs(simulated["fall"] - hand["rise"]["delay_ps"]))
    assert matched < swapped, (simulated, hand)
    for edge in ("rise", "fall"):
        assert abs(simulated[edge] / hand[edge]["delay_ps"] - 1) <= BOUND, (edge, simulated, hand)
    assert abs(leakage["spacer"]["all_pW"] / leak - 1) <= BOUND, (leakage["spacer"], leak)


def test_register_cycle_energy_against_the_kit_liberty(tmp_path, capsys, typical):
    register = kitgates.RTZ
    netlist = kitgates.write_form(register.form, tmp_path)
    simulated = kitgates.form_cycle_energy(register, netlist, "tt", tmp_path / "static",
                                           tmp_path / "cycle")

    # the event model's energy over the measured edges, QT's 10 fF left out as in the bench
    model = Model(register.form, typical, stored=kitgates.OUTPUTS)
    cycle = kitgates.register_cycle(register)
    inputs, stored = cycle[kitgates.CYCLE_FROM - 1]
    nets = model.state({**dict(zip(register.inputs, inputs)),
                        **dict(zip(kitgates.OUTPUTS, stored))})
    hand = 0.0
    for (before, _), (after, levels) in zip(cycle[kitgates.CYCLE_FROM - 1:],
                                           cycle[kitgates.CYCLE_FROM:]):
        (index,) = [i for i in range(4) if before[i] != after[i]]
        nets, events = model.edge(nets, register.inputs[index], after[index])
        for event in events:
            hand += event["energy_pJ"] * 1e3
            if event["edge"] == "rise":
                hand += event["pins_pF"] * VDD ** 2 * 1e3
        assert (nets["QT"], nets["QF"]) == levels

    with capsys.disabled():
        print(f"\n{register.form.cell}, tt, one data cycle on QT at "
              f"{kitgates.TRANSITION_PS:g} ps, {kitgates.LOAD_FF:g} fF on QT and QF")
        compare("energy per cycle less QT's C V^2", simulated["energy_fJ"], hand, "fJ")
    assert simulated["load_fJ"] == pytest.approx(14.4)
    assert abs(simulated["energy_fJ"] / hand - 1) <= BOUND, (simulated, hand)


def test_register_cycle_states_and_refusals():
    for register in kitgates.REGISTERS:
        cycle = kitgates.register_cycle(register)
        assert [stored[0] for _, stored in cycle] == [register.spacer] * 2 + [
            1 - register.spacer] * 2 + [register.spacer] * 2
        assert all(stored[1] == register.spacer for _, stored in cycle)
        assert len(kitgates.cycle_states(register)) == 4
    register = kitgates.RTZ
    states = [{"inputs": dict(zip(register.inputs, v)), "QT": q[0], "QF": q[1], "vdd_pW": 1.0}
              for v, q in kitgates.cycle_states(register).values()]
    held = kitgates.held_register_power({"static_power": states}, register, "r")
    assert len(held) == 4
    with pytest.raises(kitgates.KitGateError, match="0 held states"):
        kitgates.held_register_power({"static_power": states[1:]}, register, "r")
    with pytest.raises(kitgates.KitGateError, match="2 held states"):
        kitgates.held_register_power({"static_power": states + states[:1]}, register, "r")


# ----------------------------------------------------------------------------------------
# Kit-gate report
# ----------------------------------------------------------------------------------------
def report_table(**changes) -> dict:
    rows = [
        {"cell": "uv_c2_1", "gates": "-", "area_um2": 14.5, "delay_rise_ps": 110.0,
         "delay_fall_ps": 112.0, "slew_rise_ps": 60.0, "slew_fall_ps": 50.0,
         "energy_cycle_fJ": 17.0, "leak_00_vdd_pW": 1.0, "leak_00_all_pW": 1.0,
         "leak_11_vdd_pW": 1.0, "leak_11_all_pW": 1.0, "source": "build/charz/x.json"},
        {"cell": "kitgate_c2_o21ai", "gates": 3, "failed": ["Q stuck"]},
    ]
    rows[0].update(changes)
    return {"corner": {"name": "tt", "vdd_V": 1.2, "temp_C": 25.0},
            "point": {"transition_ps": 33.0, "load_fF": 10.0}, "rows": rows}


def test_kitgate_report_keeps_figures_and_pairs(tmp_path):
    report = kitgates.report(report_table(), "python3 -m uvring.kitgates --corner tt",
                             "C2", "abc1234")
    assert report["commit"] == "abc1234" and report["kind"] == "C2"
    assert report["rows"][0]["energy_cycle_fJ"] == 17.0 and "source" not in report["rows"][0]
    assert "form" not in report["rows"][0]
    table = report_table()
    table["rows"].append({**table["rows"][0], "cell": "kitgate_c2_a21oi", "gates": 4,
                          "form": "users' form"})
    assert kitgates.report(table, "c", "C2", "abc1234")["rows"][2]["form"] == "users' form"
    assert report["rows"][1] == {"cell": "kitgate_c2_o21ai", "gates": 3, "failed": True,
                                 "uvring": "uv_c2_1"}
    assert kitgates.BESIDE["kitgate_drreg_s"] == "uv_drreg_s_1"
    with pytest.raises(kitgates.KitGateError, match="lacks energy_cycle_fJ"):
        kitgates.report(report_table(energy_cycle_fJ=None), "c", "C2", "abc1234")


def test_kitgate_report_needs_a_commit(tmp_path):
    with pytest.raises(kitgates.KitGateError, match="no commit"):
        kitgates.commit(tmp_path)
    assert re.fullmatch(r"[0-9a-f]{7,}( with uncommitted changes)?", kitgates.commit(REPO))


# ----------------------------------------------------------------------------------------
# C2 with reset or set
# ----------------------------------------------------------------------------------------
@pytest.mark.parametrize("item", kitgates.CONTROLLED, ids=lambda i: i.form.cell)
def test_controlled_walks_make_every_change(item):
    function = arcs.FUNCTIONS[item.function]
    start = kitgates.controlled_start(item)
    assert start[0][2] != item.idle and function.next_state(0, **dict(zip(item.inputs, start[0]))) \
        == function.next_state(1, **dict(zip(item.inputs, start[0])))
    made = set()
    for walk in kitgates.controlled_walks(item):
        assert walk[0] == start[0] and len(walk) <= kitgates.WALK_VECTORS
        q = start[1]
        for before, after in zip(walk, walk[1:]):
            changed = [i for i in range(3) if before[i] != after[i]]
            assert len(changed) == 1, (before, after)
            made.add((before, q, changed[0]))
            q = item.next_state(after, q)
    held = {(tuple(v[p] for p in item.inputs), q) for v, q in arcs.held_states(function)}
    assert made == {(v, q, i) for v, q in held for i in range(3)}


@pytest.mark.parametrize("item", kitgates.CONTROLLED, ids=lambda i: i.form.cell)
def test_truth_table_of_each_controlled_form(tmp_path, item):
    netlist = kitgates.write_form(item.form, tmp_path)
    table = kitgates.controlled_truth(item, netlist, "tt", tmp_path / "truth", jobs=1)
    assert table["passed"], table["failures"][:3]
    assert table["steps"] == sum(len(w) for w in kitgates.controlled_walks(item))


@pytest.mark.parametrize("item, gate, pin, net", [
    (kitgates.CONTROLLED[0], "XOAI", "B1", "VDD"),      # RESET_B leaves Q to the C-element
    (kitgates.CONTROLLED[1], "XNOR3", "C", "VSS"),      # SET leaves B1 to A and B
], ids=["reset_cut", "set_cut"])
def test_controlled_truth_table_fails_with_control_cut(tmp_path, item, gate, pin, net):
    broken = dataclasses.replace(item, form=cut(item.form, gate, pin, net))
    netlist = kitgates.write_form(broken.form, tmp_path)

    # the first walk, which moves A and B with the control active
    walk = kitgates.controlled_walks(item)[0]
    assert (1, 1, 1 - item.idle) in walk
    result = kitgates.controlled_walk(broken, netlist, "tt", tmp_path / "run", 0, walk)
    assert result["failures"], "a cut control passed its walk"
    assert f"{item.control}={1 - item.idle}" in result["failures"][0], result["failures"][0]


def test_compare_controlled_needs_the_uvring_characterisation_first(tmp_path):
    with pytest.raises(kitgates.KitGateError, match="uv_c2r_1_tt.json not found"):
        kitgates.compare_controlled("tt", build=tmp_path / "build")
    assert not (tmp_path / "build" / "kitgates").exists()


def test_controlled_markdown_rows_and_failures():
    row = {"cell": "kitgate_c2r", "gates": 4, "area_um2": 29.0304, "delay_rise_ps": 160.04,
           "delay_fall_ps": 130.96, "energy_cycle_fJ": 44.444, "leak_00_vdd_pW": 300.0,
           "leak_00_all_pW": 300.0, "leak_11_vdd_pW": 310.0, "leak_11_all_pW": 400.0}
    table = {"corner": {"name": "tt", "vdd_V": 1.2, "temp_C": 25.0},
             "generated_by": "uvring.kitgates (test)",
             "rows": [row, {"cell": "kitgate_c2s", "gates": 4, "failed": ["walk 1, step 3"]}],
             "truth_table": {
                 "kitgate_c2r": {"passed": True, "walks": 3, "steps": 49, "failures": []},
                 "kitgate_c2s": {"passed": False, "walks": 3, "steps": 47,
                                 "failures": ["walk 1, step 3"]}}}
    text = kitgates.controlled_markdown(table)
    assert ("| kitgate_c2r | 4 | 29.0304 | 160.0 | 131.0 | 44.44 | 300.0 / 300.0 "
            "| 310.0 / 400.0 |") in text
    assert "| kitgate_c2s | 4 | fails the truth table, not characterised |" in text
    assert "Truth table of kitgate_c2s at tt (3 walks, 47 vectors" in text


def test_held_power_and_row_keep_the_tied_states():
    point = {"transition_ps": 33.0, "load_fF": 10.0, "delay_ps": 1.0, "slew_ps": 2.0,
             "energy_fJ": 3.0}
    arc = lambda edge: {"pin": "A", "pin_edge": edge, "output_edge": edge, "points": [point]}
    state = lambda a, b, r, q, pw: {"inputs": {"A": a, "B": b, "RESET_B": r}, "Q": q,
                                    "vdd_pW": pw, "all_pW": pw + 1}
    result = {"cell": "c", "arcs": [arc("rise"), arc("fall")],
              "static_power": [state(0, 0, 0, 0, 5.0), state(0, 0, 1, 0, 7.0),
                               state(1, 1, 1, 1, 9.0), state(1, 1, 0, 0, 3.0)]}
    assert kitgates.held_power(result, {"RESET_B": 1}) == {(0, 0, 0): 7.0, (1, 1, 1): 9.0}
    assert kitgates.held_power(result, {"RESET_B": 0}) == {(0, 0, 0): 5.0, (1, 1, 0): 3.0}
    entry = kitgates.row(result, 1.0, {"energy_fJ": 4.0}, "r", {"RESET_B": 1})
    assert (entry["leak_00_vdd_pW"], entry["leak_11_vdd_pW"]) == (7.0, 9.0)
    with pytest.raises(kitgates.KitGateError, match="no held state A=1 B=1 Q=1"):
        kitgates.row(result, 1.0, {"energy_fJ": 4.0}, "r", {"RESET_B": 0})


def test_bench_drives_the_named_pins(tmp_path):
    corner = kitgates.corner_of("tt")
    text = kitgates.bench("c", ["A", "B", "SET", "Q", "VDD", "VSS"], tmp_path / "c.spice",
                          corner, "t", [(0, 0, 0), (1, 0, 0)], 1000.0, 55.0, 2001.0, "x.data",
                          ["v(q)"], ("A", "B", "SET"))
    assert "X0 a b set q vdd 0 c" in text and "Vset set 0" in text
    with pytest.raises(kitgates.KitGateError, match="neither a supply nor A, B, Q"):
        kitgates.bench("c", ["A", "B", "SET", "Q", "VDD", "VSS"], tmp_path / "c.spice",
                       corner, "t", [(0, 0)], 1000.0, 55.0, 2001.0, "x.data", ["v(q)"])
