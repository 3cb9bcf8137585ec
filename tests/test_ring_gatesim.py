# ----------------------------------------------------------------------------------------
# test_ring_gatesim.py  Gate-level bench, its SDF and its judge
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import shutil
import statistics
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from uvring import kitgates
from uvring.liberty import table_grid
from uvring.ring import gatesim, rings, sdf, wordmap

REPO = Path(__file__).resolve().parents[1]
FAULT = REPO / "tests" / "faults" / "xor_rails_swapped.patch"


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gatesim")
    design, delays, cycles = gatesim.prepare(folder, "tt")
    return folder, design, delays, cycles, gatesim.simulate(folder)


# ----------------------------------------------------------------------------------------
# The bench on the written rings
# ----------------------------------------------------------------------------------------
def test_bench_passes(bench):
    folder, design, delays, cycles, text = bench
    result = gatesim.judge(text, cycles)
    for line in gatesim.report(result, cycles, "tt"):
        print(line)
    assert result.failures == []
    assert set(result.periods) == {"rtz", "rto", "twin", "rtz3", "rto3"}
    assert text.strip().splitlines()[-2].startswith("COUNTS REACHED ")


def test_sdf_holds_every_cell_arc(bench):
    folder, design, delays, cycles, text = bench
    cells = sdf.read_cells(sdf.libraries("tt", REPO / "lib" / "uvring_tt.lib"),
                           {i.cell for i in design.instances})
    written = (folder / "uv_ringtop_tt.sdf").read_text()
    assert sdf.check(design.instances, cells, written) == []
    assert len(sdf.iopaths(written)) == len(delays.arcs)


def test_sdf_check_refuses_zero_missing_and_cond(bench):
    folder, design, delays, cycles, text = bench
    cells = sdf.read_cells(sdf.libraries("tt", REPO / "lib" / "uvring_tt.lib"),
                           {i.cell for i in design.instances})
    written = (folder / "uv_ringtop_tt.sdf").read_text()
    line = next(l for l in written.splitlines() if "(IOPATH B1 Y" in l)
    zero = written.replace(line, line.split("(IOPATH")[0] + "(IOPATH B1 Y (0.0000:0.0000:0.0000) "
                           "(0.1000:0.1000:0.1000))", 1)
    assert any("holds 0" in f for f in sdf.check(design.instances, cells, zero))
    missing = written.replace(line + "\n", "", 1)
    assert any("no IOPATH B1 Y" in f for f in sdf.check(design.instances, cells, missing))
    with pytest.raises(sdf.DelayError, match="COND"):
        sdf.iopaths(written.replace(line, "    (COND (A1 == 1'b0) " + line.strip() + ")", 1))


def test_delays_against_opensta(bench, tmp_path):
    """Second computation: OpenSTA's SDF of the same netlist, at every arc it times whose input
    is driven inside the block (it writes 0 for the edges it cuts to break loops)."""
    folder, design, delays, cycles, text = bench
    script = tmp_path / "sdf.tcl"
    libs = sdf.libraries("tt", REPO / "lib" / "uvring_tt.lib")
    script.write_text("".join(f"read_liberty {p}\n" for p in libs)
                      + f"read_verilog {folder / 'uv_ringtop.v'}\nlink_design uv_ringtop\n"
                      + f"write_sdf -no_timestamp -no_version {tmp_path / 'sta.sdf'}\n")
    subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], check=True,
                   capture_output=True, timeout=300)
    found, inst = {}, None
    for line in (tmp_path / "sta.sdf").read_text().splitlines():
        words = line.replace("(", " ( ").replace(")", " ) ").split()
        if words[:2] == ["(", "INSTANCE"]:
            inst = words[2]
        elif words[:2] == ["(", "IOPATH"] and words[4:6] != ["(", ")"] and len(words) >= 10:
            rise, fall = float(words[5].split(":")[-1]), float(words[8].split(":")[-1])
            if rise > 0 and fall > 0:
                found[inst, words[2], words[3]] = (rise, fall)
    by_name = {i.name: i for i in design.instances}
    inputs = {name for direction, name in design.ports if direction == "input"}
    keys = [k for k in found if k in delays.arcs and by_name[k[0]].pins[k[1]] not in inputs]
    assert len(keys) > 500
    rise = [delays.arcs[k][0] / found[k][0] - 1 for k in keys]
    fall = [delays.arcs[k][1] / found[k][1] - 1 for k in keys]
    swapped = [delays.arcs[k][1] / found[k][0] - 1 for k in keys]
    print(f"  {len(keys)} arcs: mean |error| rise {statistics.mean(map(abs, rise)):.3f}, "
          f"fall {statistics.mean(map(abs, fall)):.3f}, with edges swapped "
          f"{statistics.mean(map(abs, swapped)):.3f}")
    assert statistics.mean(map(abs, rise)) < 0.06 and statistics.mean(map(abs, fall)) < 0.06
    assert max(map(abs, rise + fall)) < 0.20
    assert statistics.mean(map(abs, swapped)) > 0.10


