# ----------------------------------------------------------------------------------------
# test_liberty.py  Liberty writer, its refusals and the Liberty reader
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import json
import math
import shutil
import subprocess
import sys

import pytest

from conftest import REPO
from uvring import cells, liberty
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


@pytest.mark.parametrize("cell, pin", [("uv_c2r_1", "RESET_B"), ("uv_c2s_1", "SET")])
@pytest.mark.parametrize("kind", ["recovery", "removal", "min_pulse_width"])
def test_reset_and_set_need_constraints(charz, cell, pin, kind):
    edit(charz, cell, lambda d: d.update(
        constraints=[c for c in d["constraints"] if not (c["kind"] == kind and c["related_pin"]
                                                         in ("B", pin))]))
    with pytest.raises(LibertyError, match=f"no {kind} of {pin}"):
        write(charz)


@pytest.mark.parametrize("cell, pin, edge", [("uv_c2r_1", "RESET_B", "rise"),
                                             ("uv_c2s_1", "SET", "fall")])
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
    (40, r"unreadable text .* \(truncated or garbled\)"),     # inside a string
    (8, r"group \w+ is not closed \(truncated\)"),            # after a whole group
])
def test_reader_refuses_truncated_text(cut, message):
    text = (CASES / "reader.lib").read_text()
    with pytest.raises(LibertyError, match=message):
        liberty.parse(text[:len(text) - cut], "cut")


def test_model_delays_of_each_group():
    delays = liberty.model_delays(liberty.read_library(CASES / "reader.lib"), "uv_c2r_1")
    got = [(d.pin, d.kind, d.when, d.rise_ns, d.fall_ns) for d in delays]
    assert [g[:3] for g in got] == [("A", "combinational", ""), ("RESET_B", "clear", ""),
                                    ("RESET_B", "combinational", "A&B")]
    assert got[0][3:] == pytest.approx((0.220, 0.221))
    assert got[1][3] is None and math.isclose(got[1][4], 0.6)
    assert math.isclose(got[2][3], 0.4) and got[2][4] is None
