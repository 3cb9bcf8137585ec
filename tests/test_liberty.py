# ----------------------------------------------------------------------------------------
# test_liberty.py  Liberty writer, its refusals and the Liberty reader
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import json
import math
import shutil
import subprocess
import sys
from dataclasses import replace
from types import SimpleNamespace

import pytest

from conftest import REPO
from uvring import cells, liberty
from uvring.charz.arcs import FUNCTIONS
from uvring.liberty import LibertyError

CASES = REPO / "tests" / "cases" / "liberty"


@pytest.fixture
def charz(tmp_path):
    """A measurement folder holding the hand-made cases of the three cells at tt."""
    folder = tmp_path / "charz"
    folder.mkdir()
    for name in cells.NAMES:
        shutil.copy(CASES / f"{name}_tt.json", folder)
    return folder


def edit(folder, name, change):
    path = folder / f"{name}_tt.json"
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def write(folder):
    return liberty.write_library("tt", folder)


def arc(data, pin, out_edge):
    return next(a for a in data["arcs"] if a["pin"] == pin and a["output_edge"] == out_edge)


def timing(library, cell, pin, kind, when=""):
    groups = [t for t in library.find("cell", cell)[0].find("pin", "Q")[0].find("timing")
              if t.simple["related_pin"] == pin and t.simple["timing_type"] == kind
              and t.simple.get("when", "") == when]
    assert len(groups) == 1, (cell, pin, kind, when)
    return groups[0]


# ----------------------------------------------------------------------------------------
# The library
# ----------------------------------------------------------------------------------------
def test_library_of_the_three_cells(charz):
    library = liberty.parse(write(charz))
    assert library.args == ["uvring_tt"]
    assert library.simple["time_unit"] == "1ns"
    assert library.simple["nom_voltage"] == "1.2"
    assert library.complex["capacitive_load_unit"] == [["1", "pf"]]
    assert [c.args[0] for c in library.groups if c.kind == "cell"] == cells.NAMES

    c2r = library.find("cell", "uv_c2r_1")[0]
    assert c2r.simple["area"] == "16.3296"
    assert c2r.find("pin", "IQ")[0].simple == {"direction": "internal", "internal_node": "IQ"}
    assert c2r.find("pin", "Q")[0].simple["function"] == "IQ"
    assert len(c2r.find("leakage_power")) == 10
    assert "H H H : - : H" in c2r.find("statetable")[0].simple["table"]
    clear = timing(library, "uv_c2r_1", "RESET_B", "clear")
    assert clear.simple["timing_sense"] == "positive_unate"
    assert clear.find("cell_fall") and not clear.find("cell_rise")
    release = timing(library, "uv_c2r_1", "RESET_B", "combinational", "A&B")
    assert release.find("cell_rise") and not release.find("cell_fall")
    assert timing(library, "uv_c2s_1", "SET", "combinational", "!A&!B").find("cell_fall")

    # the three-input cells: every arc of the two-input ones, with C
    for cell, pin, forcing, release, when, storing in (
            ("uv_c3r_1", "RESET_B", "clear", "cell_rise", "A&B&C", "falling"),
            ("uv_c3s_1", "SET", "preset", "cell_fall", "!A&!B&!C", "rising")):
        c3 = library.find("cell", cell)[0]
        assert c3.simple["area"] == "19.9584"
        assert len(c3.find("leakage_power")) == 22
        assert timing(library, cell, pin, forcing)
        assert timing(library, cell, pin, "combinational", when).find(release)
        for data in ("A", "B", "C"):
            assert timing(library, cell, data, "combinational")
        kinds = sorted((t.simple["timing_type"], t.simple["related_pin"])
                       for t in c3.find("pin", pin)[0].find("timing"))
        assert kinds == [("min_pulse_width", pin)] + [
            (k, d) for k in (f"recovery_{storing}", f"removal_{storing}") for d in "ABC"], kinds
    kinds = sorted(t.simple["timing_type"] for t in c2r.find("pin", "RESET_B")[0].find("timing"))
    assert kinds == ["min_pulse_width"] + ["recovery_falling"] * 2 + ["removal_falling"] * 2
    width = c2r.find("pin", "RESET_B")[0].find("timing")[-1]
    assert width.find("fall_constraint")[0].complex["values"] == [["0.16000"]]

    # 33 ps and 10 fF of the hand-made A rise arc: 80 + 0.5 * 33 + 4 * 10 ps
    rise = timing(library, "uv_c2r_1", "A", "combinational").find("cell_rise")[0]
    assert liberty.lookup(rise, 0.033, 0.010, "A rise") == pytest.approx(0.1365)


