# ----------------------------------------------------------------------------------------
# test_charz_search.py  Boundary search on synthetic outcomes
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import pytest

from uvring.charz import constraints, search
from uvring.charz.arcs import Race
from uvring.charz.search import SearchError


def flip_at(value: float, before: int, after: int, calls: list):
    """Outcome before below value, after at and above it; records each call's offsets."""
    def simulate(offsets):
        calls.append(list(offsets))
        return [after if x >= value else before for x in offsets]
    return simulate


@pytest.mark.parametrize("before, after", [(0, 1), (1, 0)])
@pytest.mark.parametrize("value", [-63.3, 84.12, 151.8, 499.0])
def test_flip_found_within_its_resolution_in_three_runs(value, before, after):
    calls = []
    found = search.find_boundary(flip_at(value, before, after, calls), -100.0, 500.0,
                                 rounds=3, copies=9, before=before, after=after)
    assert len(calls) == 3 and all(len(c) == 9 for c in calls)
    assert abs(found.boundary - value) <= found.resolution
    assert found.low < value <= found.high
    # 600 ps over 8 steps, then 10 and 10 intervals: 0.75 ps
    assert found.high - found.low == pytest.approx(0.75)
    assert found.resolution == pytest.approx(0.375)


@pytest.mark.parametrize("before, after", [(0, 1), (1, 0)])
def test_no_flip_in_the_range_fails(before, after):
    for value in (-200.0, 600.0):
        with pytest.raises(SearchError, match="no flip"):
            search.find_boundary(flip_at(value, before, after, []), -100.0, 500.0, 3, 9,
                                 before, after)


def test_a_flip_the_wrong_way_fails():
    with pytest.raises(SearchError, match="no flip from 0 to 1"):
        search.find_boundary(flip_at(100.0, 1, 0, []), -100.0, 500.0, 3, 9, 0, 1)


def test_undecided_ends_fail_and_undecided_middles_widen_the_bracket():
    with pytest.raises(SearchError, match="ends give 0 and None"):
        search.bracket([0.0, 10.0, 20.0], [0, 1, None], 0, 1)
    assert search.bracket([0.0, 10.0, 20.0, 30.0], [0, None, 1, 1], 0, 1) == (0.0, 20.0)
    # a trial that falls back after the flip is kept inside the bracket
    assert search.bracket([0.0, 10.0, 20.0, 30.0, 40.0], [0, 1, 0, 1, 1], 0, 1) == (0.0, 30.0)


def test_outcome_counts_and_degenerate_ranges_fail():
    with pytest.raises(SearchError, match="outcomes for"):
        search.find_boundary(lambda offsets: [0], 0.0, 100.0, 3, 9, 0, 1)
    with pytest.raises(SearchError, match="no range"):
        search.find_boundary(flip_at(5.0, 0, 1, []), 10.0, 10.0, 3, 9, 0, 1)
    with pytest.raises(SearchError, match="both 1"):
        search.bracket([0.0, 1.0], [1, 1], 1, 1)


def test_stated_value_and_the_worst_side_state():
    record = constraints.entry("recovery", "RESET_B", "rise", "A", "fall", {"B": 1}, 0, 84.125, 0.375)
    # working end 84.5 ps plus 10% of 84.125 ps
    assert record["value_ps"] == pytest.approx(92.9)
    # 30% short of the value still lies on the failing side of the boundary
    assert 0.7 * record["value_ps"] < 84.125 - 0.375
    removal = constraints.entry("removal", "RESET_B", "rise", "A", "fall", {"B": 1}, 0, -84.125, 0.375)
    assert removal["value_ps"] == pytest.approx(-84.125 + 0.375 + 8.4125, abs=0.05)
    assert removal["value_ps"] - 0.3 * abs(removal["value_ps"]) < -84.125 - 0.375
    small = constraints.entry("min_pulse_width", "SET", "rise", "SET", "fall", {"A": 1}, 0, 10.0, 0.5)
    assert small["value_ps"] == pytest.approx(12.5)                  # the 2 ps floor

    one = {**record, "side": {"B": 1}}
    two = {**record, "side": {"B": 0}, "value_ps": record["value_ps"] + 0.1}
    for entries in ([one, two], [two, one]):
        chosen = constraints.worst(entries)
        assert chosen["side"] == {"B": 0} and len(chosen["by_side"]) == 2
    with pytest.raises(constraints.ConstraintError):
        constraints.worst([])


@pytest.mark.parametrize("first, second", [(84.0, 86.0), (86.0, 84.0)])
def test_two_outputs_read_together_bracket_both_flips(first, second):
    # a pulse that clears QT and QF: each flips at its own width, and the bracket holds both
    def simulate(offsets):
        return [(0 if x >= first else 1, 0 if x >= second else 1) for x in offsets]
    found = search.find_boundary(simulate, 10.0, 410.0, 3, 9, (1, 1), (0, 0))
    # the third run steps 1 ps: the bracket is the 2 ps between the flips and a step each side
    assert (found.low, found.high) == (83.0, 86.0)
    assert (1, 0) in found.outcomes or (0, 1) in found.outcomes