def test_lookup_by_hand():
    """One kit table entry on the grid, midway between two loads and beyond the last."""
    cells = sdf.read_cells(sdf.libraries("tt", REPO / "lib" / "uvring_tt.lib"), {"sg13g2_inv_1"})
    table = next(a for a in cells["sg13g2_inv_1"].arcs).tables["cell_rise"]
    first, second, rows = table_grid(table, "inv")
    assert sdf.lookup(table, first[1], second[2], "inv") == pytest.approx(rows[1][2])
    middle = (second[2] + second[3]) / 2
    assert sdf.lookup(table, first[1], middle, "inv") == pytest.approx((rows[1][2] + rows[1][3]) / 2)
    beyond = second[-1] + (second[-1] - second[-2])
    assert sdf.lookup(table, first[1], beyond, "inv") == pytest.approx(2 * rows[1][-1] - rows[1][-2])


# ----------------------------------------------------------------------------------------
# Judge on written traces
# ----------------------------------------------------------------------------------------
CYCLE_NS = 2.0


def cycles(period_ns: float = CYCLE_NS) -> dict[str, gatesim.Cycle]:
    return {ring.name: gatesim.Cycle(ring.name, {}, {}, 0, 0, 0, 0, 0, period_ns, "bubble trip")
            for ring in rings.RINGS}


def rails(ring, word) -> tuple[str, str]:
    active, idle = str(1 - ring.protocol.spacer), str(ring.protocol.spacer)
    return ("".join(active if b else idle for b in word),
            "".join(idle if b else active for b in word))


def trace(words=None, period_ps: float = 2000.0, end: str = "COUNTS REACHED",
          stages: int = rings.STAGES) -> list[str]:
    lines = ["TOKEN 2500.0"]
    for ring in rings.RINGS:
        word_map, token = rings.ring_map(ring)
        sequence = [wordmap.power(word_map, token, stages * r) for r in range(gatesim.COUNT)]
        if words and len(words[0]) == len(word_map):
            sequence = words
        spacer = str(ring.protocol.spacer) * len(word_map)
        for r, word in enumerate(sequence):
            t = 3000.0 + r * period_ps
            true, false = rails(ring, word)
            lines.append(f"TRACE {ring.name} {t:.1f} {1 - ring.protocol.spacer} {true} {false}")
            lines.append(f"TRACE {ring.name} {t + period_ps / 2:.1f} {spacer[0]} {spacer} {spacer}")
    lines.append(f"{end} {3000.0 + gatesim.COUNT * period_ps:.1f}")
    lines.append("bench.v:64: $finish called at 20000 (1ps)")
    return lines


def judged(lines, **kwargs) -> gatesim.Result:
    return gatesim.judge("\n".join(lines) + "\n", kwargs.pop("cycles", cycles()), **kwargs)


def test_judge_passes_a_good_trace():
    result = judged(trace())
    assert result.failures == []
    assert result.periods == {"rtz": 2.0, "rto": 2.0, "twin": 2.0, "rtz3": 2.0, "rto3": 2.0}


def test_non_code_word_fails():
    lines = trace()
    at = next(i for i, l in enumerate(lines) if l.startswith("TRACE rto") and " 0 " in l)
    fields = lines[at].split()
    fields[4] = "0" + fields[4][1:]                     # bit 0 active on both rails
    fields[5] = "0" + fields[5][1:]
    lines[at] = " ".join(fields)
    assert any("rto" in f and "no code word" in f for f in judged(lines).failures)


def test_broken_sequence_fails():
    words = [wordmap.power(wordmap.RING_MAP, wordmap.TOKEN, 4 * r) for r in range(gatesim.COUNT)]
    words[4], words[5] = words[5], words[4]
    failures = judged(trace(words)).failures
    assert any("revolution 4" in f and "map's sequence" in f for f in failures)


