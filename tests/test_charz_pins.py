# ----------------------------------------------------------------------------------------
# test_charz_pins.py  Pin capacitance, input energy and the states they are measured in
# ----------------------------------------------------------------------------------------
from __future__ import annotations

from pathlib import Path

import pytest

from uvring import kit
from uvring.charz import arcs, deck, measure, pins, runner
from uvring.charz.arcs import FUNCTIONS, Function
from uvring.charz.characteriser import CharzError, characterise
from uvring.charz.measure import FALL, RISE, MeasureError

CASES = Path(__file__).resolve().parent / "cases" / "charz"
VDD = 1.2
PS = 1e-12

# A cell whose output is 0 whatever its input: the capacitor test's function
HOLD = Function(("A",), "Q", lambda q, A: 0, ())


# ----------------------------------------------------------------------------------------
# Against a hand figure
# ----------------------------------------------------------------------------------------
def test_capacitor_cell_gives_5_fF_on_both_edges(tmp_path):
    netlist = CASES / "capacitor.spice"
    folder = runner.prepare(tmp_path / "run" / "w0", runner.kit_files())
    ports = deck.subckt_ports(netlist, "capcell")
    corner = runner.corners()["tt"]
    run = pins.pin_job(folder, "capcell_tt", "capcell", ports, netlist, corner, HOLD, "A",
                       [16.5, 33.0, 66.0], 2.5)
    record = pins.capacitance_record(HOLD, run)
    assert record["rise_fF"] == pytest.approx(5.0, rel=0.02)
    assert record["fall_fF"] == pytest.approx(5.0, rel=0.02)
    assert record["state"] == {"Q": 0} and record["transition_ps"] == 33.0
    # VDD feeds only 1 Mohm: 1.2 uA drawn at every instant, all of it leakage
    energy = pins.energy_records(HOLD, run, [16.5, 33.0, 66.0])
    assert [(e["pin_edge"], e["q"]) for e in energy] == [(RISE, 0), (FALL, 0)]
    for entry in energy:
        assert [p["transition_ps"] for p in entry["points"]] == [16.5, 33.0, 66.0]
        assert all(abs(p["energy_fJ"]) < 1e-3 for p in entry["points"]), entry


def ramp_current(charge_fC: float, static_nA: float):
    """A 55 ps ramp from 100 ps that moves charge_fC, on static_nA, sampled each picosecond."""
    t, v, i = [], [], []
    for k in range(1001):
        share = min(max((k - 100) / 55, 0.0), 1.0)
        t.append(k * PS)
        v.append(VDD * share)
        i.append(static_nA * 1e-9 + (charge_fC * 1e-15 / (55 * PS) if 100 <= k < 155 else 0.0))
    return t, v, i


def test_charge_over_swing_by_hand():
    t, _, i = ramp_current(6.0, 1.0)                   # 6 fC over 1.2 V: 5 fF
    assert measure.charge_over_swing(t, i, VDD, RISE, 100 * PS, 127.5 * PS, 900 * PS,
                                     50 * PS) == pytest.approx(5e-15, rel=0.02)
    t, _, i = ramp_current(-6.0, 1.0)
    assert measure.charge_over_swing(t, i, VDD, FALL, 100 * PS, 127.5 * PS, 900 * PS,
                                     50 * PS) == pytest.approx(5e-15, rel=0.02)
    # just above and just below the least pin capacitance of 1 aF (the first picosecond of
    # the current pulse lies before the edge: 54.5 of its 55 ps are counted)
    t, _, i = ramp_current(1.2e-3 * 1.02, 1.0)
    assert measure.charge_over_swing(t, i, VDD, RISE, 100 * PS, 127.5 * PS, 900 * PS,
                                     50 * PS) == pytest.approx(1.02e-18 * 54.5 / 55, rel=1e-3)
    t, _, i = ramp_current(1.2e-3 * 1.00, 1.0)
    with pytest.raises(MeasureError, match="no charge"):
        measure.charge_over_swing(t, i, VDD, RISE, 100 * PS, 127.5 * PS, 900 * PS, 50 * PS)
    # a rising input whose source delivers nothing, or takes charge, has no capacitance
    for charge in (0.0, -6.0):
        t, _, i = ramp_current(charge, 1.0)
        with pytest.raises(MeasureError, match="no charge"):
            measure.charge_over_swing(t, i, VDD, RISE, 100 * PS, 127.5 * PS, 900 * PS, 50 * PS)