def test_command_names_a_missing_key(charz, tmp_path):
    edit(charz, "uv_c2s_1", lambda d: d.pop("input_energy"))
    out = tmp_path / "lib" / "uvring_tt.lib"
    run = subprocess.run([sys.executable, "-m", "uvring.liberty", "--corner", "tt", "--charz",
                          str(charz), "--out", str(out)], cwd=REPO, capture_output=True,
                         text=True, timeout=60)
    assert run.returncode == 1
    assert "uv_c2s_1_tt.json: no key 'input_energy'" in run.stderr
    assert not out.exists()


# ----------------------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------------------
def drop_load(data):
    data["grid"]["loads_fF"].pop()
    for a in data["arcs"]:
        a["points"] = [p for p in a["points"] if p["load_fF"] != 40.0]


def drop_point(data):
    arc(data, "B", "fall")["points"].pop(7)


@pytest.mark.parametrize("change, message", [
    (drop_load, "grid is 3 x 4"),
    (drop_point, "14 points do not fill the 3 x 5 grid"),
])
def test_table_not_3_by_5(charz, change, message):
    edit(charz, "uv_c2_1", change)
    with pytest.raises(LibertyError, match=message):
        write(charz)


@pytest.mark.parametrize("value, message", [
    (float("nan"), "is not finite"),
    (-0.1, "must be positive"),
])
def test_bad_delay(charz, value, message):
    edit(charz, "uv_c2_1", lambda d: arc(d, "A", "fall")["points"][3].update(delay_ps=value))
    with pytest.raises(LibertyError, match=f"delay_ps: .*{message}"):
        write(charz)


def test_missing_data_arc(charz):
    edit(charz, "uv_c2_1", lambda d: d["arcs"].remove(arc(d, "B", "rise")))
    with pytest.raises(LibertyError, match="arc B rise -> Q rise"):
        write(charz)


def test_cut_measurement_file(charz):
    path = charz / "uv_c2r_1_tt.json"
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    with pytest.raises(LibertyError, match="uv_c2r_1_tt.json: not valid JSON"):
        write(charz)


def test_missing_key(charz):
    edit(charz, "uv_c2_1", lambda d: d.pop("capacitance"))
    with pytest.raises(LibertyError, match="no key 'capacitance'"):
        write(charz)


@pytest.mark.parametrize("cell, pin", [("uv_c2r_1", "RESET_B"), ("uv_c2s_1", "SET"),
                                       ("uv_c3r_1", "RESET_B"), ("uv_c3s_1", "SET")])
@pytest.mark.parametrize("kind", ["recovery", "removal", "min_pulse_width"])
def test_reset_and_set_need_constraints(charz, cell, pin, kind):
    edit(charz, cell, lambda d: d.update(
        constraints=[c for c in d["constraints"] if not (c["kind"] == kind and c["related_pin"]
                                                         in ("B", pin))]))
    with pytest.raises(LibertyError, match=f"no {kind} of {pin}"):
        write(charz)


@pytest.mark.parametrize("cell, pin, edge", [("uv_c2r_1", "RESET_B", "rise"),
                                             ("uv_c2s_1", "SET", "fall"),
                                             ("uv_c3r_1", "RESET_B", "rise"),
                                             ("uv_c3s_1", "SET", "fall")])
def test_reset_and_set_need_release(charz, cell, pin, edge):
    edit(charz, cell, lambda d: d["arcs"].remove(arc(d, pin, edge)))
    with pytest.raises(LibertyError, match=f"arc {pin} {edge} -> Q {edge} \\(combinational\\) "
                                           f"is missing"):
        write(charz)


