# ----------------------------------------------------------------------------------------
# test_study_stage.py  The stage benches: logic, bad data and Liberty cross-checks
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import shutil
from pathlib import Path

import pytest
from conftest import REPO
from test_charz_command import extracted

from uvring import kitgates, liberty
from uvring.charz import measure, runner
from uvring.ring import libcells
from uvring.study import power, stage
from uvring.study.power import PowerError

TRANSITION_NS = 0.033


# ----------------------------------------------------------------------------------------
# The stage as the ring writer places it
# ----------------------------------------------------------------------------------------
@pytest.mark.parametrize("name", list(stage.RINGS))
def test_stage_cycle_returns_to_idle_through_full(name):
    found = stage.stage_of(name)
    levels = stage.phases(found)
    spacer = found.ring.protocol.spacer
    idle, full = levels["idle"], levels["full"]
    assert all(idle[net] == spacer for net in found.registers)
    for bit, value in enumerate(stage.WORD):
        rails = {rail: f"{name}_q{stage.STAGE}_{rail}{bit}" for rail in ("t", "f")}
        assert full[rails["t" if value else "f"]] == 1 - spacer
        assert full[rails["f" if value else "t"]] == spacer
    # completion: 0 for the RTZ spacer, 1 for the RTO one; the acknowledge is its inverse
    assert idle[found.done] == spacer and full[found.done] == 1 - spacer
    assert full[found.acknowledge] == spacer
    assert levels["event3"] == idle


def test_stage_holds_the_ring_census_of_one_stage():
    counts = {}
    for name in ("rtz", "rto"):
        found = stage.stage_of(name)
        cells = [i.cell for i in found.cells]
        counts[name] = {cell: cells.count(cell) for cell in set(cells)}
        loads = {i.cell for i in found.loads}
        assert len(found.loads) == 8 and loads == {found.ring.protocol.register}
    assert counts["rtz"] == {"uv_drreg_r_1": 4, "uv_c2_1": 15, "sg13g2_or2_1": 10,
                             "sg13g2_inv_4": 1}
    assert counts["rto"] == {"uv_drreg_s_1": 4, "uv_c2_1": 15, "sg13g2_and2_1": 10,
                             "sg13g2_inv_4": 1}
    twin = stage.stage_of("twin")
    assert not any(i.cell.startswith("uv_") for i in twin.cells + twin.loads)


def test_settle_fails_on_a_loop_that_does_not_settle():
    ring = stage.rings.Instance("ring_osc", "sg13g2_inv_1", {"A": "n", "Y": "n"})
    with pytest.raises(PowerError, match="do not settle"):
        stage.settle([ring], {"n": 0})


# ----------------------------------------------------------------------------------------
# One stage run at tt outside signoff
# ----------------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def rtz_run(tmp_path_factory):
    """Both benches of the rtz stage at tt, with the uv cells extracted here and the kit
    cells from the kit's SPICE netlist; the run folders and the corner."""
    tmp = tmp_path_factory.mktemp("stage")
    netlists = []
    for cell in ("uv_c2_1", "uv_drreg_r_1"):
        (tmp / cell).mkdir()
        netlists.append(Path(extracted(tmp / cell, cell)))
    netlists.append(kitgates.stdcell_spice())
    corner = runner.corners()["tt"]
    folders = {"stage": tmp / "stage", "cycle": tmp / "cycle"}
    power.run_alone(folders["stage"], "stage", stage.stage_deck(("rtz",)), corner, netlists,
                    [stage.OP_DATA])
    power.run_alone(folders["cycle"], "cycle", stage.cycle_deck(("rtz",)), corner, netlists,
                    [stage.TRAN_DATA])
    return folders, corner


def test_bad_stage_data_fails(rtz_run, tmp_path):
    folders, _ = rtz_run
    stage.stage_powers(folders["stage"], ("rtz",))
    with pytest.raises(PowerError, match="no output file"):
        stage.stage_powers(tmp_path, ("rtz",))

    # a register output at the other rail: the wrong stored state
    header, row = (folders["stage"] / stage.OP_DATA).read_text().splitlines()
    names, values = header.split(), row.split()
    column = names.index("v(rtz_q2_f0_full)")
    values[column] = "1.2"
    (tmp_path / stage.OP_DATA).write_text(" ".join(names) + "\n" + " ".join(values) + "\n")
    with pytest.raises(PowerError, match="rtz full: rtz_q2_f0 is at 1.2000 V"):
        stage.stage_powers(tmp_path, ("rtz",))


def test_bad_cycle_data_fails(rtz_run, tmp_path):
    folders, _ = rtz_run
    lines = (folders["cycle"] / stage.TRAN_DATA).read_text().splitlines()

    # truncated before the stop time
    (tmp_path / stage.TRAN_DATA).write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(PowerError, match="truncated"):
        stage.cycle_energies(tmp_path, ("rtz",))

    # the completion never comes back: its level held high from the spacer on
    names = lines[0].split()
    time, done = names.index("time"), names.index("v(rtz_done2_cycle)")
    rows = []
    for line in lines[1:]:
        fields = line.split()
        if float(fields[time]) > stage.EVENTS_PS[2] * 1e-12:
            fields[done] = "1.2"
        rows.append(" ".join(fields))
    (tmp_path / stage.TRAN_DATA).write_text("\n".join([lines[0]] + rows) + "\n")
    with pytest.raises(PowerError, match="rtz_done2 at 4700 ps is at 1.2000 V, not 0 V"):
        stage.cycle_energies(tmp_path, ("rtz",))