@pytest.mark.parametrize("case, message", [
    ("cap_missing.data", "header lacks i\\(va_0\\)"),
    ("cap_garbled.data", "line 3 is not numeric"),
])
def test_missing_or_garbled_source_current_fails(case, message):
    vectors = ["v(a_0)", "i(va_0)", "i(vvdd_0)", "v(q_0)"]
    with pytest.raises(MeasureError, match=message) as caught:
        pins.measure_copies(CASES / case, vectors, ["copy 0"], [({}, 0, 33.0)], VDD, "Q", "A", 0.0)
    assert str(CASES / case) in str(caught.value)


def test_output_that_moves_fails():
    t = [k * PS for k in range(2001)]

    def bump(share):
        return [VDD - share * VDD if 900 <= k < 950 else VDD for k in range(2001)]
    measure.check_still(t, bump(0.099), 100 * PS, 2000 * PS, True, VDD, "Q")
    with pytest.raises(MeasureError, match="Q moves 0.121 V"):
        measure.check_still(t, bump(0.101), 100 * PS, 2000 * PS, True, VDD, "Q")
    # a bump outside the window is not judged; a window without samples fails
    measure.check_still(t, bump(0.5), 1000 * PS, 2000 * PS, True, VDD, "Q")
    with pytest.raises(MeasureError, match="no sample"):
        measure.check_still(t, bump(0.0), 2100 * PS, 2200 * PS, True, VDD, "Q")


def test_stored_value_read_at_the_rail_bands():
    assert measure.outcome(0.9 * VDD, VDD) == 1 and measure.outcome(0.899 * VDD, VDD) is None
    assert measure.outcome(0.1 * VDD, VDD) == 0 and measure.outcome(0.101 * VDD, VDD) is None


def test_capacitance_keeps_the_largest_state_in_both_orders():
    def copy(side, rise, fall):
        return {"side": side, "q": 0, "transition_ps": 33.0,
                RISE: {"capacitance_fF": rise, "energy_fJ": 0.1},
                FALL: {"capacitance_fF": fall, "energy_fJ": 0.1}}
    low, high = copy({"B": 0}, 2.6, 2.7), copy({"B": 1}, 2.7, 2.7)
    for order in ([low, high], [high, low]):
        record = pins.capacitance_record(FUNCTIONS["C2"], {"pin": "A", "copies": order})
        assert record["state"] == {"B": 1, "Q": 0} and record["rise_fF"] == 2.7
        assert len(record["by_state"]) == 2
    with pytest.raises(pins.PinError, match="no copy at 33 ps"):
        pins.capacitance_record(FUNCTIONS["C2"], {"pin": "A", "copies": []})


# ----------------------------------------------------------------------------------------
# Copies and their lead
# ----------------------------------------------------------------------------------------
def test_copy_plan_runs_low_first_at_33_ps_alone():
    assert pins.copy_plan([16.5, 33.0, 66.0]) == [(0, 33.0), (1, 16.5), (1, 33.0), (1, 66.0)]
    assert pins.copy_plan([33.0]) == [(0, 33.0), (1, 33.0)]
    with pytest.raises(pins.PinError, match="lack the capacitance's 33 ps"):
        pins.copy_plan([16.5, 66.0])
    with pytest.raises(pins.PinError, match="lack the capacitance's 33 ps"):
        pins.copy_plan([])


def test_first_edge_may_not_start_inside_the_lead():
    ramp = 33.0 / measure.RAMP_SHARE
    start = pins.START_PS
    waves = deck.setup_waves(HOLD, [{"A": 1}], 1, ramp, [("A", start + ramp / 2, 0)], start)
    assert waves["A"] == deck.Wave(1, ((start + ramp / 2, 0),))
    with pytest.raises(deck.DeckError, match="lies in the setup"):
        deck.setup_waves(HOLD, [{"A": 1}], 1, ramp, [("A", start - 1.0, 0)], start)


# ----------------------------------------------------------------------------------------
# States
# ----------------------------------------------------------------------------------------
def test_still_states_leave_the_output_where_it_is():
    assert arcs.still_states(FUNCTIONS["C2"], "A") == [({"B": 0}, 0), ({"B": 1}, 1)]
    reset = arcs.still_states(FUNCTIONS["C2R"], "RESET_B")
    assert reset == [({"A": 0, "B": 0}, 0), ({"A": 0, "B": 1}, 0), ({"A": 1, "B": 0}, 0)]
    for name, function in FUNCTIONS.items():
        for pin in function.inputs:
            for side, q in arcs.still_states(function, pin):
                for level in (0, 1):
                    assert function.next_state(q, **side, **{pin: level}) == q, (name, pin)
    with pytest.raises(pins.PinError, match="every held state moves Y"):
        pins.pin_job(Path("."), "inv", "inv", ["A", "Y", "VDD", "VSS"], Path("none.spice"),
                     runner.Corner("tt", "tt", 1.2, 25.0), FUNCTIONS["INV"], "A", [33.0], 2.5)