# ----------------------------------------------------------------------------------------
# Slowest side state
# ----------------------------------------------------------------------------------------
@pytest.mark.parametrize("slow_first", [True, False])
def test_slower_side_state_in_table(charz, slow_first):
    def two_states(data):
        clear = arc(data, "RESET_B", "fall")
        states = list(clear["by_side_state"])[:2]
        clear["side_states"] = clear["side_states"][:2]
        fast = [dict(p, delay_ps=100.0, slew_ps=40.0) for p in clear["by_side_state"][states[0]]]
        slow = [dict(p, delay_ps=130.0, slew_ps=30.0) for p in clear["by_side_state"][states[1]]]
        pair = [(states[1], slow), (states[0], fast)] if slow_first else \
            [(states[0], fast), (states[1], slow)]
        clear["by_side_state"] = dict(pair)
    edit(charz, "uv_c2r_1", two_states)
    clear = timing(liberty.parse(write(charz)), "uv_c2r_1", "RESET_B", "clear")
    assert liberty.lookup(clear.find("cell_fall")[0], 0.033, 0.01, "x") == pytest.approx(0.130)
    # the slew of the same side state, not the larger slew
    assert liberty.lookup(clear.find("fall_transition")[0], 0.033, 0.01, "x") == pytest.approx(0.030)


def test_side_state_without_figures(charz):
    edit(charz, "uv_c2s_1", lambda d: arc(d, "SET", "rise")["by_side_state"].popitem())
    with pytest.raises(LibertyError, match="do not match the side states"):
        write(charz)


# ----------------------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------------------
def test_reader_interpolates_and_refuses_outside():
    library = liberty.read_library(CASES / "reader.lib")
    rise = timing(library, "uv_c2r_1", "A", "combinational").find("cell_rise")[0]
    assert liberty.lookup(rise, 0.033, 0.01, "x") == pytest.approx(0.220)
    assert liberty.lookup(rise, 0.02475, 0.0075, "x") == pytest.approx(0.165)
    assert liberty.lookup(rise, 0.066, 0.04, "x") == pytest.approx(0.340)
    with pytest.raises(LibertyError, match="outside the index"):
        liberty.lookup(rise, 0.0661, 0.04, "x")
    with pytest.raises(LibertyError, match="outside the index"):
        liberty.lookup(rise, 0.033, 0.0024, "x")


def test_lookup_on_a_known_plane():
    table = liberty.Group("cell_rise", ["plane"], complex={
        "index_1": [["0.0, 1.0"]],
        "index_2": [["0.0, 1.0"]],
        "values":  [["1.0, 3.0", "5.0, 7.0"]],        # 1 + 4 x + 2 y on the unit square
    })
    assert abs(liberty.lookup(table, 0.25, 0.5, "plane") - 3.0) < 1e-12


@pytest.mark.parametrize("cut, message", [
    (40, r"unreadable text at line 53 \(truncated or garbled\)"),     # inside a string
    (8, r"ends early at line 55, inside library reader, cell uv_c2r_1, pin Q \(truncated\)"),
])
def test_reader_refuses_truncated_text(cut, message):
    text = (CASES / "reader.lib").read_text()
    with pytest.raises(LibertyError, match=message):
        liberty.parse(text[:len(text) - cut], "cut")


@pytest.mark.parametrize("end, message", [
    ('index_1 ("0.0165, 0.033, 0.066");',
     "cut: ends early at line 20, inside library reader, cell uv_c2r_1, pin Q, timing, "
     "cell_rise delay_3x5 (truncated)"),
    ("area :", "cut: ends early at line 10, inside library reader, cell uv_c2r_1 (truncated)"),
    ("/* no end", "cut: the comment at line 11 is not closed (truncated or garbled)"),
])
def test_reader_names_where_a_cut_cell_ends(end, message):
    text = (CASES / "reader.lib").read_text()
    if end.startswith("/*"):
        lines = text.splitlines(keepends=True)
        cut = "".join(lines[:10]) + end
    else:
        cut = text[:text.index(end) + len(end)]
    with pytest.raises(LibertyError) as caught:
        liberty.parse(cut, "cut")
    assert str(caught.value) == message


