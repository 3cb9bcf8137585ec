# ----------------------------------------------------------------------------------------
# test_specify.py  Verilog path delays against the committed Liberty
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import math
import re
import shutil
import subprocess

import pytest

from conftest import REPO
from uvring import cells, liberty, verilog
from uvring.charz.arcs import FUNCTIONS

LIB = REPO / "lib" / "uvring_tt.lib"
CASES = REPO / "tests" / "cases" / "liberty"
TRANSITION_NS, LOAD_PF = 0.033, 0.010

# (A => Q) = (r, f);  (negedge RESET_B => (Q : 1'b0)) = f;  if (A & B) (posedge ...) = r;
PATH = re.compile(r"\s*(?:if\s*\((?P<cond>[^)]*)\)\s*)?\(\s*(?:(?P<edge>posedge|negedge)\s+)?"
                  r"(?P<pin>\w+)\s*=>\s*(?:\(\s*(?P<out>\w+)\s*:\s*1'b(?P<level>[01])\s*\)"
                  r"|(?P<plain>\w+))\s*\)\s*=\s*"
                  r"(?:\(\s*(?P<rise>[\d.]+)\s*,\s*(?P<fall>[\d.]+)\s*\)|(?P<one>[\d.]+))\s*;\s*$")


def outputs(cell: str) -> tuple[str, ...]:
    return FUNCTIONS[cells.get(cell).FUNCTION].outputs


@pytest.fixture(scope="module")
def library():
    if not LIB.is_file():
        pytest.fail(f"{LIB} does not exist: the model delays have no source")
    return liberty.read_library(LIB)


def entry(table) -> float:
    """The table's value at 33 ps and 10 fF, read at its grid point."""
    first, second, rows = liberty.table_grid(table, "entry")
    i = [k for k, x in enumerate(first) if math.isclose(x, TRANSITION_NS)]
    j = [k for k, x in enumerate(second) if math.isclose(x, LOAD_PF)]
    assert i and j, "33 ps or 10 fF is not a grid point of the table"
    return rows[i[0]][j[0]]


def specify_paths(cell: str) -> dict[tuple, tuple[float, ...]]:
    text = (REPO / "verilog" / f"{cell}.v").read_text()
    block = re.search(r"^\s*specify\s*$(.*?)^\s*endspecify\s*$", text, re.M | re.S)
    assert block, f"verilog/{cell}.v has no specify block"
    paths = {}
    for line in block.group(1).splitlines():
        if not line.strip() or line.strip().startswith("//"):
            continue
        m = PATH.fullmatch(line)
        assert m, f"verilog/{cell}.v: unparsed specify line {line.strip()!r}"
        cond = re.sub(r"\s+", "", m["cond"]) if m["cond"] else ""
        key = (m["out"] or m["plain"], m["pin"], m["edge"], m["level"], cond)
        assert key not in paths, f"verilog/{cell}.v: path {key} twice"
        paths[key] = (float(m["rise"]), float(m["fall"])) if m["rise"] else (float(m["one"]),)
    return paths


def liberty_paths(library, cell: str) -> dict[tuple, tuple[float, ...]]:
    found = library.find("cell", cell)
    assert found, f"{cell} is not in {LIB}"
    paths = {}
    for out in outputs(cell):
        for t in found[0].find("pin", out)[0].find("timing"):
            pin, kind = t.simple["related_pin"], t.simple["timing_type"]
            when = t.simple.get("when", "")
            rise, fall = t.find("cell_rise"), t.find("cell_fall")
            if kind == "combinational" and not when:
                assert rise and fall, f"{cell}: {pin} -> {out} lacks a table"
                paths[(out, pin, None, None, "")] = (entry(rise[0]), entry(fall[0]))
            else:
                assert bool(rise) != bool(fall), f"{cell}: {kind} {pin} -> {out} needs one edge"
                edge, level, table = ("posedge", "1", rise[0]) if rise else ("negedge", "0", fall[0])
                paths[(out, pin, edge, level, when)] = (entry(table),)
    return paths


