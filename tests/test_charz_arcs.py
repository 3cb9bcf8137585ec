# ----------------------------------------------------------------------------------------
# test_charz_arcs.py  Arc tables, setup vectors and the deck writer
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import re
from pathlib import Path

import pytest

from uvring import verilog
from uvring.charz import arcs, characteriser, deck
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


def test_register_bits_agree_with_the_verilog_rails():
    # each rail of DRREG_R and DRREG_S against the C2R or C2S table of the lead's model
    for name, (rail, pins, outputs) in verilog.REGISTERS.items():
        function = FUNCTIONS[name]
        assert list(function.inputs) == pins and list(function.outputs) == [o for o, _ in outputs]
        rail_function = FUNCTIONS[rail]
        for vector in arcs.vectors(function):
            for q in arcs.stored_values(function):
                after = arcs.levels_of(function, function.next_state(q, **vector))
                for k, (output, ins) in enumerate(outputs):
                    rail_inputs = dict(zip(rail_function.inputs, (vector[p] for p in ins)))
                    assert after[output] == rail_function.next_state(q[k], **rail_inputs)


@pytest.mark.parametrize("name", sorted(FUNCTIONS))
def test_every_arc_starts_at_the_old_outputs_and_ends_at_the_new(name):
    # from a vector that sets every output, through legal vectors one input apart, to the
    # arc's start state; the measured edge moves the measured output and leaves the others
    # as the function says
    function = FUNCTIONS[name]
    for arc in function.arcs:
        output = function.measured(arc)
        for side in arc.sides:
            sequence = arcs.arc_sequence(function, arc, side)
            assert all(function.legal(**vector) for vector in sequence)
            first = sequence[0]
            starts = {function.next_state(q, **first) for q in arcs.stored_values(function)}
            assert len(starts) == 1
            q = starts.pop()
            for k, (before, after) in enumerate(zip(sequence, sequence[1:])):
                changes = sum(before[p] != after[p] for p in function.inputs)
                # one input a step, or the start vector held one more period
                assert changes == 1 or (changes == 0 and k == len(sequence) - 3)
                old = q
                q = function.next_state(q, **after)
                # a one-output cell's setup never moves its output
                if len(function.outputs) == 1 and after is not sequence[-1]:
                    assert q == old
            old_levels, new_levels = arcs.levels_of(function, old), arcs.levels_of(function, q)
            assert old_levels[output] == (0 if arc.out_edge == RISE else 1)
            assert new_levels[output] == 1 - old_levels[output]
            assert (old_levels, new_levels) == arcs.arc_levels(function, arc, side)
            measured = sequence[-1]
            assert measured[arc.pin] == (1 if arc.pin_edge == RISE else 0)
            assert all(({**measured, **old_levels})[p] == level for p, level in side.items())


@pytest.mark.parametrize("name, illegal", [("DRREG_R", (1, 1)), ("DRREG_S", (0, 0))])
def test_register_bits_never_apply_an_illegal_vector(name, illegal):
    function = FUNCTIONS[name]
    assert len(list(arcs.vectors(function))) == 12
    applied = []
    for arc in function.arcs:
        for side in arc.sides:
            applied += arcs.arc_sequence(function, arc, side)
    for race in function.races:
        for start in arcs.race_starts(function, race):
            applied += arcs.setup_sequence(function, start.vector, start.q)
            moved = {race.pin: 1 - start.vector[race.pin],
                     race.related_pin: 1 - start.vector[race.related_pin]}
            applied += [{**start.vector, pin: level} for pin, level in moved.items()]
            applied.append({**start.vector, **moved})
    for pulse in function.pulses:
        for side, vector, q, _ in arcs.pulse_starts(function, pulse):
            applied += arcs.setup_sequence(function, vector, q)
            applied.append({**vector, pulse.pin: 1 - vector[pulse.pin]})
    for pin in function.inputs:
        for side, q in arcs.still_states(function, pin):
            applied += [{**side, pin: 0}, {**side, pin: 1}]
    applied += [vector for vector, _ in arcs.held_states(function)]
    assert all((v["DT"], v["DF"]) != illegal for v in applied)
    assert len(arcs.held_states(function)) == 19