def test_model_delays_of_each_group():
    delays = liberty.model_delays(liberty.read_library(CASES / "reader.lib"), "uv_c2r_1")
    got = [(d.pin, d.kind, d.when, d.rise_ns, d.fall_ns) for d in delays]
    assert [g[:3] for g in got] == [("A", "combinational", ""), ("RESET_B", "clear", ""),
                                    ("RESET_B", "combinational", "A&B")]
    assert got[0][3:] == pytest.approx((0.220, 0.221))
    assert got[1][3] is None and math.isclose(got[1][4], 0.6)
    assert math.isclose(got[2][3], 0.4) and got[2][4] is None


# ----------------------------------------------------------------------------------------
# Two outputs
# ----------------------------------------------------------------------------------------
REGISTER_PINS = ["DT", "DF", "EN", "RESET_B", "QT", "QF"]


def register_module(pins=REGISTER_PINS):
    """The cell module's part that the writer reads, so that these tests do not follow the
    drawn cell's sites."""
    return SimpleNamespace(NAME="uv_drreg_r_1", FUNCTION="DRREG_R", SITES=19,
                           PORTS=pins + ["VDD", "VSS"],
                           DIRECTIONS={**{p: "I" for p in pins[:4]}, **{p: "O" for p in pins[4:]},
                                       "VDD": "B", "VSS": "B"})


@pytest.fixture
def register(tmp_path, monkeypatch):
    """A measurement folder holding the hand-made case of uv_drreg_r_1 at tt."""
    folder = tmp_path / "register"
    folder.mkdir()
    shutil.copy(CASES / "uv_drreg_r_1_tt.json", folder)
    real = cells.get
    module = register_module()
    monkeypatch.setattr(cells, "get", lambda name: module if name == "uv_drreg_r_1" else real(name))
    return folder


def write_register(folder):
    return liberty.write_library("tt", folder, names=["uv_drreg_r_1"])


def register_timing(library, output, pin, kind, when=""):
    groups = [t for t in library.find("cell", "uv_drreg_r_1")[0].find("pin", output)[0].find("timing")
              if t.simple["related_pin"] == pin and t.simple["timing_type"] == kind
              and t.simple.get("when", "") == when]
    assert len(groups) == 1, (output, pin, kind, when)
    return groups[0]


def test_library_of_a_two_output_cell(register):
    library = liberty.parse(write_register(register))
    cell = library.find("cell", "uv_drreg_r_1")[0]
    assert cell.simple["area"] == "34.4736"
    table = cell.find("statetable")[0]
    assert table.args == ["DT DF EN RESET_B", "IQT IQF"]
    assert "H L H H : - - : H N" in table.simple["table"]
    rows = [row.split(":")[0].split() for row in table.simple["table"].split(",")]
    assert len(rows) == 12 and ["H", "H"] not in [row[:2] for row in rows]    # DT = DF = 1
    for output in ("QT", "QF"):
        node = f"I{output}"
        assert cell.find("pin", node)[0].simple == {"direction": "internal", "internal_node": node}
        pin = cell.find("pin", output)[0]
        assert pin.simple["direction"] == "output" and pin.simple["function"] == node
        data = "DT" if output == "QT" else "DF"
        for related, kind, when in ((data, "combinational", ""), ("EN", "combinational", ""),
                                    ("RESET_B", "clear", "")):
            group = register_timing(library, output, related, kind, when)
            assert group.simple["timing_sense"] == "positive_unate"
        release = "DT&!DF&EN" if output == "QT" else "!DT&DF&EN"
        assert register_timing(library, output, "RESET_B", "combinational", release).find("cell_rise")
        assert sorted(g.simple["related_pin"] for g in pin.find("internal_power")) == \
            sorted([data, "EN", "RESET_B"])
    # leakage in every legal input and stored state, naming both outputs
    whens = [g.simple["when"] for g in cell.find("leakage_power")]
    assert len(whens) == 19 and "!DT&!DF&EN&RESET_B&QT&QF" in whens
    assert all("QT" in w and "QF" in w and not ("&DT&" in f"&{w}&" and "&DF&" in f"&{w}&")
               for w in whens)
    kinds = sorted((t.simple["timing_type"], t.simple["related_pin"])
                   for t in cell.find("pin", "RESET_B")[0].find("timing"))
    assert kinds == [("min_pulse_width", "RESET_B")] + [
        (k, p) for k in ("recovery_falling", "removal_falling") for p in ("DF", "DT", "EN")]
    # 33 ps and 10 fF of the hand-made EN rise -> QF rise arc: 100 + 0.5 * 33 + 4 * 10 ps
    rise = register_timing(library, "QF", "EN", "combinational").find("cell_rise")[0]
    assert liberty.lookup(rise, 0.033, 0.010, "EN rise") == pytest.approx(0.1565)


