# ----------------------------------------------------------------------------------------
# test_charz_history.py  Data arcs from the held state's operating point
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import pytest
from conftest import REPO
from test_charz_command import extracted

from uvring import cells, liberty
from uvring.charz import measure, runner

STEP_PS  = 0.5
START_PS = 200.0              # the input ramp starts, after the operating point
AFTER_PS = 1200.0             # from the ramp's end to the end of the run
BELOW    = 0.01               # the Liberty entry may lie this share below the bench
ABOVE    = 0.03               # and this share above it

# Each output's inverse, read from the extracted netlists: the net X of the C-element, and
# the input of each rail's output inverter (x_t, x_f) in the register bit.
INVERSE = {"uv_c2s_1": {"Q": "x"}, "uv_drreg_r_1": {"QT": "x_t", "QF": "x_f"}}

# corner, cell, pin and its edge, output and its edge, Liberty table, transition (ps), load
# (fF), inputs before the edge with every side state's stored outputs
POINTS = [
    ("tt", "uv_c2s_1", "B", "rise", "Q", "rise", "cell_rise", 66.0, 10.0,
     [({"A": 1, "B": 0, "SET": 0}, {"Q": 0})]),
    ("ss", "uv_drreg_r_1", "EN", "fall", "QF", "fall", "cell_fall", 33.0, 2.5,
     [({"DT": 0, "DF": 0, "EN": 1, "RESET_B": 1}, {"QT": 0, "QF": 1}),
      ({"DT": 0, "DF": 0, "EN": 1, "RESET_B": 1}, {"QT": 1, "QF": 1}),
      ({"DT": 1, "DF": 0, "EN": 1, "RESET_B": 1}, {"QT": 1, "QF": 1})]),
    ("tt", "uv_drreg_r_1", "EN", "fall", "QF", "fall", "fall_transition", 66.0, 10.0,
     [({"DT": 0, "DF": 0, "EN": 1, "RESET_B": 1}, {"QT": 0, "QF": 1}),
      ({"DT": 0, "DF": 0, "EN": 1, "RESET_B": 1}, {"QT": 1, "QF": 1}),
      ({"DT": 1, "DF": 0, "EN": 1, "RESET_B": 1}, {"QT": 1, "QF": 1})]),
]


# ----------------------------------------------------------------------------------------
# Committed Liberty
# ----------------------------------------------------------------------------------------
def committed_ps(corner: str, cell: str, pin: str, output: str, table: str,
                 transition_ps: float, load_fF: float) -> float:
    """The table entry at a grid point of the combinational arc pin -> output, in ps."""
    found = liberty.read_library(REPO / "lib" / f"uvring_{corner}.lib").find("cell", cell)
    assert found, f"no cell {cell} in lib/uvring_{corner}.lib"
    groups = [t for t in found[0].find("pin", output)[0].find("timing")
              if t.simple.get("related_pin") == pin and "when" not in t.simple
              and t.simple.get("timing_type") == "combinational"]
    assert len(groups) == 1, f"{len(groups)} timing groups of {pin} -> {output}"
    (group,) = groups[0].find(table)
    transitions = liberty.floats(group.complex["index_1"][0][0], "lib/")
    loads = liberty.floats(group.complex["index_2"][0][0], "lib/")
    row = transitions.index(transition_ps / 1e3)
    values = liberty.floats(group.complex["values"][0][row], "lib/")
    return values[loads.index(load_fF / 1e3)] * 1e3


# ----------------------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------------------
def crossing(time: list[float], wave: list[float], level: float, after: float) -> float:
    """First time after after that wave crosses level, on a straight line between samples."""
    for k in range(1, len(time)):
        if time[k] <= after:
            continue
        a, b = wave[k - 1] - level, wave[k] - level
        if a == 0 or a * b < 0:
            return time[k - 1] + (time[k] - time[k - 1]) * a / (a - b)
    raise AssertionError(f"no crossing of {level:.3f} V after {after * 1e12:.1f} ps")