def test_stopped_ring_fails():
    lines = [l for l in trace() if not (l.startswith("TRACE twin") and float(l.split()[2]) > 12000)]
    lines = [l if not l.startswith("COUNTS") else "LIMIT 400000.0" for l in lines]
    failures = judged(lines).failures
    assert any("twin" in f and "the ring stopped" in f for f in failures)
    assert any("simulated-time limit" in f for f in failures)
    assert any("last line is not COUNTS REACHED" in f for f in failures)


def test_rail_that_never_switches_fails():
    # at N = 5 the map returns the token in every revolution: bit 0 keeps 0
    words = [tuple(wordmap.TOKEN)] * gatesim.COUNT
    failures = judged(trace(words, stages=5), stages=5).failures
    assert any("rail QT0 of stage 0 never switches" in f for f in failures)


@pytest.mark.parametrize("period_ps, passes", [(3990.0, True), (4010.0, False),
                                                (1002.0, True), (998.0, False)])
def test_period_within_a_factor_of_2(period_ps, passes):
    failures = judged(trace(period_ps=period_ps)).failures
    assert (failures == []) == passes
    if not passes:
        assert any("outside a factor of 2" in f for f in failures)


def test_slowest_in_both_orders():
    fast = gatesim.Cycle("rtz", {}, {}, 0, 0, 0, 0, 0, 2.0, "bubble trip")
    slow = gatesim.Cycle("twin", {}, {}, 0, 0, 0, 0, 0, 3.0, "bubble trip")
    assert gatesim.slowest({"rtz": fast, "twin": slow}) is slow
    assert gatesim.slowest({"twin": slow, "rtz": fast}) is slow
    with pytest.raises(gatesim.GateSimError):
        gatesim.slowest({})


@pytest.mark.parametrize("edit", [
    lambda lines: [l for l in lines if not l.startswith("TOKEN")],
    lambda lines: lines[:5] + ["TRACE rtz 9000.0 1 0010"] + lines[5:],
    lambda lines: lines[:5] + ["something else"] + lines[5:],
    lambda lines: lines[:5] + ["SDF ERROR: uv_ringtop_tt.sdf:12: Unable to match ModPath"] + lines[5:],
    lambda lines: lines[:-2],
])
def test_missing_or_garbled_trace_fails(edit):
    assert judged(edit(trace())).failures


# ----------------------------------------------------------------------------------------
# Liberty cycle
# ----------------------------------------------------------------------------------------
def test_liberty_cycle_classes(bench):
    folder, design, delays, cycles_found, text = bench
    for cycle in cycles_found.values():
        assert cycle.bubble == pytest.approx(2 * 4 * cycle.b / 2)
        assert cycle.token == pytest.approx(4 * cycle.f)
        assert cycle.loop == pytest.approx(2 * (cycle.f + cycle.b))
        assert cycle.period == max(cycle.token, cycle.bubble, cycle.loop)
        assert cycle.kind == "bubble trip"


# ----------------------------------------------------------------------------------------
# State loops of the kit-gate forms
# ----------------------------------------------------------------------------------------
TWIN_FORMS = ("uv_c2_1", "uv_c2r_1", "uv_drreg_r_1")


def renamed(form: kitgates.Form, old: str, new: str, declared: bool = True) -> kitgates.Form:
    """FORM with gate OLD named NEW, its feedback declaration following it or dropped."""
    gates = tuple(replace(gate, name=gate.name.replace(old, new)) for gate in form.gates)
    feedback = tuple((gate.replace(old, new), pin) for gate, pin in form.feedback)
    return replace(form, gates=gates, feedback=feedback if declared else ())


def test_feedback_found_by_declaration_not_by_name(bench, tmp_path, monkeypatch):
    folder, design, delays, cycles, text = bench
    for cell in TWIN_FORMS:
        monkeypatch.setitem(rings.KIT_FORMS, cell, renamed(rings.KIT_FORMS[cell], "XINV", "XLOOP"))
    design, _, found = gatesim.prepare(tmp_path, "tt")
    assert not any("_xinv" in i.name for i in design.instances)
    assert sum(1 for i in design.instances if i.feedback) == 92
    assert found["twin"].period == pytest.approx(cycles["twin"].period, abs=1e-9)