@pytest.mark.parametrize("slow_first", [True, False])
def test_two_output_energy_from_the_slowest_still_side_state(register, slow_first):
    # EN fall -> QT fall: the side state where QF falls too is made the slowest; its delay is
    # kept, its energy (QF's edge included) is not
    def moving_slowest(data):
        record = next(a for a in data["arcs"] if a["pin"] == "EN" and a["output"] == "QT"
                      and a["pin_edge"] == "fall")
        moving = next(k for k, v in record["other_outputs"].items() if v["QF"] == [1, 0])
        still = [k for k in record["by_side_state"] if k != moving]
        points = {k: [dict(p, delay_ps=p["delay_ps"] + (50.0 if k == moving else 0.0),
                           energy_fJ=30.0 if k == moving else (4.0 if k == still[0] else 6.0))
                      for p in record["by_side_state"][k]] for k in record["by_side_state"]}
        # the second still side state is the slower of the two
        points[still[1]] = [dict(p, delay_ps=p["delay_ps"] + 10.0) for p in points[still[1]]]
        order = list(points) if slow_first else list(points)[::-1]
        record["by_side_state"] = {k: points[k] for k in order}
    edit_register(register, moving_slowest)
    library = liberty.parse(write_register(register))
    group = register_timing(library, "QT", "EN", "combinational")
    fall = group.find("cell_fall")[0]
    # 100 + 2 ps (the second side state) + 50 ps + 0.5 * 33 + 4 * 10 ps
    assert liberty.lookup(fall, 0.033, 0.010, "EN fall") == pytest.approx(0.2085)
    power = next(g for g in library.find("cell", "uv_drreg_r_1")[0].find("pin", "QT")[0]
                 .find("internal_power") if g.simple["related_pin"] == "EN")
    assert liberty.lookup(power.find("fall_power")[0], 0.033, 0.010, "x") == pytest.approx(0.006)


def edit_register(folder, change):
    path = folder / "uv_drreg_r_1_tt.json"
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def test_missing_rail_arc(register):
    edit_register(register, lambda d: d["arcs"].remove(next(
        a for a in d["arcs"] if a["pin"] == "DF" and a["output_edge"] == "rise")))
    with pytest.raises(LibertyError, match=r"arc DF rise -> QF rise \(combinational\) is missing"):
        write_register(register)


def test_an_arc_of_the_wrong_output_is_refused(register):
    def to_qt(data):
        arc = next(a for a in data["arcs"] if a["pin"] == "DF" and a["output_edge"] == "rise")
        arc["output"] = "QT"
    edit_register(register, to_qt)
    with pytest.raises(LibertyError, match="arc DF rise -> QF rise .* is missing"):
        write_register(register)


def test_illegal_input_state_as_leakage_when(register):
    def add_illegal(data):
        data["static_power"].append({"inputs": {"DT": 1, "DF": 1, "EN": 1, "RESET_B": 1},
                                     "QT": 1, "QF": 1, "vdd_pW": 100.0, "all_pW": 120.0})
    edit_register(register, add_illegal)
    with pytest.raises(LibertyError, match="input state DT=1 DF=1 EN=1 RESET_B=1 is not legal "
                                           "for DRREG_R"):
        write_register(register)


