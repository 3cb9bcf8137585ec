# ----------------------------------------------------------------------------------------
# test_charz_removal.py  Removal after a pulse of the least width
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import pytest
from conftest import REPO
from test_charz_command import extracted

from uvring import cells, liberty
from uvring.charz import measure, runner

RAMP_PS = 33.0 / 0.6          # 33 ps 20-80%, straight ramp
STEP_PS = 0.5
LOAD_FF = 2.5
PULSE_PS = 300.0              # 50% of the pulse's leading edge
SETTLE_PS = 1200.0

# cell, control pin, active level, data pin, its storing edge, inputs held, output and the
# level it must keep when the data edge meets removal
RACES = [
    ("uv_drreg_s_1", "SET", 1, "DF", 1, {"DT": 1, "EN": 0}, "QF", 1),
    ("uv_c2s_1", "SET", 1, "B", 1, {"A": 0}, "Q", 1),
    ("uv_drreg_r_1", "RESET_B", 0, "DF", 0, {"DT": 0, "EN": 1}, "QF", 0),
    ("uv_c2r_1", "RESET_B", 0, "B", 0, {"A": 1}, "Q", 0),
    ("uv_c3s_1", "SET", 1, "A", 1, {"B": 0, "C": 0}, "Q", 1),
    ("uv_c3r_1", "RESET_B", 0, "A", 0, {"B": 1, "C": 1}, "Q", 0),
]
CASES = [(corner, *race) for corner in ("tt", "ss") for race in RACES]

# The cases in which a separate bench found the forced level lost inside the removal window
# of the earlier long-hold Liberty: corner, cell, least pulse width and removal (ps).
EARLIER = [("tt", "uv_drreg_s_1", 77.0, -99.0), ("ss", "uv_c2s_1", 110.5, -156.3)]


def library(corner: str):
    return REPO / "lib" / f"uvring_{corner}.lib"


# ----------------------------------------------------------------------------------------
# Committed Liberty
# ----------------------------------------------------------------------------------------
def constraint_ps(cell_group, pin: str, related: str, timing_type: str, table: str) -> float:
    for group in cell_group.find("pin", pin):
        for arc in group.find("timing"):
            if (arc.simple.get("related_pin"), arc.simple.get("timing_type")) == (related,
                                                                                   timing_type):
                tables = arc.find(table)
                assert tables, f"no {table} of {timing_type} against {related}"
                return liberty.floats(tables[0].complex["values"][0][0], "lib/")[0] * 1e3
    raise AssertionError(f"no {timing_type} of {pin} against {related} in the committed Liberty")


def committed(corner: str, cell: str, pin: str, active: int, data: str,
              storing: int) -> tuple[float, float]:
    """Least pulse width of the pin at its active level and its removal against the data
    edge, in ps, read by the project's Liberty reader."""
    found = liberty.read_library(library(corner)).find("cell", cell)
    assert found, f"no cell {cell} in {library(corner)}"
    width = constraint_ps(found[0], pin, pin, "min_pulse_width",
                          "rise_constraint" if active else "fall_constraint")
    release = "fall_constraint" if active else "rise_constraint"
    edge = "rising" if storing else "falling"
    return width, constraint_ps(found[0], pin, data, f"removal_{edge}", release)


# ----------------------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------------------
def ramps(initial: int, edges: list[tuple[float, int]], vdd: float) -> str:
    points = [(0.0, initial)]
    for middle, level in edges:
        points += [(middle - RAMP_PS / 2, 1 - level), (middle + RAMP_PS / 2, level)]
    return "PWL(" + " ".join(f"{t:.4f}p {v * vdd:g}" for t, v in points) + ")"


def race_after_pulse(tmp_path, netlist: str, corner_name: str, cell: str, pin: str, active: int,
                     data: str, storing: int, held: dict, output: str, width: float,
                     offset: float) -> float:
    """The output's level at the end, after a pulse of the pin width ps wide and the data
    edge offset ps after the pulse's trailing edge (50% to 50%)."""
    corner = runner.corners()[corner_name]
    release = PULSE_PS + width
    stop = release + offset + SETTLE_PS
    sources = {pin: ramps(1 - active, [(PULSE_PS, active), (release, 1 - active)], corner.vdd),
               data: ramps(1 - storing, [(release + offset, storing)], corner.vdd)}
    sources.update({name: f"{level * corner.vdd:g}" for name, level in held.items()})
    ports = [port for port in cells.get(cell).PORTS if port not in ("VDD", "VSS")]
    outputs = [port for port in ports if cells.get(cell).DIRECTIONS[port] == "O"]
    lines = [f"* {cell} {corner_name}: {pin} pulse of {width:g} ps, {data} edge {offset:g} ps "
             f"after it",
             f".lib {runner.MODELS} {corner.section}", f".include {netlist}",
             f".temp {corner.temp:g}", f"Vvdd vdd 0 {corner.vdd:g}"]
    lines += [f"V{name.lower()} {name.lower()} 0 {source}" for name, source in sources.items()]
    lines += [f"X1 {' '.join(ports).lower()} vdd 0 {cell}"]
    lines += [f"C{name.lower()} {name.lower()} 0 {LOAD_FF:g}f" for name in outputs]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              f"save v({output.lower()})", f"tran {STEP_PS:g}p {stop:.0f}p 0 {STEP_PS:g}p",
              f"wrdata race.data v({output.lower()})", ".endc", ".end"]
    folder = runner.prepare(tmp_path / "run", runner.kit_files())
    runner.run(folder, "race", "\n".join(lines) + "\n", ["race.data"])
    wave = measure.read_tran(folder / "race.data", [f"v({output.lower()})"], float(f"{stop:.0f}") * 1e-12)
    return measure.value_at(wave["time"], wave[f"v({output.lower()})"], float(f"{stop:.0f}") * 1e-12)


# ----------------------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------------------
@pytest.mark.parametrize("corner, cell, pin, active, data, storing, held, output, kept", CASES)
def test_data_edge_at_removal_after_a_least_width_pulse_keeps_the_forced_state(
        tmp_path, corner, cell, pin, active, data, storing, held, output, kept):
    # The data edge comes as late after the pulse as the committed removal allows, so the
    # pin's forced level must still be stored.
    width, removal = committed(corner, cell, pin, active, data, storing)
    assert width > 0
    netlist = extracted(tmp_path, cell)
    level = race_after_pulse(tmp_path, netlist, corner, cell, pin, active, data, storing, held,
                             output, width, -removal)
    vdd = runner.corners()[corner].vdd
    assert measure.outcome(level, vdd) == kept, (
        f"{cell} {corner}: {pin} pulse of {width:g} ps, then {data} {-removal:g} ps after its "
        f"release (removal {removal:g} ps): {output} ends at {level:.3f} V, not {kept}")


@pytest.mark.parametrize("corner, cell, width, removal", EARLIER)
def test_long_hold_removal_of_the_earlier_library_fails_after_a_pulse(
        tmp_path, corner, cell, width, removal):
    """The removal values of the earlier Liberty (from a long-held pin) lose the forced state
    after a least-width pulse: the case that made removal follow the pulse."""
    _, pin, active, data, storing, held, output, kept = next(r for r in RACES if r[0] == cell)
    netlist = extracted(tmp_path, cell)
    level = race_after_pulse(tmp_path, netlist, corner, cell, pin, active, data, storing, held,
                             output, width, -removal)
    assert measure.outcome(level, runner.corners()[corner].vdd) != kept