def test_a_state_that_no_legal_vector_sets_is_reached_through_moves():
    # QT = QF = 1 of the return-to-zero bit: set one rail, then the other
    function = FUNCTIONS["DRREG_R"]
    target = {"DT": 0, "DF": 0, "EN": 1, "RESET_B": 1}
    sequence = arcs.setup_sequence(function, target, (1, 1))
    q = arcs.forced(function, sequence[0])
    for vector in sequence[1:]:
        assert function.legal(**vector)
        q = function.next_state(q, **vector)
    assert sequence[-1] == target and q == (1, 1)
    with pytest.raises(arcs.ArcError, match="no input sequence"):
        arcs.setup_sequence(function, {"DT": 1, "DF": 1, "EN": 1, "RESET_B": 1}, (1, 1))


def test_an_output_that_moves_on_the_last_setup_step_is_held_a_period_more():
    function = FUNCTIONS["DRREG_R"]
    arc = next(a for a in function.arcs if a.name == "EN_fall_QT")
    # QF rises as DF rises, one step before EN falls
    moved = arcs.arc_sequence(function, arc, {"DT": 0, "DF": 1, "RESET_B": 1, "QF": 1})
    assert [arcs.side_label(v) for v in moved[-4:]] == [
        "DT=0 DF=0 EN=1 RESET_B=1", "DT=0 DF=1 EN=1 RESET_B=1", "DT=0 DF=1 EN=1 RESET_B=1",
        "DT=0 DF=1 EN=0 RESET_B=1"]
    # a setup that moves nothing on its last step has no hold
    still = arcs.arc_sequence(function, arc, {"DT": 0, "DF": 0, "RESET_B": 1, "QF": 0})
    assert all(a != b for a, b in zip(still, still[1:]))
    for name in ("C2", "C2R", "C2S"):
        for one in FUNCTIONS[name].arcs:
            for side in one.sides:
                sequence = arcs.arc_sequence(FUNCTIONS[name], one, side)
                assert all(a != b for a, b in zip(sequence, sequence[1:]))


def test_side_states_of_the_register_bits():
    # counted by hand from QT = C(DT, EN), QF = C(DF, EN) and the legal inputs
    counts = {
        "DRREG_R": {"DT_rise_QT": 2, "DT_fall_QT": 1, "EN_rise_QT": 1, "EN_fall_QT": 3,
                    "RESET_B_fall_QT": 6, "RESET_B_rise_QT": 1},
        "DRREG_S": {"DT_rise_QT": 1, "DT_fall_QT": 2, "EN_rise_QT": 3, "EN_fall_QT": 1,
                    "SET_rise_QT": 6, "SET_fall_QT": 1},
    }
    for name, table in counts.items():
        function = FUNCTIONS[name]
        found = {a.name: a for a in function.arcs}
        assert len(found) == 12
        for arc_name, count in table.items():
            assert len(found[arc_name].sides) == count, (name, arc_name)
            mirror = arc_name.replace("DT", "DF").replace("QT", "QF")
            assert len(found[mirror].sides) == count, (name, mirror)
    release = next(a for a in FUNCTIONS["DRREG_R"].arcs if a.name == "RESET_B_rise_QT")
    assert release.sides == ({"DT": 1, "DF": 0, "EN": 1, "QF": 0},) and release.kind == "combinational"
    clear = next(a for a in FUNCTIONS["DRREG_R"].arcs if a.name == "RESET_B_fall_QF")
    assert clear.kind == "clear" and all(s["DF"] or s["EN"] for s in clear.sides)
    preset = next(a for a in FUNCTIONS["DRREG_S"].arcs if a.name == "SET_rise_QT")
    assert preset.kind == "preset" and all(not (s["DT"] and s["EN"]) for s in preset.sides)


