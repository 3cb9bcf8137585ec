# ----------------------------------------------------------------------------------------
# test_charz_command.py  The charz command on extracted cells at one point
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import json
import math
import os
import subprocess
import sys

from types import SimpleNamespace

import pytest
from conftest import REPO

from uvring import cells, cli, kit
from uvring.charz import characterise_all

# The project's files that `signoff extract` reads, linked into a scratch project so that the
# extraction writes nothing under the repository's build/.
LINKED = ("signoff", "cdl", "lef", "verilog", "tests")


def extracted(tmp_path, cell: str = "uv_c2_1") -> str:
    project = tmp_path / "project"
    project.mkdir()
    for name in LINKED:
        (project / name).symlink_to(REPO / name)
    env = dict(os.environ, PYTHONPATH=str(REPO))
    views = subprocess.run([sys.executable, "-m", "uvring", "views", cell, "--build", "build"],
                           cwd=project, env=env, capture_output=True, text=True, timeout=120)
    assert views.returncode == 0, views.stderr
    extract = subprocess.run(["signoff", "extract", "signoff/uvring.toml", cell,
                              "--out", "build/extract_log"],
                             cwd=project, capture_output=True, text=True, timeout=300)
    assert extract.returncode == 0, extract.stdout + extract.stderr
    netlist = project / "build" / "extracted" / f"{cell}.spice"
    assert netlist.is_file()
    return str(netlist)


def test_charz_uv_c2_1_at_one_point(tmp_path, uvring_cli):
    netlist = extracted(tmp_path)
    out = tmp_path / "out"
    run = uvring_cli("charz", "uv_c2_1", "--corner", "tt", "--netlist", netlist,
                     "--transitions", "33", "--loads", "10", "--jobs", "2", "--build", str(out),
                     timeout_s=300)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert sum("->" in line for line in lines) == 4
    assert "wall" in lines[-1]

    result = json.loads((out / "charz" / "uv_c2_1_tt.json").read_text())
    assert result["cell"] == "uv_c2_1" and result["netlist"] == netlist
    assert result["corner"] == {"name": "tt", "process": "tt", "vdd_V": 1.2, "temp_C": 25.0,
                                "models": "cornerMOSlv.lib mos_tt"}
    assert result["grid"] == {"transitions_ps": [33.0], "loads_fF": [10.0]}
    assert result["time_step_ps"] > 0
    arcs = {(a["pin"], a["pin_edge"]): a for a in result["arcs"]}
    assert sorted(arcs) == [("A", "fall"), ("A", "rise"), ("B", "fall"), ("B", "rise")]
    for (pin, edge), arc in arcs.items():
        assert arc["output"] == "Q" and arc["output_edge"] == edge
        (point,) = arc["points"]
        for key in ("delay_ps", "slew_ps", "energy_fJ"):
            assert math.isfinite(point[key]), (pin, edge, key)
        assert point["delay_ps"] > 0 and point["slew_ps"] > 0
    assert len(result["static_power"]) == 6
    for state in result["static_power"]:
        assert 0 < state["vdd_pW"] <= state["all_pW"]