def test_gate_renamed_without_its_declaration_is_refused():
    with pytest.raises(kitgates.KitGateError, match="feedback gate XINV is not one of its gates"):
        replace(kitgates.USERS, gates=renamed(kitgates.USERS, "XINV", "XLOOP", False).gates)
    with pytest.raises(kitgates.KitGateError, match="reads NAND_AB, not an output"):
        replace(kitgates.USERS, feedback=(("XAOI", "A1"),))


def test_undeclared_state_loop_stops_the_bench_in_one_line(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(rings.KIT_FORMS, "uv_c2_1",
                        renamed(rings.KIT_FORMS["uv_c2_1"], "XINV", "XLOOP", declared=False))
    assert gatesim.main(["--out", str(tmp_path / "b")]) == 1
    captured = capsys.readouterr()
    error = captured.err.strip().splitlines()
    assert len(error) == 1 and captured.out == ""
    assert error[0].startswith("uvring.ring.gatesim: a loop that no kit-gate form declares")
    assert "twin_" in error[0] and " -> " in error[0]


# ----------------------------------------------------------------------------------------
# Planted fault
# ----------------------------------------------------------------------------------------
def test_swapped_xor_rails_fail_the_bench(tmp_path):
    assert FAULT.read_text().startswith("Deliberate test bug")
    copy = tmp_path / "copy"
    for part in ("uvring", "lib", "verilog"):
        shutil.copytree(REPO / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, check=True, capture_output=True)
    run = subprocess.run([sys.executable, "-m", "uvring.ring.gatesim", "--out", str(tmp_path / "b")],
                         cwd=copy, capture_output=True, text=True, timeout=600)
    print(run.stdout[-600:])
    assert run.returncode == 1
    assert "map's sequence" in run.stdout
    assert "GATESIM FAIL" in run.stdout.splitlines()[-1]


# ----------------------------------------------------------------------------------------
# Hand check of one ring's period
# ----------------------------------------------------------------------------------------
HAND_PATHS = {
    "forward": [("rtz_link1_xor0_m01", "A", "Q"), ("rtz_link1_xor0_true", "A", "X"),
                ("rtz_stage2_reg0", "DT", "QT")],
    "backward": [("rtz_stage2_valid0", "A", "X"), ("rtz_stage2_tree_low", "A", "Q"),
                 ("rtz_stage2_tree_root", "A", "Q"), ("rtz_stage2_ack", "A", "Y"),
                 ("rtz_stage1_reg0", "EN", "QT")],
}


def test_rtz_period_against_hand_sum(bench):
    """README section 8: the bubble trip 2 N b / (N - 2) = 4 b from the typical Liberty's
    entries at 33 ps on every input, each edge of each wave, against the bench's period."""
    folder, design, delays, cycles, text = bench
    cells = sdf.read_cells(sdf.libraries("tt", REPO / "lib" / "uvring_tt.lib"),
                           {i.cell for i in design.instances})
    by_name = {i.name: i for i in design.instances}

    def entry(name, source, sink, edge):
        inst = by_name[name]
        arc = next(a for a in cells[inst.cell].arcs
                   if (a.related, a.output) == (source, sink) and not a.when)
        return sdf.lookup(arc.tables[f"cell_{edge}"], 0.033, delays.load[inst.pins[sink]], name)

    forward = [sum(entry(*arc, edge) for arc in HAND_PATHS["forward"]) for edge in ("rise", "fall")]
    # data: validity, tree rise, inverter falls, EN falls; spacer: the other edges
    data = sum(entry(*arc, e) for arc, e in zip(HAND_PATHS["backward"],
                                                ("rise", "rise", "rise", "fall", "fall")))
    spacer = sum(entry(*arc, e) for arc, e in zip(HAND_PATHS["backward"],
                                                  ("fall", "fall", "fall", "rise", "rise")))
    f, b = sum(forward) / 2, (data + spacer) / 2
    assert 4 * b > max(4 * f, 2 * (f + b))            # bubble-limited
    period = gatesim.judge(text, cycles).periods["rtz"]
    print(f"  rtz: f {f * 1000:.1f} ps, b {b * 1000:.1f} ps, bubble trip {4 * b:.3f} ns, "
          f"SDF-level period {period:.3f} ns")
    assert abs(period / (4 * b) - 1) < 0.15


def test_command_with_a_relative_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert gatesim.main(["--out", "build/gatesim"]) == 0
    out = capsys.readouterr().out.strip().splitlines()
    assert out[-1] == gatesim.PASS_LINE and "twin / rtz" in out[-2]
