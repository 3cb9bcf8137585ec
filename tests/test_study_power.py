# ----------------------------------------------------------------------------------------
# test_study_power.py  Static power and cycle energy on known circuits
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import math
import shutil
import subprocess
from pathlib import Path

import pytest
from conftest import REPO

from uvring.charz import measure
from uvring.study import leak, power, stage
from uvring.study.power import Copy, PowerError, Source

CASES = REPO / "tests" / "cases" / "study"


def ngspice(tmp_path: Path, case: str) -> Path:
    """Run a known-circuit deck from tests/cases/study in tmp_path; its data file."""
    deck = tmp_path / f"{case}.sp"
    shutil.copy(CASES / f"{case}.sp", deck)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                          text=True, timeout=60, env={"HOME": str(tmp_path), "PATH": "/usr/bin:/bin:/usr/local/bin"})
    assert done.returncode == 0, done.stdout + done.stderr
    return tmp_path / f"{case}.data"


# ----------------------------------------------------------------------------------------
# Static power
# ----------------------------------------------------------------------------------------
RESISTORS = Copy("k", Source("Vvdd_k", "vdd_k"), (Source("Va_k", "a_k"), Source("Vb_k", "b_k")))


def test_static_power_of_resistors_counts_each_source_with_its_sign(tmp_path):
    data = measure.read_op(ngspice(tmp_path, "resistors"), RESISTORS.vectors())
    watts = power.held_power(data, RESISTORS, "resistors")
    assert watts["vdd"] == pytest.approx(3.0e-6, rel=1e-9)
    assert watts["all"] == pytest.approx(3.15e-6, rel=1e-9)

    # Vb takes power (-0.45 uW): a sign lost on either source would show
    assert power.delivered(data, RESISTORS.inputs[1], "b") == pytest.approx(-0.45e-6, rel=1e-9)
    assert power.delivered(data, RESISTORS.inputs[0], "a") == pytest.approx(0.6e-6, rel=1e-9)


def test_static_power_fails_on_a_missing_or_garbled_vector(tmp_path):
    data = measure.read_op(ngspice(tmp_path, "resistors"), RESISTORS.vectors())
    short = {k: v for k, v in data.items() if k != "i(vb_k)"}
    with pytest.raises(PowerError, match="no vector i\\(vb_k\\)"):
        power.held_power(short, RESISTORS, "resistors")
    with pytest.raises(PowerError, match="not finite"):
        power.held_power({**data, "v(a_k)": math.nan}, RESISTORS, "resistors")


# ----------------------------------------------------------------------------------------
# Energy of a cycle
# ----------------------------------------------------------------------------------------
def test_energy_of_a_switched_capacitor_is_c_vdd_squared(tmp_path):
    path = ngspice(tmp_path, "switched_cap")
    data = measure.read_tran(path, ["v(vdd)", "i(vvdd)", "v(n)"], 5e-9)
    drawn = power.energy(data["time"], data["v(vdd)"], data["i(vvdd)"], 0.0, 5e-9)
    leakage = power.leakage_energy([(0.0, 1.2e-9)], 0.0, 5e-9)
    assert leakage == pytest.approx(6e-18, rel=1e-12)
    assert drawn - leakage == pytest.approx(144e-15, rel=5e-3)

    # Half the window holds the charge only
    assert power.energy(data["time"], data["v(vdd)"], data["i(vvdd)"], 0.0, 2.3e-9) == \
        pytest.approx(144e-15 + 1.2e-9 * 2.3e-9, rel=5e-3)


def test_leakage_spans_in_either_order_of_size():
    low, high = 1e-9, 4e-9
    assert power.leakage_energy([(0.0, low), (1e-9, high)], 0.0, 3e-9) == \
        pytest.approx(low * 1e-9 + high * 2e-9)
    assert power.leakage_energy([(0.0, high), (1e-9, low)], 0.0, 3e-9) == \
        pytest.approx(high * 1e-9 + low * 2e-9)
    # a span that begins before the window counts from the window's start
    assert power.leakage_energy([(0.0, high), (2e-9, low)], 1e-9, 3e-9) == \
        pytest.approx(high * 1e-9 + low * 1e-9)


def test_leakage_spans_fail_out_of_order_or_late():
    with pytest.raises(PowerError, match="time order"):
        power.leakage_energy([(0.0, 1e-9), (2e-9, 1e-9), (1e-9, 1e-9)], 0.0, 3e-9)
    with pytest.raises(PowerError, match="window's start"):
        power.leakage_energy([(1e-9, 1e-9)], 0.0, 3e-9)


def test_energy_fails_outside_the_data_or_on_unequal_vectors():
    t = [0.0, 1e-9, 2e-9]
    with pytest.raises(PowerError):
        power.energy(t, [1.2] * 3, [0.0] * 3, 0.0, 3e-9)
    with pytest.raises(PowerError, match="3 times, 2 voltages"):
        power.energy(t, [1.2] * 2, [0.0] * 3, 0.0, 1e-9)