@pytest.mark.parametrize("slow_first", [True, False])
def test_register_arc_keeps_the_slowest_side_state_and_a_still_side_states_energy(slow_first):
    # EN fall -> QT fall: the side state where QF falls too is the slower, but its energy
    # holds QF's edge, so the energy comes from the slower of the still side states
    function = FUNCTIONS["DRREG_R"]
    arc = next(a for a in function.arcs if a.name == "EN_fall_QT")

    def run(delay, energy, moves):
        return {"deck": "x.cir", "decks": ["x.cir"], "setup": [], "other_outputs": {"QF": moves},
                "points": [{"transition_ps": 33.0, "load_fF": 10.0, "delay_ps": delay,
                            "slew_ps": 50.0, "energy_fJ": energy}]}
    labels = [arcs.side_label(s) for s in arc.sides]
    runs = {labels[0]: run(134.1, 17.8, [0, 0]), labels[1]: run(136.0, 29.8, [1, 0]),
            labels[2]: run(134.5, 17.5, [1, 1])}
    order = labels if slow_first else labels[::-1]
    (point,) = characteriser.arc_record(function, arc, {k: runs[k] for k in order})["points"]
    assert point["delay_ps"] == 136.0 and point["slowest"] == labels[1]
    assert point["energy_fJ"] == 17.5 and point["energy_side"] == labels[2]
    with pytest.raises(characteriser.CharzError, match="every side state moves another output"):
        characteriser.arc_record(function, arc, {labels[1]: runs[labels[1]]})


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


@pytest.mark.parametrize("name, control, active", [("C2R", "RESET_B", 0), ("C2S", "SET", 1),
                                                   ("C3R", "RESET_B", 0), ("C3S", "SET", 1)])
def test_clear_preset_and_release_run_from_every_state_they_move(name, control, active):
    # the builder's side states against every held state from which the edge moves Q
    function = FUNCTIONS[name]
    forcing, release = (FALL, RISE) if active == 0 else (RISE, FALL)
    data = function.inputs[:-1]
    for arc in (a for a in function.arcs if a.pin == control):
        every = arcs.every_side(function, control, arc.pin_edge, "Q", arc.out_edge)
        assert sorted(map(str, arc.sides)) == sorted(map(str, every)), arc.name
    assert [a.pin_edge for a in function.arcs if a.pin == control] == [forcing, release]
    assert sorted(a.pin for a in function.arcs if a.pin != control) == sorted(data * 2)
    assert [(r.pin, r.pin_edge, r.related_pin) for r in function.races] == [
        (control, release, pin) for pin in data]
    assert function.pulses == (arcs.Pulse(control, "low" if active == 0 else "high"),)
    assert len(arcs.held_states(function)) == 2 ** len(data) * 2 + 2 ** len(data) - 2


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
    assert f".option itl1={deck.DC_ITERATIONS}" in text and deck.DC_ITERATIONS > 100
    assert "Vvdd_0 vdd_0 0 1.2" in text and "Vvdd_1 vdd_1 0 1.2" in text
    assert "X1 a_1 b_1 q_1 vdd_1 0 uv_c2_1" in text and "Cload_1 q_1 0 40f" in text
    # A rises last: 0-100% in transition / 0.6 (16.5 ps: 27.5 ps; 66 ps: 110 ps)
    edge = deck.LEAD_PS + deck.PERIOD_PS
    assert re.search(rf"Va_0 a_0 0 PWL\(0p 0 {edge:g}p 0 {edge + 27.5:g}p 1.2\)", text)
    assert re.search(rf"Va_1 a_1 0 PWL\(0p 0 {edge:g}p 0 {edge + 110:g}p 1.2\)", text)
    assert plan.edge_s == pytest.approx(edge * 1e-12)
    assert vectors[:3] == ["v(a_0)", "v(q_0)", "i(vvdd_0)"]


