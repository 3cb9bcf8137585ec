# ----------------------------------------------------------------------------------------
# test_charz_arcs.py  Arc tables, setup vectors and the deck writer
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import re
from pathlib import Path

import pytest

from uvring import verilog
from uvring.charz import arcs, deck
from uvring.charz.arcs import FALL, FUNCTIONS, RISE
from uvring.charz.runner import Corner

TT = Corner("tt", "tt", 1.2, 25.0)


def test_next_state_agrees_with_the_verilog_tables():
    # every UDP row with known inputs, against the next-state function of the same name
    for name, (inputs, table) in verilog.FUNCTIONS.items():
        function = FUNCTIONS[name]
        assert list(function.inputs) == inputs
        for ins, state, nxt in table:
            levels = ins.split()
            if not set(levels) <= {"0", "1"}:
                continue
            vector = dict(zip(inputs, map(int, levels)))
            for q in ((0, 1) if state == "?" else (int(state),)):
                expected = q if nxt == "-" else int(nxt)
                assert function.next_state(q, **vector) == expected, (name, ins, q)


@pytest.mark.parametrize("name", sorted(FUNCTIONS))
def test_every_arc_starts_at_the_old_output_and_ends_at_the_new(name):
    function = FUNCTIONS[name]
    for arc in function.arcs:
        for side in arc.sides:
            sequence = arcs.arc_sequence(function, arc, side)
            first = sequence[0]
            old = 0 if arc.out_edge == RISE else 1
            assert function.next_state(0, **first) == function.next_state(1, **first) == old
            q = old
            for before, after in zip(sequence, sequence[1:]):
                assert sum(before[p] != after[p] for p in function.inputs) == 1
                q = function.next_state(q, **after)
                if after is not sequence[-1]:
                    assert q == old
            assert q == 1 - old
            measured = sequence[-1]
            assert measured[arc.pin] == (1 if arc.pin_edge == RISE else 0)
            assert all(measured[p] == level for p, level in side.items())


def test_side_states_of_clear_and_preset():
    clear = [a for a in FUNCTIONS["C2R"].arcs if a.pin == "RESET_B"]
    preset = [a for a in FUNCTIONS["C2S"].arcs if a.pin == "SET"]
    assert [(a.pin_edge, a.out_edge, a.kind) for a in clear] == [(FALL, FALL, "clear"), (RISE, RISE, "combinational")]
    assert [(a.pin_edge, a.out_edge, a.kind) for a in preset] == [(RISE, RISE, "preset"), (FALL, FALL, "combinational")]
    assert [(s["A"], s["B"]) for s in clear[0].sides] == [(1, 1), (1, 0), (0, 1)]
    assert [(s["A"], s["B"]) for s in preset[0].sides] == [(0, 0), (1, 0), (0, 1)]
    assert clear[1].sides == ({"A": 1, "B": 1},) and preset[1].sides == ({"A": 0, "B": 0},)
    for name, extra in (("C2R", {"RESET_B": 1}), ("C2S", {"SET": 0})):
        data = [a for a in FUNCTIONS[name].arcs if a.pin in ("A", "B")]
        assert len(data) == 4 and all(s.items() >= extra.items() for a in data for s in a.sides)


def test_held_states():
    assert len(arcs.held_states(FUNCTIONS["C2"])) == 6
    assert len(arcs.held_states(FUNCTIONS["C2R"])) == 10
    assert len(arcs.held_states(FUNCTIONS["C2S"])) == 10
    assert arcs.held_states(FUNCTIONS["INV"]) == [({"A": 0}, 1), ({"A": 1}, 0)]


def test_a_side_state_that_does_not_fit_fails():
    function = FUNCTIONS["C2"]
    arc = arcs.Arc("A", RISE, RISE, ({"C": 1},))
    with pytest.raises(arcs.ArcError):
        arcs.arc_sequence(function, arc, {"C": 1})
    wrong = arcs.Arc("A", RISE, RISE, ({"B": 0},))
    with pytest.raises(arcs.ArcError, match="leaves Q"):
        arcs.arc_sequence(function, wrong, {"B": 0})


def test_arc_deck_states_its_step_and_gives_each_point_its_own_supply(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt uv_c2_1 A B Q VDD\n+ VSS\n.ends uv_c2_1\n")
    function = FUNCTIONS["C2"]
    arc = function.arcs[0]
    side = arc.sides[0]
    sequence = arcs.arc_sequence(function, arc, side)
    points = [deck.Point(16.5, 2.5), deck.Point(66.0, 40.0)]
    ports = deck.subckt_ports(netlist, "uv_c2_1")
    assert ports == ["A", "B", "Q", "VDD", "VSS"]
    text, plan, vectors = deck.arc_deck("uv_c2_1", ports, netlist, TT, function, arc, side,
                                        sequence, points, "arc.data")
    step = f"{deck.STEP_PS:g}p"
    assert re.search(rf"^tran {step} [0-9.]+p 0 {step}$", text, re.MULTILINE)
    assert ".lib cornerMOSlv.lib mos_tt" in text and ".temp 25" in text
    assert "Vvdd_0 vdd_0 0 1.2" in text and "Vvdd_1 vdd_1 0 1.2" in text
    assert "X1 a_1 b_1 q_1 vdd_1 0 uv_c2_1" in text and "Cload_1 q_1 0 40f" in text
    # A rises last: 0-100% in transition / 0.6 (16.5 ps: 27.5 ps; 66 ps: 110 ps)
    edge = 2 * deck.PERIOD_PS
    assert re.search(rf"Va_0 a_0 0 PWL\(0p 0 {edge:g}p 0 {edge + 27.5:g}p 1.2\)", text)
    assert re.search(rf"Va_1 a_1 0 PWL\(0p 0 {edge:g}p 0 {edge + 110:g}p 1.2\)", text)
    assert plan.edge_s == pytest.approx(edge * 1e-12)
    assert vectors[:3] == ["v(a_0)", "v(q_0)", "i(vvdd_0)"]


def test_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt other A Q VDD VSS\n.ends\n")
    with pytest.raises(deck.DeckError, match="no .subckt uv_c2_1"):
        deck.subckt_ports(netlist, "uv_c2_1")
    with pytest.raises(deck.DeckError, match="not found"):
        deck.subckt_ports(Path(tmp_path / "none.spice"), "uv_c2_1")