@pytest.mark.parametrize("cell", cells.NAMES)
def test_liberty_holds_every_arc(library, cell):
    found = library.find("cell", cell)
    assert found, f"{cell} is not in {LIB}"
    function = FUNCTIONS[cells.get(cell).FUNCTION]
    control = liberty.CONTROLS.get(cells.get(cell).FUNCTION)
    for arc in function.arcs:
        out = function.measured(arc)
        groups = found[0].find("pin", out)[0].find("timing")
        release = control is not None and arc.pin == control[0] and arc.kind == "combinational"
        when = (liberty.when({p: v for p, v in arc.sides[0].items() if p in function.inputs})
                if release else "")
        match = [t for t in groups if t.simple["related_pin"] == arc.pin
                 and t.simple["timing_type"] == arc.kind and t.simple.get("when", "") == when
                 and t.find(f"cell_{arc.out_edge}")]
        assert len(match) == 1, f"{cell}: arc {arc.pin} -> {out} {arc.out_edge} ({arc.kind}) missing"


@pytest.mark.parametrize("cell", cells.NAMES)
def test_specify_delays_are_liberty_entries(library, cell):
    want = liberty_paths(library, cell)
    got = specify_paths(cell)
    assert sorted(got) == sorted(want)
    for key, values in want.items():
        assert got[key] == tuple(round(v, 5) for v in values), key


# The data pin that rises, a partner raised before it, the output it raises, other inputs' levels
RISING = {
    "C2":      ("A", "B", "Q", {}),
    "C2R":     ("A", "B", "Q", {"RESET_B": "1"}),
    "C2S":     ("A", "B", "Q", {"SET": "0"}),
    "C3R":     ("A", "B", "Q", {"RESET_B": "1", "C": "1"}),
    "C3S":     ("A", "B", "Q", {"SET": "0", "C": "1"}),
    "DRREG_R": ("DT", "EN", "QT", {"RESET_B": "1", "DF": "0"}),
    "DRREG_S": ("DT", "EN", "QT", {"SET": "0", "DF": "1"}),
}


@pytest.mark.parametrize("cell", cells.NAMES)
def test_model_compiles_and_delays_a_to_q(tmp_path, library, cell):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH: the Verilog model cannot be checked")
    function = cells.get(cell).FUNCTION
    inputs, outs = FUNCTIONS[function].inputs, outputs(cell)
    data, partner, out, idle = RISING[function]
    start = " ".join(f"{p} = 1'b{idle.get(p, '0')};" for p in inputs if p != partner)
    ports = ", ".join([f".{p}({p})" for p in inputs] + [f".{o}({o})" for o in outs])
    (tmp_path / "tb.v").write_text("\n".join([
        "`timescale 1ns/1ps", "module tb;", f"  reg {', '.join(inputs)};",
        f"  wire {', '.join(outs)};", f"  {cell} dut ({ports});",
        f"  always @(posedge {out}) $display(\"rise %0.3f\", $realtime - 10.0);",
        f"  initial begin {start} {partner} = 1'b1; #10 {data} = 1'b1; #5 $finish; end",
        "endmodule", ""]))
    comp = subprocess.run(["iverilog", "-gspecify", "-o", "tb.vvp", str(REPO / "verilog" / f"{cell}.v"),
                           "tb.v"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert comp.returncode == 0 and not comp.stderr.strip(), comp.stdout + comp.stderr
    sim = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=60)
    assert sim.returncode == 0, sim.stdout + sim.stderr
    rises = [float(l.split()[1]) for l in sim.stdout.splitlines() if l.startswith("rise")]
    want = liberty_paths(library, cell)[(out, data, None, None, "")][0]
    assert rises == [pytest.approx(want, abs=0.0005)], sim.stdout


def test_note_for_a_cell_not_in_the_liberty(capsys):
    assert verilog.specify_block("uv_c2_1", "Q", CASES / "reader.lib") == []
    assert "uv_c2_1 is not in" in capsys.readouterr().err
    lines = verilog.specify_block("uv_c2r_1", "Q", CASES / "reader.lib")
    assert lines[1:] == ["  specify",
                         "    (A => Q) = (0.22000, 0.22100);",
                         "    (negedge RESET_B => (Q : 1'b0)) = 0.60000;",
                         "    if (A & B) (posedge RESET_B => (Q : 1'b1)) = 0.40000;",
                         "  endspecify"]