def test_one_point_deck_steps_on_the_grid_time_base(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt uv_c2_1 A B Q VDD VSS\n.ends uv_c2_1\n")
    function = FUNCTIONS["C2"]
    arc, ports = function.arcs[0], ["A", "B", "Q", "VDD", "VSS"]
    sequence = arcs.arc_sequence(function, arc, arc.sides[0])

    def timebase(points):
        text, _, _ = deck.arc_deck("uv_c2_1", ports, netlist, TT, function, arc, arc.sides[0],
                                   sequence, points, "arc.data")
        (line,) = [x for x in text.splitlines() if x.startswith("Vtimebase ")]
        return line

    grid = [deck.Point(t, c) for t in deck.GRID_TRANSITIONS_PS for c in (2.5, 40.0)]
    assert timebase([deck.Point(33.0, 10.0)]) == timebase(grid)
    # A ramp off the grid adds its own corners: 50 ps, 83.33 ps from each vector
    edge = deck.LEAD_PS + (len(sequence) - 2) * deck.PERIOD_PS
    assert f" {edge + 50 / 0.6:.10g}p 0" in timebase([deck.Point(50.0, 10.0)])
    assert f" {edge + 50 / 0.6:.10g}p 0" not in timebase(grid)
    for t in deck.GRID_TRANSITIONS_PS:
        assert f" {edge + t / 0.6:.10g}p 0" in timebase(grid)


def test_vectors_follow_the_lead_then_one_a_period():
    sequence = [{"A": 0}, {"A": 1}, {"A": 0}]
    assert deck.pwl(sequence, "A", 1.2, 55.0, lead_ps=100.0) == \
        "PWL(0p 0 100p 0 155p 1.2 700p 1.2 755p 0)"
    assert deck.pwl(sequence, "A", 1.2, 55.0) == "PWL(0p 0 600p 0 655p 1.2 1200p 1.2 1255p 0)"
    assert deck.pwl(sequence[:1], "A", 1.2, 55.0, lead_ps=100.0) == "PWL(0p 0)"


def test_arc_deck_of_one_vector_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt uv_c2_1 A B Q VDD VSS\n.ends uv_c2_1\n")
    function = FUNCTIONS["C2"]
    arc = function.arcs[0]
    sequence = arcs.arc_sequence(function, arc, arc.sides[0])
    with pytest.raises(deck.DeckError, match="1 vectors hold no measured edge"):
        deck.arc_deck("uv_c2_1", ["A", "B", "Q", "VDD", "VSS"], netlist, TT, function, arc,
                      arc.sides[0], sequence[-1:], [deck.Point(33.0, 10.0)], "arc.data")


def test_time_base_without_an_edge_or_with_a_bad_ramp_fails():
    first = f"{deck.LEAD_PS:g}p 0 {deck.LEAD_PS + 27.5:g}p 0 "
    assert deck.timebase(2, [55.0])[1].startswith(f"Vtimebase timebase 0 PWL(0p 0 {first}")
    with pytest.raises(deck.DeckError, match="1 vectors hold no measured edge"):
        deck.timebase(1, [55.0])
    with pytest.raises(deck.DeckError, match="not all positive"):
        deck.timebase(3, [55.0, 0.0])
    with pytest.raises(deck.DeckError, match="not all positive"):
        deck.timebase(3, [float("nan")])


def test_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt other A Q VDD VSS\n.ends\n")
    with pytest.raises(deck.DeckError, match="no .subckt uv_c2_1"):
        deck.subckt_ports(netlist, "uv_c2_1")
    with pytest.raises(deck.DeckError, match="not found"):
        deck.subckt_ports(Path(tmp_path / "none.spice"), "uv_c2_1")


# ----------------------------------------------------------------------------------------
# Stored state of cells with several outputs
# ----------------------------------------------------------------------------------------
RAIL = """.subckt rail A B Q VDD VSS
M0 x A VSS VSS sg13_lv_nmos w=1u l=0.13u
M1 x B VDD VDD sg13_lv_pmos w=1u l=0.13u
X2 Q x VSS VSS sg13_lv_nmos w=1u l=0.13u
X3 Q x VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends rail
"""


def test_each_output_is_picked_on_the_input_of_its_inverter(tmp_path):
    (tmp_path / "rail.spice").write_text(RAIL)
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".include rail.spice\n"
                       ".subckt uv_drreg_r_1 DT DF EN RESET_B QT QF VDD VSS\n"
                       "X0 DT EN QT VDD VSS rail\nX1 DF EN\n+ QF VDD VSS rail\n.ends\n")
    function = FUNCTIONS["DRREG_R"]
    inverse = deck.inverse_nets(netlist, "uv_drreg_r_1", function)
    assert inverse == {"QT": "x0.x", "QF": "x1.x"}
    assert deck.nodesets(function, inverse, (1, 0), 3, 1.2) == [
        "v(qt_3)=1.2", "v(x3.x0.x)=0", "v(qf_3)=0", "v(x3.x1.x)=1.2"]
    # one output's inverter inside the cell, the other's in an instance
    netlist.write_text(".include rail.spice\n"
                       ".subckt uv_drreg_r_1 DT DF EN RESET_B QT QF VDD VSS\n"
                       "X0 DT EN QT VDD VSS rail\nM5 QF xf VSS VSS sg13_lv_nmos\n"
                       "M6 QF xf VDD VDD sg13_lv_pmos\n.ends\n")
    assert deck.inverse_nets(netlist, "uv_drreg_r_1", function) == {"QT": "x0.x", "QF": "xf"}
    # the one-output cells keep their named net
    assert deck.inverse_nets(netlist, "any", FUNCTIONS["C2R"]) == {"Q": "x"}