# ----------------------------------------------------------------------------------------
# Cross-checks with the typical Liberty
# ----------------------------------------------------------------------------------------
def holds(expression: str, state: dict) -> bool:
    python = expression
    for sign, word in (("!", " not "), ("*", " and "), ("&", " and "), ("+", " or "), ("|", " or ")):
        python = python.replace(sign, word)
    return bool(eval(python, {"__builtins__": {}}, {k: bool(v) for k, v in state.items()}))


@pytest.fixture(scope="module")
def typical() -> dict[str, liberty.Group]:
    """Every cell of the kit's and the project's typical Liberty, by name."""
    cells = {}
    for path in libcells.libraries("tt", REPO / "lib" / "uvring_tt.lib"):
        for group in liberty.read_library(path).find("cell"):
            cells[group.args[0]] = group
    return cells


def pin_states(inst, levels: dict) -> dict:
    return {pin: levels[net] for pin, net in inst.pins.items()}


def liberty_leakage_pW(found: stage.Stage, levels: dict, cells: dict) -> float:
    """Sum over the stage's cells of the leakage_power whose `when` holds in the state."""
    total = 0.0
    for inst in found.cells:
        state = pin_states(inst, levels)
        groups = [g for g in cells[inst.cell].find("leakage_power")
                  if holds(g.simple["when"], state)]
        assert len(groups) == 1, (inst.name, state)
        total += float(groups[0].simple["value"])
    return total


def pin_load_pF(found: stage.Stage, net: str, edge: str, cells: dict) -> float:
    total = 0.0
    for inst in found.cells + found.loads:
        for pin, driven in inst.pins.items():
            if driven == net and pin not in stage.rings.OUTPUTS:
                group = cells[inst.cell].find("pin", pin)[0]
                total += float(group.simple.get(f"{edge}_capacitance",
                                                group.simple["capacitance"]))
    return total


def hand_cycle_fJ(found: stage.Stage, levels: dict, cells: dict, vdd: float) -> float:
    """One cycle from the Liberty: for each output edge of a stage cell, the internal energy
    of its arc from an input that moved in the same phase (33 ps, the pins on its net), and
    for each rising net the pins' C VDD^2. Input-pin internal energy is left out: the kit
    states none, and the uv cells' rise and fall entries of a pin cancel within 1 fJ."""
    order = ["idle", "event0", "event1", "event2", "event3"]
    energy = 0.0
    for before, after in zip(order, order[1:]):
        old, new = levels[before], levels[after]
        moved = {net for net in new if new[net] != old[net]}
        for inst in found.cells:
            for pin, net in inst.pins.items():
                if pin not in stage.rings.OUTPUTS or net not in moved:
                    continue
                edge = "rise" if new[net] else "fall"
                related = [p for p, n in inst.pins.items()
                           if p not in stage.rings.OUTPUTS and n in moved]
                assert related, (inst.name, pin)
                load = pin_load_pF(found, net, edge, cells)
                output = cells[inst.cell].find("pin", pin)[0]
                groups = [g for g in output.find("internal_power")
                          if g.simple.get("related_pin") == related[0]]
                fitting = [g for g in groups if "when" in g.simple
                           and holds(g.simple["when"], pin_states(inst, new))]
                plain = [g for g in groups if "when" not in g.simple]
                chosen = fitting or plain
                assert chosen, (inst.name, related[0], pin)
                energy += sum(libcells.lookup(g.find(f"{edge}_power")[0], TRANSITION_NS, load,
                                              inst.name) for g in chosen) / len(chosen)
                if edge == "rise":
                    energy += load * vdd ** 2
    return energy * 1e3


def test_stage_leakage_against_the_liberty_sum(rtz_run, typical, capsys):
    folders, _ = rtz_run
    powers = stage.stage_powers(folders["stage"], ("rtz",))["rtz"]
    found = stage.stage_of("rtz")
    levels = stage.phases(found)
    with capsys.disabled():
        print("\nrtz stage 2 at tt: static power against the sum of its cells' typical Liberty "
              "leakage in that state")
        for state in stage.HELD:
            hand = liberty_leakage_pW(found, levels[state], typical)
            simulated = powers[state]["stage"]["all"] * 1e12
            print(f"  {state}: simulated {simulated:.1f} pW (all sources), Liberty sum "
                  f"{hand:.1f} pW, {100 * (simulated / hand - 1):+.1f}%")
            assert abs(simulated / hand - 1) <= 0.05, (state, simulated, hand)


def test_cycle_energy_against_a_liberty_hand_sum(rtz_run, typical, capsys):
    folders, corner = rtz_run
    result = stage.cycle_energies(folders["cycle"], ("rtz",))["rtz"]
    found = stage.stage_of("rtz")
    hand = hand_cycle_fJ(found, stage.phases(found), typical, corner.vdd)
    simulated = result["energy"] * 1e15
    with capsys.disabled():
        print(f"\nrtz stage 2 at tt, one cycle: simulated {simulated:.1f} fJ from VDD less "
              f"{result['leakage'] * 1e15:.3f} fJ of leakage, Liberty hand sum {hand:.1f} fJ, "
              f"{100 * (simulated / hand - 1):+.1f}%")
    assert abs(simulated / hand - 1) <= 0.10, (simulated, hand)
