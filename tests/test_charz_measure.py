# ----------------------------------------------------------------------------------------
# test_charz_measure.py  Measurements on waveforms with known answers
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import math

import pytest

from uvring.charz import measure
from uvring.charz.arcs import FUNCTIONS
from uvring.charz.characteriser import arc_record
from uvring.charz.measure import FALL, RISE, MeasureError

VDD = 1.2
PS = 1e-12


def ramp(start_ps: float, length_ps: float, rising: bool, top: float = VDD):
    """A straight ramp sampled each picosecond from 0 to 1000 ps."""
    t, v = [], []
    for i in range(1001):
        share = min(max((i - start_ps) / length_ps, 0.0), 1.0)
        t.append(i * PS)
        v.append(top * share if rising else top * (1 - share))
    return t, v


# ----------------------------------------------------------------------------------------
# Smooth crossings
# ----------------------------------------------------------------------------------------
# A first-order edge of 30 ps sampled each 10 ps: 50% at 30 ln 2 ps, 80% at 30 ln 5 ps
def bent_edge(samples: int = 31):
    t = [i * 10 * PS for i in range(samples)]
    return t, [VDD * (1 - math.exp(-x / (30 * PS))) for x in t]


def test_smooth_crossing_follows_the_bend_that_a_line_cuts():
    t, v = bent_edge()
    for share, exact in ((0.5, 30 * math.log(2) * PS), (0.8, 30 * math.log(5) * PS)):
        (line,) = measure.crossings(t, v, share * VDD, RISE)
        (smooth,) = measure.crossings(t, v, share * VDD, RISE, smooth=True)
        assert abs(line - exact) > 0.1 * PS
        assert smooth == pytest.approx(exact, abs=0.01 * PS)


def test_smooth_crossing_of_a_line_is_exact_on_uneven_samples():
    t = [0.0, 3 * PS, 11 * PS, 12 * PS, 30 * PS, 31 * PS]
    v = [VDD * x / (31 * PS) for x in t]
    (smooth,) = measure.crossings(t, v, 0.5 * VDD, RISE, smooth=True)
    assert smooth == pytest.approx(15.5 * PS, abs=1e-18)
    (falling,) = measure.crossings(t, [VDD - x for x in v], 0.5 * VDD, FALL, smooth=True)
    assert falling == pytest.approx(15.5 * PS, abs=1e-18)


def test_smooth_crossing_on_three_samples_falls_back_to_a_line():
    t, v = bent_edge(3)
    assert measure.crossings(t, v, 0.5 * VDD, RISE, smooth=True) == \
        measure.crossings(t, v, 0.5 * VDD, RISE)


def test_smooth_crossing_at_the_first_and_last_interval():
    t, v = bent_edge(5)
    (first,) = measure.crossings(t, v, 0.2 * VDD, RISE, smooth=True)
    assert 0.0 < first < 10 * PS
    (last,) = measure.crossings(t, v, v[-1] - 1e-6, RISE, smooth=True)
    assert 30 * PS < last <= 40 * PS


# ----------------------------------------------------------------------------------------
# Delay and slew
# ----------------------------------------------------------------------------------------
# Input: 33 ps transition (55 ps ramp) from 100 ps, 50% at 127.5 ps. Output: 100 ps ramp from
# 200 ps, 50% at 250 ps, 20-80% in 60 ps.
def test_rising_output_measured_as_rising():
    t, vin = ramp(100, 55, True)
    _, vout = ramp(200, 100, True)
    timing = measure.edge_timing(t, vin, vout, VDD, RISE, RISE, 50 * PS, 1000 * PS)
    assert timing["delay"] == pytest.approx(122.5 * PS, abs=1e-16)
    assert timing["slew"] == pytest.approx(60 * PS, abs=1e-16)
    with pytest.raises(MeasureError, match="before the edge"):
        measure.edge_timing(t, vin, vout, VDD, RISE, FALL, 50 * PS, 1000 * PS)


def test_falling_output_measured_as_falling():
    t, vin = ramp(100, 55, True)
    _, vout = ramp(200, 100, False)
    timing = measure.edge_timing(t, vin, vout, VDD, RISE, FALL, 50 * PS, 1000 * PS)
    assert timing["delay"] == pytest.approx(122.5 * PS, abs=1e-16)
    assert timing["slew"] == pytest.approx(60 * PS, abs=1e-16)
    with pytest.raises(MeasureError, match="before the edge"):
        measure.edge_timing(t, vin, vout, VDD, RISE, RISE, 50 * PS, 1000 * PS)


def test_window_end_just_past_and_just_short():
    t, vin = ramp(100, 55, True)
    _, vout = ramp(200, 100, True)
    # settled at 91% by 291 ps: passes
    timing = measure.edge_timing(t, vin, vout, VDD, RISE, RISE, 50 * PS, 291 * PS)
    assert timing["delay"] == pytest.approx(122.5 * PS, abs=1e-16)
    # 50% at 250 ps, one picosecond after the window: an error, not a zero
    with pytest.raises(MeasureError, match="after the window end"):
        measure.edge_timing(t, vin, vout, VDD, RISE, RISE, 50 * PS, 249 * PS)
    # 80% at 280 ps, one picosecond after the window
    with pytest.raises(MeasureError, match="after the window end"):
        measure.edge_timing(t, vin, vout, VDD, RISE, RISE, 50 * PS, 279 * PS)


def test_output_that_never_crosses_half_fails():
    t, vin = ramp(100, 55, True)
    _, vout = ramp(200, 100, True, top=0.49 * VDD)
    with pytest.raises(MeasureError, match="never crosses"):
        measure.edge_timing(t, vin, vout, VDD, RISE, RISE, 50 * PS, 1000 * PS)