@pytest.mark.parametrize("body, message", [
    ("X0 DT EN QT VDD VSS rail\nX1 DF EN QT VDD VSS rail\n", "QT of uv_drreg_r_1 is driven by 2"),
    ("X0 DT EN QT VDD VSS rail\n", "QF of uv_drreg_r_1 is driven by 0"),
    ("X0 DT EN QT VDD VSS rail\nM5 QF xf VSS VSS sg13_lv_nmos\nM6 QF xg VDD VDD sg13_lv_pmos\n",
     "driven by devices with gates xf xg"),
    ("X0 DT EN QT VDD rail\n", "connects 4 nets to the 5 ports"),
])
def test_an_output_without_one_inverter_fails(tmp_path, body, message):
    (tmp_path / "rail.spice").write_text(RAIL)
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".include rail.spice\n.subckt uv_drreg_r_1 DT DF EN RESET_B QT QF VDD VSS\n"
                       + body + ".ends\n")
    with pytest.raises(deck.DeckError, match=message):
        deck.inverse_nets(netlist, "uv_drreg_r_1", FUNCTIONS["DRREG_R"])
    with pytest.raises(deck.DeckError, match="netlist not found"):
        deck.inverse_nets(tmp_path / "none.spice", "uv_drreg_r_1", FUNCTIONS["DRREG_R"])