def test_figure_lines_refuse_a_value_that_is_not_finite():
    assert power.figure_lines({"a_pw": 1.5, "b_ratio": 2.0}) == "a_pw = 1.5\nb_ratio = 2"
    with pytest.raises(PowerError, match="nan"):
        power.figure_lines({"a_pw": math.nan})


def test_post_script_needs_signoff_dir(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(PowerError, match="SIGNOFF_DIR"):
        power.run_folder()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    with pytest.raises(PowerError, match="SIGNOFF_DIR"):
        power.run_folder()


# ----------------------------------------------------------------------------------------
# Bench leak: its figures from a written operating point
# ----------------------------------------------------------------------------------------
def op_file(path: Path, watts: dict[str, float], vdd: float = 1.2, flip: str = "",
            level_pct: float = 0.0) -> Path:
    """A wrdata file of the leak bench's vectors: each state's VDD delivering its power, input
    sources at their levels with no current, outputs at their stored levels (the output of
    state flip moved by level_pct of VDD away from its rail)."""
    names, values = [], []
    for state in leak.states():
        copy = leak.copy_of(state)
        names += [copy.supply.voltage, copy.supply.current]
        values += [vdd, -watts[state.name] / vdd]
        for source, pin in zip(copy.inputs, state.inputs):
            names += [source.voltage, source.current]
            values += [state.inputs[pin] * vdd, 0.0]
        for output, level in leak.arcs.levels_of(state.function, state.stored).items():
            names.append(f"v({leak.net(output, state)})")
            shift = level_pct / 100 * vdd if state.name == flip else 0.0
            values.append(level * vdd + (-shift if level else shift))
    path.write_text(" ".join(names) + "\n" + " ".join(f"{v:.12e}" for v in values) + "\n")
    return path


def known_watts(zero: float, one: float) -> dict[str, float]:
    return {s.name: (zero if s.name.startswith(("c2_00", "c2r", "drreg_r")) else one) * 1e-12
            for s in leak.states()}


def test_leak_ratios_return_to_zero_over_return_to_one_in_either_order(tmp_path):
    for zero, one in ((300.0, 100.0), (100.0, 300.0)):
        path = op_file(tmp_path / "leak.data", known_watts(zero, one))
        found = leak.figures(leak.state_powers(path))
        for ratio, _, _ in leak.RATIOS:
            assert found[ratio] == pytest.approx(zero / one)
            assert found[f"{ratio}_vdd"] == pytest.approx(zero / one)
        assert found["c2_00_pw"] == pytest.approx(zero)
        assert found["c2_11_pw"] == pytest.approx(one)


def test_leak_output_just_inside_and_just_past_its_rail_band(tmp_path):
    watts = known_watts(200.0, 100.0)
    inside = op_file(tmp_path / "inside.data", watts, flip="drreg_s_data",
                     level_pct=measure.RAIL_PCT - 0.1)
    leak.state_powers(inside)
    past = op_file(tmp_path / "past.data", watts, flip="drreg_s_data",
                   level_pct=measure.RAIL_PCT + 0.1)
    with pytest.raises(PowerError, match="drreg_s_data.*wrong stored state"):
        leak.state_powers(past)


def test_leak_fails_on_a_missing_garbled_or_truncated_file(tmp_path):
    with pytest.raises(PowerError, match="no output file"):
        leak.state_powers(tmp_path / "absent.data")
    good = op_file(tmp_path / "good.data", known_watts(200.0, 100.0))
    header, row = good.read_text().splitlines()
    garbled = tmp_path / "garbled.data"
    garbled.write_text(header.replace("i(vvdd_c2_11)", "i(vvdd_c2_1x)") + "\n" + row + "\n")
    with pytest.raises(PowerError, match="garbled"):
        leak.state_powers(garbled)
    truncated = tmp_path / "truncated.data"
    truncated.write_text(header + "\n" + " ".join(row.split()[:-3]) + "\n")
    with pytest.raises(PowerError, match="truncated or garbled"):
        leak.state_powers(truncated)


def test_leak_ratio_of_a_state_without_power_fails(tmp_path):
    watts = known_watts(200.0, 100.0)
    watts["c2_11"] = 0.0
    with pytest.raises(PowerError, match="c2_11: static power 0 W is not positive"):
        leak.figures(leak.state_powers(op_file(tmp_path / "leak.data", watts)))


def test_leak_post_prints_figures_and_fails_without_data(tmp_path, monkeypatch, capsys):
    op_file(tmp_path / leak.DATA, known_watts(240.0, 120.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert leak.main(["post"]) == 0
    out = capsys.readouterr().out
    assert "c2_ratio = 2\n" in out and "reg_data_ratio_vdd = 2" in out
    (tmp_path / leak.DATA).unlink()
    assert leak.main(["post"]) == 1
    assert "no output file" in capsys.readouterr().err


# ----------------------------------------------------------------------------------------
# Check by long holds
# ----------------------------------------------------------------------------------------
def test_hold_windows_agree_just_inside_and_fail_just_past(tmp_path):
    state = leak.states()[0]
    copy = leak.copy_of(state)
    edge = 1e-9
    ends = [edge + 2 ** (k + 1) * 1e-6 for k in range(leak.WINDOWS)]

    def data(last_pct: float) -> dict:
        t = [0.0, edge] + [edge + 2 ** k * 1e-6 for k in range(leak.WINDOWS + 1)]
        watts = [100e-12] * (len(t) - 1) + [100e-12 * (1 + last_pct / 100)]
        # power falls linearly into the last sample: the last window's mean moves by half
        found = {"time": t, copy.supply.voltage: [1.2] * len(t),
                 copy.supply.current: [-w / 1.2 for w in watts]}
        for source in copy.inputs:
            found[source.voltage] = [0.0] * len(t)
            found[source.current] = [0.0] * len(t)
        return found

    means = leak.window_means(data(2 * leak.AGREE_PCT - 0.2), copy, edge)
    assert [round(end, 12) for end, _ in means] == [round(e, 12) for e in ends]
    assert means[-1][1] == pytest.approx(100e-12 * (1 + (leak.AGREE_PCT - 0.1) / 100))
    assert leak.settled(means, "inside") == pytest.approx(leak.AGREE_PCT - 0.1)
    with pytest.raises(PowerError, match="past: the last two windows differ by 1.100%"):
        leak.settled(leak.window_means(data(2 * leak.AGREE_PCT + 0.2), copy, edge), "past")


def test_operating_point_against_the_hold_just_inside_and_just_past():
    assert leak.against_hold(100.9e-12, 100e-12, "inside") == pytest.approx(0.9)
    assert leak.against_hold(99.1e-12, 100e-12, "inside") == pytest.approx(-0.9)
    with pytest.raises(PowerError, match="high: the operating point lies \\+1.100%"):
        leak.against_hold(101.1e-12, 100e-12, "high")
    with pytest.raises(PowerError, match="low: the operating point lies -1.100%"):
        leak.against_hold(98.9e-12, 100e-12, "low")
    with pytest.raises(PowerError, match="not positive"):
        leak.against_hold(1e-12, 0.0, "none")


def test_each_state_is_reached_with_an_output_moving():
    for state in leak.states():
        path = leak.reach(state)
        assert path[-1] == state.inputs
        function = state.function
        stored = leak.arcs.forced(function, path[0])
        moved = False
        for vector in path[1:]:
            after = function.next_state(stored, **vector)
            moved = moved or after != stored
            stored = after
        assert moved and stored == state.stored, state.name


# ----------------------------------------------------------------------------------------
# Committed decks
# ----------------------------------------------------------------------------------------
def test_committed_decks_equal_the_written_ones():
    assert (REPO / "benches" / "leak.sp").read_text() == leak.bench_deck()
    assert (REPO / "benches" / "stage.sp").read_text() == stage.stage_deck()
    assert (REPO / "benches" / "cycle.sp").read_text() == stage.cycle_deck()


# ----------------------------------------------------------------------------------------
# The rings' rates from the cycle figures
# ----------------------------------------------------------------------------------------
def test_ring_rates_from_cycle_figures(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("rtz_fj = 500\nrto_fj = 250\ntwin_leak_fj = 0.1\ntwin_fj = 1000\n")
    rates = stage.ring_rates(stage.read_figures(path), {"rtz": 2.0, "rto": 5.0, "twin": 4.0})
    assert rates["rtz"]["ring_fj"] == pytest.approx(4 * 500)
    assert rates["rtz"]["power_uw"] == pytest.approx(4 * 500 / 2.0)      # fJ / ns = uW
    assert rates["rto"]["power_uw"] == pytest.approx(4 * 250 / 5.0)
    assert rates["twin"]["power_uw"] == pytest.approx(1000.0)


def test_ring_rates_fail_on_a_garbled_or_missing_figure(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("rtz_fj = 500\nrto_fj 250\n")
    with pytest.raises(PowerError, match="line 2 is not"):
        stage.read_figures(path)
    path.write_text("rtz_fj = 500\nrto_fj = many\n")
    with pytest.raises(PowerError, match="line 2 holds no number"):
        stage.read_figures(path)
    path.write_text("rtz_fj = 500\n")
    with pytest.raises(PowerError, match="no figure rto_fj"):
        stage.ring_rates(stage.read_figures(path))
    with pytest.raises(PowerError, match="no figures file"):
        stage.read_figures(tmp_path / "absent.log")


def test_cycle_ratios_over_rtz_in_either_order():
    def result(joules: float) -> dict:
        return {"energy": joules, "leakage": 1e-19, "inputs": 1e-15}

    for rtz, other in ((400e-15, 800e-15), (800e-15, 400e-15)):
        found = stage.cycle_figures({"rtz": result(rtz), "rto": result(other),
                                     "twin": result(2 * other)})
        assert found["rto_over_rtz"] == pytest.approx(other / rtz)
        assert found["twin_over_rtz"] == pytest.approx(2 * other / rtz)
        assert found["rtz_fj"] == pytest.approx(rtz * 1e15)
    with pytest.raises(PowerError, match="rtz: energy of a cycle 0 J is not positive"):
        stage.cycle_figures({"rtz": result(0.0), "rto": result(1e-15)})