# ----------------------------------------------------------------------------------------
# Searches side by side
# ----------------------------------------------------------------------------------------
def test_searches_side_by_side_share_each_run_and_keep_their_own_brackets():
    # a race of 600 ps and a pulse of 400 ps, one call a round for both
    calls = []
    flips = (110.3, 71.1)

    def simulate(offsets):
        calls.append([list(x) for x in offsets])
        return [[1 if x >= flip else 0 for x in xs] for xs, flip in zip(offsets, flips)]

    searches = [search.Search(-100.0, 500.0, 0, 1), search.Search(10.0, 410.0, 0, 1)]
    found = search.find_boundaries(simulate, searches, constraints.COPIES)
    assert len(calls) == len(constraints.COPIES)
    assert [len(c[0]) for c in calls] == list(constraints.COPIES)
    for boundary, flip, s in zip(found, flips, searches):
        assert boundary.low < flip <= boundary.high
        assert boundary.resolution == pytest.approx(
            search.resolution(s.high - s.low, constraints.COPIES))
    # the sweep of 7 steps 100 ps over a race, then three cuts by 5: 0.8 ps
    assert found[0].high - found[0].low == pytest.approx(0.8)


def test_a_search_that_fails_fails_the_run_of_all():
    searches = [search.Search(0.0, 100.0, 0, 1), search.Search(0.0, 100.0, 0, 1)]
    with pytest.raises(SearchError, match="no flip"):
        search.find_boundaries(lambda offsets: [[0] * len(offsets[0]), [1] * len(offsets[1])],
                               searches, (7, 4))
    with pytest.raises(SearchError, match="outcomes for"):
        search.find_boundaries(lambda offsets: [[0]], searches, (7, 4))
    with pytest.raises(SearchError, match="cannot bracket"):
        search.find_boundaries(lambda offsets: [], searches, (1, 4))


def test_records_keep_the_worse_history_for_each_of_recovery_and_removal():
    race = Race("SET", "fall", "DF", "rise")
    held = {"side": {"DT": 1, "EN": 0}, "q": {"QT": 1, "QF": 1}, "history": "held",
            "boundary": search.Boundary(110.0, 0.4, 109.6, 110.4, (), ())}
    pulsed = {"side": {"DT": 1, "EN": 0}, "q": {"QT": 1, "QF": 0}, "history": "pulse",
              "pulse_ps": 78.4, "boundary": search.Boundary(38.8, 0.4, 38.4, 39.2, (), ())}
    recovery, removal = constraints.race_records(race, [held, pulsed])
    # recovery from the long hold, removal from the short pulse (the nearer boundary)
    assert recovery["history"] == "held" and recovery["boundary_ps"] == 110.0
    assert removal["history"] == "pulse" and removal["pulse_ps"] == 78.4
    assert removal["boundary_ps"] == -38.8
    assert removal["value_ps"] == pytest.approx(-38.8 + 0.4 + 3.88, abs=0.05)
    assert {e["history"] for e in removal["by_side"]} == {"held", "pulse"}


# ----------------------------------------------------------------------------------------
# Definition
# ----------------------------------------------------------------------------------------
@pytest.mark.parametrize("name, value, words", [
    ("COPIES",         (9, 5, 5),       "a sweep of 9 trial offsets over the range"),
    ("COPIES",         (7, 4, 6),       "runs of 4, 6 inside the bracket"),
    ("RACE_RANGE_PS",  (-80.0, 400.0),  "(-80 to 400 ps for a race"),
    ("PULSE_RANGE_PS", (5.0, 300.0),    "5 to 300 ps for a pulse)"),
    ("TRANSITION_PS",  16.5,            "edges at 16.5 ps"),
    ("LOAD_FF",        5.0,             "loaded with 5 fF"),
    ("SETTLE_PS",      900.0,           "read 900 ps after the last edge"),
    ("STEP_PS",        5.0,             "time step at most 5 ps"),
    ("MARGIN_PS",      3.0,             "the larger of 3 ps and 10%"),
    ("MARGIN_PCT",     12.0,            "the larger of 2 ps and 12%"),
])
def test_definition_follows_each_constant(monkeypatch, name, value, words):
    assert constraints.DEFINITION == constraints.definition()
    assert words not in constraints.DEFINITION
    monkeypatch.setattr(constraints, name, value)
    assert words in constraints.definition()


def test_definition_states_the_plan_in_use_and_refuses_a_sweep_alone(monkeypatch):
    text = constraints.DEFINITION
    assert "a sweep of 7 trial offsets" in text and "3 runs of 4 inside the bracket" in text
    assert "loaded with 2.5 fF and read 800 ps after the last edge" in text
    assert "the larger of 2 ps and 10% of the boundary" in text
    monkeypatch.setattr(constraints, "COPIES", (7,))
    with pytest.raises(constraints.ConstraintError, match="no refining run"):
        constraints.definition()