def test_register_deck_loads_both_outputs_and_saves_the_other(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt uv_drreg_r_1 DT DF EN RESET_B QT QF VDD VSS\n.ends\n")
    function = FUNCTIONS["DRREG_R"]
    arc = next(a for a in function.arcs if a.name == "EN_fall_QF")
    side = arc.sides[1]
    sequence = arcs.arc_sequence(function, arc, side)
    ports = deck.subckt_ports(netlist, "uv_drreg_r_1")
    text, _, vectors = deck.arc_deck("uv_drreg_r_1", ports, netlist, TT, function, arc, side,
                                     sequence, [deck.Point(33.0, 10.0)], "arc.data")
    assert "X0 dt_0 df_0 en_0 reset_b_0 qt_0 qf_0 vdd_0 0 uv_drreg_r_1" in text
    assert "Cload_0_qt qt_0 0 10f" in text and "Cload_0_qf qf_0 0 10f" in text
    assert "EN fall -> QF fall" in text
    assert vectors == ["v(en_0)", "v(qf_0)", "i(vvdd_0)", "v(qt_0)"]


# ----------------------------------------------------------------------------------------
# Mirrored rails
# ----------------------------------------------------------------------------------------
def register_netlist(tmp_path: Path) -> Path:
    netlist = tmp_path / "uv_drreg_r_1.spice"
    netlist.write_text(".subckt uv_drreg_r_1 DT DF EN RESET_B QT QF VDD VSS\n.ends\n")
    return netlist


def test_each_arc_of_qf_takes_its_mirror_image_among_the_arcs_of_qt(tmp_path):
    for name in ("DRREG_R", "DRREG_S"):
        function = FUNCTIONS[name]
        for arc in function.arcs:
            source = arcs.mirror_source(function, arc)
            if function.measured(arc) == "QT":
                assert source is None, arc.name
                continue
            assert source.name == arc.name.replace("DF", "DT").replace("QF", "QT")
            for side in arc.sides:
                assert arcs.mirror_levels(function, side) in source.sides
    assert all(arcs.mirror_source(FUNCTIONS["C2R"], a) is None for a in FUNCTIONS["C2R"].arcs)

    # the plan runs the arcs of QT and one point of each arc of QF
    task = characteriser.plan("uv_drreg_r_1", "DRREG_R", register_netlist(tmp_path), TT,
                              [16.5, 33.0, 66.0], [2.5, 10.0], parts=("arcs",))
    # except the two side states whose setup vectors are not their images' mirrored
    groups = [job.group for job in task.jobs]
    of_qf = [a.name for a in FUNCTIONS["DRREG_R"].arcs if a.output == "QF"]
    assert [g for g in groups for n in of_qf if g.startswith(f"arc {n}_")] == [
        "arc EN_fall_QF_DT0_DF0_RESET_B1_QT1", "arc EN_fall_QF_DT0_DF0_RESET_B1_QT1 held",
        "arc RESET_B_fall_QF_DT0_DF0_EN1_QT1", "arc RESET_B_fall_QF_DT0_DF0_EN1_QT1 held"]
    # each side state from its setup and from its held state, where the two differ
    runs = sum(len(characteriser.histories(FUNCTIONS["DRREG_R"], arc, side))
               for arc in FUNCTIONS["DRREG_R"].arcs for side in arc.sides
               if not characteriser.mirrored(FUNCTIONS["DRREG_R"], arc, side))
    assert groups.count("mirror check") == 1 and len(groups) == runs + 1
    (check,) = [job for job in task.jobs if job.group == "mirror check"]
    assert check.runs == sum(len(characteriser.histories(FUNCTIONS["DRREG_R"], arc, side))
                             for arc, side in characteriser.mirror_checks(FUNCTIONS["DRREG_R"]))


def test_mirrored_run_renames_its_setup_and_other_outputs():
    function = FUNCTIONS["DRREG_R"]
    run = {"deck": "x.cir", "setup": ["DT=1 DF=0 EN=1 RESET_B=0", "DT=1 DF=0 EN=1 RESET_B=1"],
           "other_outputs": {"QF": [0, 0]}, "points": []}
    seen = characteriser.mirror_run(function, run)
    assert seen["setup"] == ["DT=0 DF=1 EN=1 RESET_B=0", "DT=0 DF=1 EN=1 RESET_B=1"]
    assert seen["other_outputs"] == {"QT": [0, 0]} and seen["mirror_of"] == "x.cir"


def test_mirror_check_fails_past_its_limit():
    function = FUNCTIONS["DRREG_R"]

    def run(delay):
        return {"deck": "x.cir", "setup": [], "points": [
            {"transition_ps": 33.0, "load_fF": 10.0, "delay_ps": delay, "slew_ps": 50.0,
             "energy_fJ": 20.0}]}
    results, checks = {}, {}
    for arc, side in characteriser.mirror_checks(function):
        source = arcs.mirror_source(function, arc)
        image = arcs.mirror_levels(function, side)
        for history in characteriser.histories(function, arc, side):
            key = characteriser.run_key(function, source, image, history)
            results[f"arc {key}"] = run(100.0)
            checks[characteriser.run_key(function, arc, side, history)] = run(100.0)
    verdict = characteriser.mirror_verdict(function, results, checks)
    assert len(verdict) == len(checks) and all(v["worst_pct"] == 0 for v in verdict.values())
    # both histories are checked: the held run of each side state that has a setup run too
    held = [name for name in checks if name.endswith(" held")]
    assert len(verdict) == 6 + len(held) and held
    for name in (next(iter(checks)), held[0]):
        kept = checks[name]
        checks[name] = run(100.0 * (1 + 1.01 * characteriser.MIRROR_PCT / 100))
        with pytest.raises(characteriser.CharzError, match="the layout is not mirrored"):
            characteriser.mirror_verdict(function, results, checks)
        del checks[name]
        with pytest.raises(characteriser.CharzError, match="no mirror check of one point"):
            characteriser.mirror_verdict(function, results, checks)
        checks[name] = kept


def test_a_mirror_image_without_the_side_state_fails(tmp_path, monkeypatch):
    # QF's arc holds a side state whose image the arc of QT lacks
    function = FUNCTIONS["DRREG_R"]
    qt = next(a for a in function.arcs if a.name == "DT_rise_QT")
    qf = next(a for a in function.arcs if a.name == "DF_rise_QF")
    cut = arcs.replace(qt, sides=qt.sides[:1])
    broken = arcs.replace(function, arcs=tuple(cut if a is qt else a for a in function.arcs))
    with pytest.raises(arcs.ArcError, match="lacks side states DF=0 EN=1 RESET_B=1 QF=1"):
        arcs.mirror_source(broken, qf)
    monkeypatch.setitem(arcs.FUNCTIONS, "BROKEN", broken)
    with pytest.raises(characteriser.CharzError, match="lacks side states"):
        characteriser.plan("uv_drreg_r_1", "BROKEN", register_netlist(tmp_path), TT,
                           [33.0], [10.0], parts=("arcs",))


# ----------------------------------------------------------------------------------------
# Histories
# ----------------------------------------------------------------------------------------
def test_data_arcs_run_from_their_setup_and_their_held_state():
    function = FUNCTIONS["C2R"]
    by_name = {arc.name: arc for arc in function.arcs}
    data = by_name["A_rise"]
    assert characteriser.histories(function, data, data.sides[0]) == ("setup", "held")
    assert arcs.held_sequence(function, data, data.sides[0]) == [
        {"A": 0, "B": 1, "RESET_B": 1}, {"A": 1, "B": 1, "RESET_B": 1}]
    sequence, stored = characteriser.arc_vectors(function, data, data.sides[0], "held")
    assert len(sequence) == 2 and stored == 0
    sequence, stored = characteriser.arc_vectors(function, data, data.sides[0], "setup")
    assert len(sequence) > 2 and stored is None

    # the release starts at its operating point already: RESET_B low sets Q
    release = by_name["RESET_B_rise"]
    assert characteriser.histories(function, release, release.sides[0]) == ("held",)
    assert characteriser.arc_vectors(function, release, release.sides[0], "held") == (
        arcs.arc_sequence(function, release, release.sides[0]), None)
    # the clear from A = B = 1 likewise; from A = 1, B = 0 it needs setup vectors
    clear = by_name["RESET_B_fall"]
    assert [characteriser.histories(function, clear, side) for side in clear.sides] == [
        ("held",), ("setup", "held"), ("setup", "held")]
    with pytest.raises(characteriser.CharzError, match="no history 'long'"):
        characteriser.arc_vectors(function, data, data.sides[0], "long")


def test_held_deck_picks_the_stored_state_in_every_copy(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt uv_c2s_1 A B SET Q VDD VSS\n.ends uv_c2s_1\n")
    function = FUNCTIONS["C2S"]
    arc = next(a for a in function.arcs if a.name == "B_rise")
    side = arc.sides[0]
    ports = deck.subckt_ports(netlist, "uv_c2s_1")
    points = [deck.Point(33.0, 10.0), deck.Point(66.0, 10.0)]
    sequence, stored = characteriser.arc_vectors(function, arc, side, "held")
    text, plan, _ = deck.arc_deck("uv_c2s_1", ports, netlist, TT, function, arc, side,
                                  sequence, points, "arc.data", stored)
    assert sorted(re.findall(r"^\.nodeset .*$", text, re.MULTILINE)) == [
        ".nodeset v(q_0)=0", ".nodeset v(q_1)=0", ".nodeset v(x0.x)=1.2",
        ".nodeset v(x1.x)=1.2"]
    assert "holds Q=0, picked by .nodeset" in text
    assert plan.edge_s == pytest.approx(deck.LEAD_PS * 1e-12)
    assert re.search(r"Vb_1 b_1 0 PWL\(0p 0 200p 0 310p 1.2\)", text)
    # after the setup vectors, no nodeset
    sequence, stored = characteriser.arc_vectors(function, arc, side, "setup")
    text, _, _ = deck.arc_deck("uv_c2s_1", ports, netlist, TT, function, arc, side,
                               sequence, points, "arc.data", stored)
    assert ".nodeset" not in text


def history_run(history: str, figures: list[tuple[float, float, float]]) -> dict:
    return {"deck": f"{history}.cir", "history": history, "setup": [],
            "points": [{"transition_ps": 33.0, "load_fF": c, "delay_ps": d, "slew_ps": s,
                        "energy_fJ": e} for c, (d, s, e) in zip((2.5, 10.0), figures)]}


@pytest.mark.parametrize("held_first", [False, True])
def test_each_figure_takes_the_larger_of_the_two_histories(held_first):
    # the held state is slower at the first point, the setup at the second; slew and energy
    # each take their own larger
    setup = history_run("setup", [(173.15, 52.16, 6.7), (120.0, 40.0, 5.0)])
    held = history_run("held", [(177.20, 51.57, 6.9), (119.0, 41.0, 4.0)])
    runs = [held, setup] if held_first else [setup, held]
    record = characteriser.worse_history(runs)
    first, second = record["points"]
    assert (first["delay_ps"], first["slew_ps"], first["energy_fJ"], first["history"]) == (
        177.20, 52.16, 6.9, "held")
    assert (second["delay_ps"], second["slew_ps"], second["energy_fJ"], second["history"]) == (
        120.0, 41.0, 5.0, "setup")
    assert set(record["by_history"]) == {"setup", "held"}
    assert sorted(record["decks"]) == ["held.cir", "setup.cir"]


def test_one_history_keeps_its_figures_and_unequal_or_no_runs_fail():
    (point, _) = characteriser.worse_history([history_run("held", [(1.0, 2.0, 3.0),
                                                                   (4.0, 5.0, 6.0)])])["points"]
    assert (point["delay_ps"], point["history"]) == (1.0, "held")
    short = history_run("held", [(1.0, 2.0, 3.0)])
    with pytest.raises(characteriser.CharzError, match="unequal points"):
        characteriser.worse_history([history_run("setup", [(1.0, 2.0, 3.0), (4.0, 5.0, 6.0)]),
                                     short])
    moved = history_run("held", [(1.0, 2.0, 3.0), (4.0, 5.0, 6.0)])
    moved["points"][1]["load_fF"] = 20.0
    with pytest.raises(characteriser.CharzError, match="unequal points"):
        characteriser.worse_history([history_run("setup", [(1.0, 2.0, 3.0), (4.0, 5.0, 6.0)]),
                                     moved])
    with pytest.raises(characteriser.CharzError, match="no run"):
        characteriser.worse_history([])


def tran_stop_ps(text: str) -> float:
    (stop,) = re.findall(r"^tran \S+ ([0-9.]+)p ", text, re.MULTILINE)
    return float(stop)


def test_job_costs_follow_the_decks_simulated_time(tmp_path):
    # each arc job and the mirror check cost copies times the ns that their decks simulate
    function = FUNCTIONS["DRREG_R"]
    netlist = register_netlist(tmp_path)
    task = characteriser.plan("uv_drreg_r_1", "DRREG_R", netlist, TT, [33.0], [2.5, 10.0],
                              parts=("arcs",))
    ports = deck.subckt_ports(netlist, "uv_drreg_r_1")
    jobs = {job.group: job for job in task.jobs}
    check_ns = 0.0
    for arc in function.arcs:
        for side in arc.sides:
            for history in characteriser.histories(function, arc, side):
                sequence, _ = characteriser.arc_vectors(function, arc, side, history)
                text, _, _ = deck.arc_deck("uv_drreg_r_1", ports, netlist, TT, function, arc,
                                           side, sequence, [deck.Point(33.0, 10.0)], "a.data")
                key = f"arc {characteriser.run_key(function, arc, side, history)}"
                if key in jobs:
                    assert jobs[key].cost == pytest.approx(2 * tran_stop_ps(text) / 1e3), key
                if (arc, side) in characteriser.mirror_checks(function):
                    check_ns += tran_stop_ps(text) / 1e3
    assert jobs["mirror check"].cost == pytest.approx(check_ns)
