# ----------------------------------------------------------------------------------------
# test_ring_loops.py  Loop cuts of flow/ring/uv_ringtop.sdc under OpenSTA
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import re
from fnmatch import fnmatchcase
from pathlib import Path

import pytest

from uvring.ring import loops, rings

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "ring"
SDC = REPO / "flow" / "ring" / "uv_ringtop.sdc"


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    path = tmp_path_factory.mktemp("loops") / "uv_ringtop.v"
    path.write_text(rings.verilog(rings.block(), ["test_ring_loops"]))
    return path


def libs(corner: str) -> list[Path]:
    return [loops.kit_lib(corner), REPO / "lib" / f"uvring_{corner}.lib"]


@pytest.fixture(scope="module", params=["tt", "ss"])
def report(request, netlist):
    return loops.parse(loops.run_sta(netlist, libs(request.param)))


def sdc_without(tmp_path: Path, line: str) -> Path:
    text = SDC.read_text()
    assert line in text
    path = tmp_path / "cut.sdc"
    path.write_text(text.replace(line, ""))
    return path


# ----------------------------------------------------------------------------------------
# The cuts
# ----------------------------------------------------------------------------------------
def test_cuts_leave_no_loop(report):
    assert loops.judge(report) == []
    assert len(report.cut_edges) > 0


@pytest.mark.xfail(strict=True, reason="tool: OpenSTA 3.1.0 levelizes the timing graph "
                   "without the SDC's disabled edges, so set_disable_timing can't clear "
                   "check_setup's loops (signoff/pending brief:check:sta_loops)")
def test_opensta_reports_no_loop(report):
    assert loops.opensta_failures(report) == []


def cut_lines() -> list[str]:
    return [line for line in SDC.read_text().splitlines()
            if line.startswith("set_disable_timing")]


def patterns(line: str) -> list[str]:
    match = re.fullmatch(r"set_disable_timing \[get_pins \{([^}]*)\}\]", line)
    assert match, f"unparsed cut: {line}"
    return match.group(1).split()


def test_sdc_has_three_groups_of_one_line_a_ring():
    lines = cut_lines()
    assert len(lines) == 11
    assert all(len(patterns(line)) in (1, 2) for line in lines)


@pytest.mark.parametrize("line", cut_lines())
def test_each_cut_is_needed(netlist, tmp_path, line):
    report = loops.parse(loops.run_sta(netlist, libs("tt"), sdc_without(tmp_path, line)))
    assert any("is not cut" in failure for failure in loops.judge(report))


@pytest.mark.parametrize("pattern", [p for line in cut_lines() if len(patterns(line)) > 1
                                     for p in patterns(line)])
def test_each_pattern_of_a_two_pattern_cut_is_needed(netlist, tmp_path, pattern):
    line = next(line for line in cut_lines() if pattern in patterns(line))
    rest = " ".join(p for p in patterns(line) if p != pattern)
    path = tmp_path / "cut.sdc"
    path.write_text(SDC.read_text().replace(line, f"set_disable_timing [get_pins {{{rest}}}]"))
    report = loops.parse(loops.run_sta(netlist, libs("tt"), path))
    assert any("is not cut" in failure for failure in loops.judge(report))


def test_feedback_cut_names_the_declared_feedback_pins():
    """The SDC's state-loop cut matches the feedback pins that the kit-gate forms declare,
    no more and no fewer, on the written netlist."""
    design = rings.block()
    pins = [f"{i.name}/{pin}" for i in design.instances for pin in i.pins]
    declared = {f"{i.name}/{i.feedback}" for i in design.instances if i.feedback}
    assert len(declared) == 92
    matched = {line: {pin for pin in pins for p in patterns(line) if fnmatchcase(pin, p)}
               for line in cut_lines()}
    feedback = [line for line, found in matched.items() if found & declared]
    assert len(feedback) == 1
    assert matched[feedback[0]] == declared


def test_cut_naming_no_pin_fails(netlist, tmp_path):
    path = tmp_path / "typo.sdc"
    path.write_text(SDC.read_text().replace("rtz_stage*_ack/A", "rtz_stages*_ack/A"))
    failures = loops.judge(loops.parse(loops.run_sta(netlist, libs("tt"), path)))
    assert any("read_sdc: Warning" in f and "rtz_stages*_ack/A" in f for f in failures)


def test_empty_sdc_fails(netlist, tmp_path):
    path = tmp_path / "empty.sdc"
    path.write_text("# no cut\n")
    failures = loops.judge(loops.parse(loops.run_sta(netlist, libs("tt"), path)))
    assert "the SDC disables no edge" in failures


def test_opensta_levelizes_without_sdc_cuts():
    """The tool fact behind the pending row: u2's arc is cut, and OpenSTA still breaks the
    loop at u1 for the reason loop."""
    report = loops.parse(loops.run_sta(CASES / "tiny_ring.v", libs("tt")[:1],
                                       CASES / "tiny_ring.sdc"))
    assert loops.judge(report) == []
    assert report.loops == 1 and report.loop_edges == ["u1 A Y"]


# ----------------------------------------------------------------------------------------
# Report reader
# ----------------------------------------------------------------------------------------
def test_parse_reads_reasons_and_conditions():
    report = loops.parse((CASES / "sta_report.txt").read_text())
    assert report.loops == 1
    assert report.loop_edges == ["u1 A Y", "u2 A Y"]
    assert report.cut_edges == {("u2", "A", "Y"): 1, ("x1", "B1", "Y"): 1, ("u1/Y", "u2/A"): 1}
    assert report.arcs == {"sg13g2_inv_1": [("A", "Y")]}


@pytest.mark.parametrize("old, new", [
    ("u1 A Y loop", "u1 A Y blocked"),
    ("== end", "== finish"),
    ("  u2/A\n", "  u2/A extra\n"),
    ("pin u1 sg13g2_inv_1 A y", "pin u1 sg13g2_inv_1 A"),
    ("arc sg13g2_inv_1 A Y combinational", "arc sg13g2_inv_1 A"),
])
def test_garbled_report_fails(old, new):
    text = (CASES / "sta_report.txt").read_text()
    assert old in text
    with pytest.raises(loops.LoopError):
        loops.parse(text.replace(old, new))


def test_missing_inputs_fail(netlist, tmp_path, monkeypatch):
    with pytest.raises(loops.LoopError, match="not found"):
        loops.run_sta(netlist, libs("tt"), tmp_path / "absent.sdc")
    with pytest.raises(loops.LoopError, match="not found"):
        loops.run_sta(tmp_path / "absent.v", libs("tt"))
    monkeypatch.setattr(loops.shutil, "which", lambda name: None)
    with pytest.raises(loops.LoopError, match="not on PATH"):
        loops.run_sta(netlist, libs("tt"))


def test_command(netlist, capsys):
    args = [str(netlist), "--lib", str(REPO / "lib" / "uvring_tt.lib"), "--corner", "tt"]
    assert loops.main(args) == 0
    assert "cut graph acyclic" in capsys.readouterr().out