def test_charz_uv_c2r_1_pins_and_constraints(tmp_path, uvring_cli):
    netlist = extracted(tmp_path, "uv_c2r_1")
    out = tmp_path / "out"
    run = uvring_cli("charz", "uv_c2r_1", "--corner", "tt", "--netlist", netlist,
                     "--transitions", "33", "--loads", "2.5", "--jobs", "2", "--build", str(out),
                     "--parts", "pins,constraints", timeout_s=300)
    assert run.returncode == 0, run.stderr
    assert "wall" in run.stdout.splitlines()[-1]
    result = json.loads((out / "charz" / "uv_c2r_1_tt.json").read_text())
    assert result["parts"] == ["pins", "constraints"] and "arcs" not in result

    # pin capacitance: a few fF on every input, in a state that the function holds still
    assert sorted(result["capacitance"]) == ["A", "B", "RESET_B"]
    for pin, record in result["capacitance"].items():
        assert 0.5 < record["rise_fF"] < 10 and 0.5 < record["fall_fF"] < 10, pin
        state = record["state"]
        assert set(state) == {"A", "B", "RESET_B", "Q"} - {pin}

    # input energy: both edges of every input from every still state, at the grid's transitions
    edges = {(e["pin"], e["pin_edge"]) for e in result["input_energy"]}
    assert edges == {(p, e) for p in ("A", "B", "RESET_B") for e in ("rise", "fall")}
    for entry in result["input_energy"]:
        (point,) = entry["points"]
        assert point["transition_ps"] == 33.0 and math.isfinite(point["energy_fJ"])
        assert entry["load_fF"] == 2.5 and entry["q"] in (0, 1)

    # recovery and removal against each data pin's falling edge, and the reset pulse
    kinds = sorted((c["kind"], c["related_pin"]) for c in result["constraints"])
    assert kinds == [("min_pulse_width", "RESET_B"), ("recovery", "A"), ("recovery", "B"),
                     ("removal", "A"), ("removal", "B")]
    for record in result["constraints"]:
        assert record["pin"] == "RESET_B" and record["pin_edge"] in ("rise", "fall")
        assert 0 < record["resolution_ps"] <= 1.0
        assert record["value_ps"] >= record["boundary_ps"] + record["resolution_ps"]
        if record["kind"] == "recovery":
            assert record["related_edge"] == "fall" and 20 < record["boundary_ps"] < 400
        if record["kind"] == "min_pulse_width":
            assert record["level"] == "low" and record["side"] in ({"A": 0, "B": 1}, {"A": 1, "B": 0})
    by = {(c["kind"], c["related_pin"]): c for c in result["constraints"]}
    for data in ("A", "B"):
        # each from its worse history: a short pulse leaves the reset's foot charged, so the
        # race after it ends sooner than after a long reset
        recovery, removal = by["recovery", data], by["removal", data]
        assert recovery["history"] == "held" and removal["history"] == "pulse"
        assert removal["pulse_ps"] == by["min_pulse_width", "RESET_B"]["value_ps"]
        assert removal["boundary_ps"] > -recovery["boundary_ps"]
        assert {e["history"] for e in removal["by_side"]} == {"held", "pulse"}


# The register bit's module as far as the command reads it, so that the test runs on the
# stand-in whether or not the drawn cell's module is there.
REGISTER = SimpleNamespace(FUNCTION="DRREG_R", PORTS=["DT", "DF", "EN", "RESET_B", "QT", "QF",
                                                      "VDD", "VSS"],
                           DIRECTIONS={"DT": "I", "DF": "I", "EN": "I", "RESET_B": "I",
                                       "QT": "O", "QF": "O", "VDD": "B", "VSS": "B"})


def test_charz_register_bit_on_a_stand_in_at_one_point(tmp_path, monkeypatch, capsys):
    # two extracted uv_c2r_1 sharing EN and RESET_B, with the register bit's ports
    rail = extracted(tmp_path, "uv_c2r_1")
    netlist = tmp_path / "uv_drreg_r_1.spice"
    netlist.write_text(f"* stand-in of uv_drreg_r_1\n.include {rail}\n"
                       ".subckt uv_drreg_r_1 DT DF EN RESET_B QT QF VDD VSS\n"
                       "X0 DT EN RESET_B QT VDD VSS uv_c2r_1\n"
                       "X1 DF EN RESET_B QF VDD VSS uv_c2r_1\n.ends uv_drreg_r_1\n")
    real = cells.get
    monkeypatch.setattr(cells, "NAMES", sorted(set(cells.NAMES) | {"uv_drreg_r_1"}))
    monkeypatch.setattr(cells, "get", lambda name: REGISTER if name == "uv_drreg_r_1" else real(name))
    out = tmp_path / "out"
    code = cli.main(["charz", "uv_drreg_r_1", "--corner", "tt", "--netlist", str(netlist),
                     "--transitions", "33", "--loads", "10", "--jobs", "2", "--build", str(out),
                     "--parts", "arcs,static"])
    assert code == 0, capsys.readouterr().err
    assert "wall" in capsys.readouterr().out.splitlines()[-1]
    result = json.loads((out / "charz" / "uv_drreg_r_1_tt.json").read_text())
    arcs = {(a["pin"], a["pin_edge"], a["output"]): a for a in result["arcs"]}
    assert sorted(arcs) == sorted(
        [(d, e, o) for d, o in (("DT", "QT"), ("DF", "QF"), ("EN", "QT"), ("EN", "QF"))
         for e in ("rise", "fall")] + [("RESET_B", e, o) for e in ("rise", "fall") for o in ("QT", "QF")])
    for key, arc in arcs.items():
        (point,) = arc["points"]
        assert 50 < point["delay_ps"] < 400 and 10 < point["slew_ps"] < 200, key
        assert math.isfinite(point["energy_fJ"]), key
        assert set(arc["other_outputs"]) == {arcs_label(s) for s in arc["side_states"]}
    # the rails are one circuit twice: each arc of QT is that of QF within 1 ps
    for pin, edge, output in arcs:
        if output == "QT":
            mirror = ("DF" if pin == "DT" else pin, edge, "QF")
            assert arcs[pin, edge, output]["points"][0]["delay_ps"] == pytest.approx(
                arcs[mirror]["points"][0]["delay_ps"], abs=1.0)
    assert len(result["static_power"]) == 19
    for state in result["static_power"]:
        assert state["QT"] in (0, 1) and state["QF"] in (0, 1)
        assert not (state["inputs"]["DT"] and state["inputs"]["DF"])
        assert 0 < state["vdd_pW"] <= state["all_pW"]