def test_legal_inputs_bound_every_state():
    c2 = FUNCTIONS["C2"]
    never_both = Function(c2.inputs, c2.output, c2.next_state, (), legal=lambda A, B: not (A and B))
    assert len(list(arcs.vectors(c2))) == 4 and len(list(arcs.vectors(never_both))) == 3
    assert len(arcs.held_states(never_both)) == 5
    assert arcs.still_states(never_both, "A") == [({"B": 0}, 0)]


def test_races_and_pulses_of_reset_and_set():
    reset, set_ = FUNCTIONS["C2R"], FUNCTIONS["C2S"]
    for function, pin, start_q in ((reset, "RESET_B", 0), (set_, "SET", 1)):
        for race in function.races:
            (start,) = arcs.race_starts(function, race)
            other = "B" if race.related_pin == "A" else "A"
            # the other data pin at the level that the storing edge leaves, the output forced
            assert start.side == {other: 1 - start_q}
            assert start.q == start_q and start.q_related_first == start_q
            assert start.q_pin_first == 1 - start_q
        (pulse,) = function.pulses
        starts = arcs.pulse_starts(function, pulse)
        # A B = 11 (reset) and 00 (set) return the output after the pulse: not a width test
        assert [(s[0]["A"], s[0]["B"]) for s in starts] == [(0, 1), (1, 0)]
        assert all(q == 1 - start_q and after == start_q for _, _, q, after in starts)
    assert arcs.race_starts(FUNCTIONS["C2"], arcs.Race("A", RISE, "B", RISE)) == []


def test_pulse_narrower_than_its_ramp_still_crosses_half_at_both_edges():
    text = deck.wave_pwl(deck.Wave(1, ((100.0, 0), (120.0, 1))), VDD, 55.0, 400.0)
    pairs = [float(x) for x in text[len("PWL("):-1].replace("p", "").split()]
    t, v = [x * PS for x in pairs[0::2]], pairs[1::2]
    assert measure.crossings(t, v, VDD / 2, FALL)[0] == pytest.approx(100 * PS)
    assert measure.crossings(t, v, VDD / 2, RISE)[0] == pytest.approx(120 * PS)
    assert min(v) == pytest.approx(VDD * (0.5 - 10 / 55))
    with pytest.raises(deck.DeckError, match="do not ascend"):
        deck.wave_pwl(deck.Wave(1, ((120.0, 0), (100.0, 1))), VDD, 55.0, 400.0)
    with pytest.raises(deck.DeckError, match="level 1 from level 1"):
        deck.wave_pwl(deck.Wave(1, ((120.0, 1),)), VDD, 55.0, 400.0)


def test_a_cell_without_a_still_state_fails_before_any_run(tmp_path):
    stdcell = kit.pdk_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    with pytest.raises(CharzError, match="no still state"):
        characterise("sg13g2_inv_1", "INV", stdcell, "tt", [33.0], [2.5], build=tmp_path,
                     echo=lambda line: None)
    assert not (tmp_path / "charz").exists()


def test_input_energy_takes_the_pin_high_first_order_in_both_list_orders():
    def copy(initial, rise, fall):
        return {"side": {"B": 0}, "q": 0, "transition_ps": 33.0, "initial": initial,
                RISE: {"capacitance_fF": 3.0, "energy_fJ": rise},
                FALL: {"capacitance_fF": 3.0, "energy_fJ": fall}}
    # the low-first order has the larger sum here, so a rule that kept the larger would fail
    low_first, high_first = copy(0, -2.21, 3.02), copy(1, -0.76, 0.78)
    for order in ([low_first, high_first], [high_first, low_first]):
        records = pins.energy_records(FUNCTIONS["C2"], {"pin": "A", "load_fF": 2.5,
                                                        "copies": order}, [33.0])
        by_edge = {r["pin_edge"]: r["points"][0] for r in records}
        assert by_edge[RISE] == {"transition_ps": 33.0, "energy_fJ": -0.76, "pin_before": 1}
        assert by_edge[FALL] == {"transition_ps": 33.0, "energy_fJ": 0.78, "pin_before": 1}
    with pytest.raises(pins.PinError, match="no copy with the pin high first at 33 ps"):
        pins.energy_records(FUNCTIONS["C2"], {"pin": "A", "load_fF": 2.5, "copies": [low_first]},
                            [33.0])