def held_edge(tmp_path, netlist: str, corner_name: str, cell: str, pin: str, pin_edge: str,
              output: str, out_edge: str, transition_ps: float, load_fF: float,
              states: list[tuple[dict, dict]]) -> list[tuple[float, float]]:
    """Delay and 20-80% slew in ps of each held state's copy, one ngspice run."""
    corner = runner.corners()[corner_name]
    vdd = corner.vdd
    ramp = transition_ps / 0.6
    stop = START_PS + ramp + AFTER_PS
    lines = [f"* {cell} {corner_name}: {pin} {pin_edge} -> {output} {out_edge} from the "
             f"operating point",
             f".lib {runner.MODELS} {corner.section}", f".include {netlist}",
             f".temp {corner.temp:g}", f"Vvdd vdd 0 {vdd:g}"]
    saves = []
    for k, (inputs, stored) in enumerate(states):
        nets = {}
        for name, level in inputs.items():
            net = nets[name] = f"{name.lower()}{k}"
            if name == pin:
                new = 1 - level
                lines.append(f"V{net} {net} 0 PWL(0 {level * vdd:g} {START_PS:g}p {level * vdd:g} "
                             f"{START_PS + ramp:.4f}p {new * vdd:g})")
            else:
                lines.append(f"V{net} {net} 0 {level * vdd:g}")
        for name in stored:
            nets[name] = f"{name.lower()}{k}"
            lines.append(f"C{name.lower()}{k} {nets[name]} 0 {load_fF:g}f")
        ports = [p for p in cells.get(cell).PORTS if p not in ("VDD", "VSS")]
        assert sorted(ports) == sorted(nets), f"{cell}: ports {ports}"
        lines.append(f"X{k} {' '.join(nets[p] for p in ports)} vdd 0 {cell}")
        for name, level in stored.items():
            lines.append(f".nodeset v({nets[name]})={level * vdd:g} "
                         f"v(x{k}.{INVERSE[cell][name]})={(1 - level) * vdd:g}")
        saves.append(f"v({nets[pin]})")
        saves.append(f"v({nets[output]})")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              f"save {' '.join(saves)}", f"tran {STEP_PS:g}p {stop:.0f}p 0 {STEP_PS:g}p",
              f"wrdata edge.data {' '.join(saves)}", ".endc", ".end"]
    folder = runner.prepare(tmp_path / "run", runner.kit_files())
    runner.run(folder, "edge", "\n".join(lines) + "\n", ["edge.data"])
    data = measure.read_tran(folder / "edge.data", saves, float(f"{stop:.0f}") * 1e-12)
    time = data["time"]

    found = []
    for k, (inputs, stored) in enumerate(states):
        wave = data[saves[2 * k + 1]]
        old = stored[output]
        start = [v for t, v in zip(time, wave) if t <= START_PS * 1e-12]
        assert abs(start[-1] - old * vdd) < 0.1 * vdd, (
            f"copy {k}: {output} at {start[-1]:.3f} V before the edge, not at its old rail")
        assert abs(wave[-1] - (1 - old) * vdd) < 0.1 * vdd, (
            f"copy {k}: {output} ends at {wave[-1]:.3f} V, not at its new rail")
        middle = (START_PS + ramp / 2) * 1e-12
        low, high = (0.2, 0.8) if out_edge == "rise" else (0.8, 0.2)
        delay = crossing(time, wave, 0.5 * vdd, START_PS * 1e-12) - middle
        slew = (crossing(time, wave, high * vdd, START_PS * 1e-12)
                - crossing(time, wave, low * vdd, START_PS * 1e-12))
        found.append((delay * 1e12, slew * 1e12))
    return found


# ----------------------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------------------
@pytest.mark.parametrize("corner, cell, pin, pin_edge, output, out_edge, table, transition, "
                         "load, states", POINTS,
                         ids=[f"{p[0]}-{p[1]}-{p[2]}-{p[6]}" for p in POINTS])
def test_data_arc_is_no_faster_than_from_the_held_state(
        tmp_path, capsys, corner, cell, pin, pin_edge, output, out_edge, table, transition,
        load, states):
    # The stack nodes of a held state drift for about 100 ns, so the edge from the operating
    # point is slower than one period after the setup vectors: the Liberty must state it.
    netlist = extracted(tmp_path, cell)
    figures = held_edge(tmp_path, netlist, corner, cell, pin, pin_edge, output, out_edge,
                        transition, load, states)
    delay, slew = max(figures)                    # the slowest side state, as Liberty states
    bench = slew if table.endswith("transition") else delay
    stated = committed_ps(corner, cell, pin, output, table, transition, load)
    with capsys.disabled():
        print(f"\n{corner} {cell} {pin}->{output} {table} at {transition:g} ps, {load:g} fF: "
              f"bench from the operating point {bench:.2f} ps, lib/ {stated:.2f} ps "
              f"({(stated / bench - 1) * 100:+.2f}%)")
    assert (1 - BELOW) * bench <= stated <= (1 + ABOVE) * bench, (
        f"{table} {stated:.2f} ps in lib/uvring_{corner}.lib, {bench:.2f} ps from the "
        f"operating point")


def test_crossing_reads_between_samples_and_fails_without_one():
    time = [0.0, 1e-12, 2e-12, 3e-12]
    assert crossing(time, [0.0, 0.2, 0.8, 1.0], 0.5, 0.0) == pytest.approx(1.5e-12)
    assert crossing(time, [1.0, 0.8, 0.2, 0.0], 0.5, 0.0) == pytest.approx(1.5e-12)
    with pytest.raises(AssertionError, match="no crossing"):
        crossing(time, [0.0, 0.1, 0.2, 0.3], 0.5, 0.0)