def arcs_label(side: dict) -> str:
    return " ".join(f"{pin}={level}" for pin, level in side.items())


def test_one_pool_for_two_cells_at_two_corners(tmp_path):
    stdcell = kit.pdk_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    lines = []
    results = characterise_all([("sg13g2_inv_1", "INV", stdcell), ("sg13g2_inv_2", "INV", stdcell)],
                               ["tt", "ss"], [33.0], [2.5], jobs=2, build=tmp_path,
                               echo=lines.append, parts=("static",))
    assert [(r["cell"], r["corner"]["name"]) for r in results] == [
        ("sg13g2_inv_1", "tt"), ("sg13g2_inv_1", "ss"), ("sg13g2_inv_2", "tt"), ("sg13g2_inv_2", "ss")]
    for result in results:
        path = tmp_path / "charz" / f"{result['cell']}_{result['corner']['name']}.json"
        assert json.loads(path.read_text())["static_power"] == result["static_power"]
        assert result["workers"] == 2 and result["ngspice_runs"] == 1
    # both workers' folders hold decks of both cells and corners, named apart
    decks = sorted(p.name for p in (tmp_path / "charz" / "run").glob("*/*.cir"))
    assert decks == sorted(f"sg13g2_inv_{d}_{c}_static.cir" for d in (1, 2) for c in ("tt", "ss"))
    assert lines[-1].startswith("charz: 2 cells at 2 corners, 4 jobs, 4 ngspice runs, wall")


@pytest.mark.parametrize("args, message", [
    (["uv_c2_1", "uv_c2r_1", "--corner", "tt", "--netlist", "x.spice"], "one cell"),
    (["uv_c2_1", "--corner", "tt,nocorner"], "no corner 'nocorner'"),
    (["uv_c2_1", "--corner", "tt,tt"], "corner tt named twice"),
    (["uv_c2_1", "uv_c2_1", "--corner", "tt"], "cell uv_c2_1 named twice"),
    (["uv_c2_1", "--corner", "tt", "--parts", "arcs,noparts"], "parts noparts unknown"),
    (["uv_c2_1", "nocell", "--corner", "tt"], "unknown cell 'nocell'"),
])
def test_command_refuses_before_any_run(tmp_path, uvring_cli, args, message):
    out = tmp_path / "out"
    run = uvring_cli("charz", *args, "--build", str(out))
    assert run.returncode != 0 and message in run.stderr, run.stderr
    assert not (out / "charz").exists()


def test_command_refuses_a_cell_whose_pins_are_not_its_functions(tmp_path, monkeypatch, capsys):
    real = cells.get
    swapped = SimpleNamespace(FUNCTION="DRREG_R", PORTS=["DT", "DF", "EN", "RESET_B", "QF", "QT",
                                                          "VDD", "VSS"],
                              DIRECTIONS={"DT": "I", "DF": "I", "EN": "I", "RESET_B": "I",
                                          "QF": "O", "QT": "O", "VDD": "B", "VSS": "B"})
    monkeypatch.setattr(cells, "NAMES", cells.NAMES + ["uv_swapped_1"])
    monkeypatch.setattr(cells, "get", lambda name: swapped if name == "uv_swapped_1" else real(name))
    out = tmp_path / "out"
    assert cli.main(["charz", "uv_swapped_1", "--corner", "tt", "--build", str(out)]) == 2
    assert ("uv_swapped_1: pins DT DF EN RESET_B QF QT are not those of DRREG_R "
            "(DT DF EN RESET_B QT QF)") in capsys.readouterr().err
    assert not (out / "charz").exists()