def test_output_that_stops_short_of_its_rail_fails():
    t, vin = ramp(100, 55, True)
    _, vout = ramp(200, 100, True, top=0.85 * VDD)
    with pytest.raises(MeasureError, match="window end"):
        measure.edge_timing(t, vin, vout, VDD, RISE, RISE, 50 * PS, 1000 * PS)


def test_output_before_the_input_fails():
    t, vin = ramp(300, 55, True)
    _, vout = ramp(200, 100, True)
    with pytest.raises(MeasureError, match="before the input"):
        measure.edge_timing(t, vin, vout, VDD, RISE, RISE, 50 * PS, 1000 * PS)


# ----------------------------------------------------------------------------------------
# Slowest side state
# ----------------------------------------------------------------------------------------
def test_slowest_picks_the_larger_in_both_orders():
    one = {"A=1 B=1": [30.0, 41.0], "A=1 B=0": [31.2, 40.0]}
    two = {"A=1 B=0": [31.2, 40.0], "A=1 B=1": [30.0, 41.0]}
    assert measure.slowest(one) == [("A=1 B=0", 31.2), ("A=1 B=1", 41.0)]
    assert measure.slowest(two) == [("A=1 B=0", 31.2), ("A=1 B=1", 41.0)]


def test_arc_record_holds_the_slowest_side_state():
    function = FUNCTIONS["C2R"]
    clear = next(a for a in function.arcs if a.kind == "clear")
    def run(delays):
        return {"setup": [], "deck": "x.cir", "decks": ["x.cir"],
                "points": [{"transition_ps": 33.0, "load_fF": 10.0, "delay_ps": d,
                            "slew_ps": d / 2, "energy_fJ": 1.0} for d in delays]}
    for order in ((50.0, 52.0, 51.0), (52.0, 50.0, 51.0)):
        by_side = {label: run([d]) for label, d in zip(("A=1 B=1", "A=1 B=0", "A=0 B=1"), order)}
        record = arc_record(function, clear, by_side)
        point = record["points"][0]
        assert point["delay_ps"] == 52.0 and point["slew_ps"] == 26.0
        assert by_side[point["slowest"]]["points"][0]["delay_ps"] == 52.0


# ----------------------------------------------------------------------------------------
# Energy and static power
# ----------------------------------------------------------------------------------------
def pulse_current(after_pA: float):
    """10 pA, a triangle of 100 uA peak from 1.1 to 1.3 ns, then after_pA to 3 ns."""
    t = [0.0, 1.1e-9, 1.2e-9, 1.3e-9, 3.0e-9]
    i = [10e-12, 10e-12, 100e-6, after_pA * 1e-12, after_pA * 1e-12]
    return t, i


def test_energy_takes_load_off_a_rising_output_only():
    t, i = pulse_current(10)
    # charge over 1.0 .. 3.0 ns, segment by segment (about 10 fC); leakage 10 pA x 2 ns
    charge = (10e-12 * 0.1e-9 + (10e-12 + 100e-6) / 2 * 0.1e-9
              + (100e-6 + 10e-12) / 2 * 0.1e-9 + 10e-12 * 1.7e-9)
    drawn = VDD * charge
    rising = measure.switching_energy(t, i, VDD, 5e-15, RISE, 1.0e-9, 1.2e-9, 3.0e-9, 0.2e-9)
    falling = measure.switching_energy(t, i, VDD, 5e-15, FALL, 1.0e-9, 1.2e-9, 3.0e-9, 0.2e-9)
    assert rising["drawn"] == pytest.approx(drawn, rel=1e-9)
    assert rising["leakage"] == pytest.approx(VDD * 10e-12 * 2e-9, rel=1e-9)
    assert rising["energy"] == pytest.approx(12.0e-15 - 7.2e-15, rel=1e-6)     # less 5 fF x 1.44 V2
    assert falling["energy"] == pytest.approx(12.0e-15, rel=1e-6)


def test_energy_leakage_of_each_state():
    t, i = pulse_current(30)
    # old state 10 pA up to the crossing at 1.2 ns, new state 30 pA from there to 3.0 ns
    leakage = VDD * (10e-12 * 0.2e-9 + 30e-12 * 1.8e-9)
    result = measure.switching_energy(t, i, VDD, 5e-15, FALL, 1.0e-9, 1.2e-9, 3.0e-9, 0.2e-9)
    assert result["leakage"] == pytest.approx(leakage, rel=1e-9)
    assert result["leakage"] == pytest.approx(67.2e-21, rel=1e-9)


def test_time_weighted_mean():
    # y = 10 t on uneven samples: mean 5 over 0 .. 1, and 7.5 over 0.5 .. 1
    t = [0.0, 0.1, 0.15, 0.7, 1.0]
    y = [10 * x for x in t]
    assert measure.mean(t, y, 0.0, 1.0) == pytest.approx(5.0)
    assert measure.mean(t, y, 0.5, 1.0) == pytest.approx(7.5)
    with pytest.raises(MeasureError):
        measure.mean(t, y, 0.5, 1.5)


def test_static_power_counts_inputs_at_their_level():
    # VDD 1.2 V delivers 50 pA: 60 pW; an input at 1.2 V delivers 25 pA (30 pW), one at 0 V 18 pA (0 pW)
    power = measure.static_power(VDD, 50e-12, [(1.2, 25e-12), (0.0, 18e-12)])
    assert power["vdd"] == pytest.approx(60e-12)
    assert power["all"] == pytest.approx(90e-12)
    mean = measure.mean_static_power([{"vdd": 60.0, "all": 90.0}, {"vdd": 40.0, "all": 50.0}])
    assert mean == pytest.approx({"vdd": 50.0, "all": 70.0})
    with pytest.raises(MeasureError):
        measure.mean_static_power([])