def test_leakage_lacking_a_stored_state(register):
    edit_register(register, lambda d: d["static_power"].remove(next(
        s for s in d["static_power"] if s["QT"] == 1 and s["QF"] == 1)))
    with pytest.raises(LibertyError, match="static_power lacks .* QT=1 QF=1"):
        write_register(register)


@pytest.mark.parametrize("pins, message", [
    (["DT", "DF", "EN", "SET", "QT", "QF"], "input pins DT DF EN SET disagree with the "
                                            "statetable inputs DT DF EN RESET_B"),
    (["DT", "DF", "EN", "RESET_B", "QF", "QT"], "output pins QF QT disagree with the "
                                                "statetable nodes IQT IQF"),
])
def test_cell_pins_that_disagree_with_the_statetable(register, monkeypatch, pins, message):
    module = register_module(pins)
    real = liberty.cells.get
    monkeypatch.setattr(cells, "get", lambda name: module if name == "uv_drreg_r_1" else real(name))
    with pytest.raises(LibertyError, match=message):
        write_register(register)


@pytest.mark.parametrize("nodes, rows, message", [
    (["IQT"], ["L L L L : - - : L L"], r"gives \[4, 2, 2\] values, and the statetable names the "
                                      r"inputs DT DF EN RESET_B and the nodes IQT"),
    (["IQT", "IQF"], ["L L L : - - : L L"], r"gives \[3, 2, 2\] values"),
    (["IQT", "IQF"], ["L L L L : - - : L"], r"gives \[4, 2, 1\] values"),
    (["IQT", "IQF"], ["L L L Q : - - : L L"], "holds a value other than"),
])
def test_statetable_whose_inputs_and_nodes_disagree(nodes, rows, message):
    with pytest.raises(LibertyError, match=message):
        liberty.statetable_text(["DT", "DF", "EN", "RESET_B"], nodes, rows)


def test_next_state_of_the_wrong_width_fails():
    register = FUNCTIONS["DRREG_R"]
    narrow = replace(register, next_state=lambda q, **inputs: register.next_state(q, **inputs)[0])
    with pytest.raises(LibertyError, match="is no state of the nodes IQT IQF"):
        liberty.statetable(narrow)


@pytest.mark.parametrize("change, message", [
    (lambda arc: arc.pop("other_outputs"), "no key 'other_outputs'"),
    (lambda arc: arc["other_outputs"].popitem(), "other_outputs do not match the side states"),
    (lambda arc: arc["other_outputs"].update(
        {k: {"QF": [1]} for k in arc["other_outputs"]}), "other outputs .* are garbled"),
])
def test_missing_or_garbled_other_outputs(register, change, message):
    edit_register(register, lambda d: change(next(
        a for a in d["arcs"] if a["pin"] == "EN" and a["output"] == "QT" and a["pin_edge"] == "fall")))
    with pytest.raises(LibertyError, match=message):
        write_register(register)


def test_every_side_state_moving_the_other_output_fails(register):
    def all_moving(data):
        arc = next(a for a in data["arcs"] if a["pin"] == "EN" and a["output"] == "QT"
                   and a["pin_edge"] == "fall")
        arc["other_outputs"] = {k: {"QF": [1, 0]} for k in arc["other_outputs"]}
    edit_register(register, all_moving)
    with pytest.raises(LibertyError, match="every side state moves another output"):
        write_register(register)


@pytest.mark.parametrize("q, message", [
    (1, "q 1 is not a level of each of QT QF"),
    ({"QT": 0}, "is not a level of each of QT QF"),
    ({"QT": 0, "QF": 2}, "is not a level of each of QT QF"),
])
def test_input_energy_with_a_garbled_stored_state(register, q, message):
    edit_register(register, lambda d: d["input_energy"][0].update(q=q))
    with pytest.raises(LibertyError, match=message):
        write_register(register)
