# ----------------------------------------------------------------------------------------
# test_ring_bench.py  Ring bench deck and its counting on replayed traces
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import shutil
import subprocess
from pathlib import Path

import pytest

from uvring.ring import bench, rings, wordmap
from uvring.ring.rings import RINGS

SUPPLY_V   = 1.2
EDGE_PS    = 40               # rail and DONE edges of the replayed traces
START_PS   = 3000             # first data completion
LIMIT_NS   = 45.0
TIMEOUT_S  = 120

# Known periods of the good trace, ps: twin / rtz = 1.5, twin / rto = 1.5625
PERIODS = {"rtz": 2500, "rto": 2400, "twin": 3750, "rtz3": 2200, "rto3": 2300}


# ----------------------------------------------------------------------------------------
# Replayed traces
# ----------------------------------------------------------------------------------------
def ring_trace(ring, period_ps: int, revolutions: int = bench.COUNT,
               bad_word: int | None = None, silent: str | None = None) -> dict[str, list]:
    """PWL points (ps, level 0 or 1) of DONE and stage 0's rails: the map's sequence from the
    token, one data completion each period, the spacer half a period later. BAD_WORD puts
    that revolution's bit 0 on both rails; SILENT ('t1') holds that rail at the spacer."""
    spacer = ring.protocol.spacer
    word_map, token = rings.ring_map(ring)
    nets = {bench.done(ring): [(0, spacer)]}
    for bit in range(len(token)):
        for side in "tf":
            nets[bench.rail(ring, bit, side)] = [(0, spacer)]
    word = tuple(token)
    for revolution in range(revolutions):
        data_at = START_PS + revolution * period_ps
        spacer_at = data_at + period_ps // 2
        levels = bench.rail_levels(spacer, word)
        if revolution == bad_word:
            levels[0] = (1 - spacer, 1 - spacer)
        for bit in range(len(token)):
            for side, value in zip("tf", levels[bit]):
                if silent == f"{side}{bit}":
                    continue
                points = nets[bench.rail(ring, bit, side)]
                points += [(data_at - 300, spacer), (data_at - 300 + EDGE_PS, value),
                           (spacer_at - 300, value), (spacer_at - 300 + EDGE_PS, spacer)]
        nets[bench.done(ring)] += [(data_at, spacer), (data_at + EDGE_PS, 1 - spacer),
                                   (spacer_at, 1 - spacer), (spacer_at + EDGE_PS, spacer)]
        word = wordmap.power(word_map, word, rings.STAGES)
    return nets


def replay(folder: Path, traces: dict[str, list], leave_out: tuple[str, ...] = ()) -> str:
    """Run the bench's counting lines on PWL sources in place of the block."""
    lines = ["replayed stage-0 traces through the ring bench's counting",
             f"Vdd VDD 0 {SUPPLY_V}", "Ehalf HALF 0 VDD 0 0.5"]
    for net, points in traces.items():
        if net in leave_out:
            continue
        text = " ".join(f"{t}p {level * SUPPLY_V}" for t, level in points)
        lines.append(f"V{net} {net} 0 pwl({text})")
        lines.append(f"R{net} {net} 0 1meg")
    lines += [".control"] + bench.transient(10, LIMIT_NS, 10.0) + bench.counting()
    lines += [".endc", ".end"]
    deck = folder / "replay.sp"
    deck.write_text("\n".join(lines) + "\n")
    run = subprocess.run([shutil.which("ngspice") or "ngspice", "-b", str(deck)], cwd=folder,
                         capture_output=True, text=True, timeout=TIMEOUT_S)
    (folder / "replay.log").write_text(run.stdout + run.stderr)
    return run.stdout + run.stderr


def good(**changes) -> dict[str, list]:
    traces = {}
    for ring in RINGS:
        traces.update(ring_trace(ring, PERIODS[ring.name], **changes.get(ring.name, {})))
    return traces


def fails(figures: dict[str, float]) -> bool:
    """The locked rows and the project's silent_rails row, as the bench's figures meet them."""
    return (figures["code_errors"] > 0 or figures["silent_rails"] > 0
            or figures["speedup_rtz"] < 1.0 or figures["speedup_rto"] < 1.0)


# ----------------------------------------------------------------------------------------
# Counting on replayed traces
# ----------------------------------------------------------------------------------------
def test_good_trace_passes_with_its_period(tmp_path):
    text = replay(tmp_path, good())
    figures = bench.figures(text)
    for name in ("rtz3", "rto3"):
        line = next(l for l in text.splitlines() if l.startswith(f"ring {name} period "))
        assert float(line.split()[3]) == pytest.approx(PERIODS[name] / 1000, abs=0.005)
    assert figures["cycle_rtz_ns"] == pytest.approx(2.5, rel=1e-3)
    assert figures["cycle_rto_ns"] == pytest.approx(2.4, rel=1e-3)
    assert figures["cycle_twin_ns"] == pytest.approx(3.75, rel=1e-3)
    assert figures["speedup_rtz"] == pytest.approx(1.5, rel=1e-3)
    assert figures["speedup_rto"] == pytest.approx(1.5625, rel=1e-3)
    assert figures["rto_cycle_ratio"] == pytest.approx(0.96, rel=1e-3)
    assert figures["code_errors"] == 0 and figures["silent_rails"] == 0
    assert not fails(figures)


def test_transient_stops_after_the_last_counted_edge(tmp_path):
    # the twin's eighth spacer completion: 3.0 ns + 7 x 3.75 ns + 1.875 ns, a 40 ps edge
    last_edge_ns = (START_PS + 7 * PERIODS["twin"] + PERIODS["twin"] // 2 + EDGE_PS) / 1000
    figures = bench.figures(replay(tmp_path, good()))
    assert last_edge_ns + bench.MARGIN_NS <= figures["stop_ns"]
    assert figures["stop_ns"] <= last_edge_ns + bench.CHECK_NS + bench.MARGIN_NS + 0.1


def test_ring_that_stops_runs_to_the_limit(tmp_path):
    figures = bench.figures(replay(tmp_path, good(rto={"revolutions": 7})))
    assert figures["stop_ns"] == pytest.approx(LIMIT_NS, rel=1e-3)


@pytest.mark.parametrize("ring", ["rtz", "rto", "twin", "rtz3", "rto3"])
def test_one_bad_word_fails(tmp_path, ring):
    figures = bench.figures(replay(tmp_path, good(**{ring: {"bad_word": 5}})))
    assert figures["code_errors"] == 1
    assert figures["silent_rails"] == 0
    assert fails(figures)


def test_bad_word_outside_the_window_is_not_counted(tmp_path):
    figures = bench.figures(replay(tmp_path, good(rtz={"bad_word": 2})))
    assert figures["code_errors"] == 0 and not fails(figures)


@pytest.mark.parametrize("ring, rail", [("twin", "t1"), ("rto", "f3"), ("rto3", "f2")])
def test_rail_that_never_switches_fails(tmp_path, ring, rail):
    figures = bench.figures(replay(tmp_path, good(**{ring: {"silent": rail}})))
    assert figures["silent_rails"] == 1
    assert figures["code_errors"] >= 1
    assert fails(figures)


def test_ring_that_stops_after_six_revolutions_fails(tmp_path):
    # token word and revolutions 1 to 6: seven data completions of the eight counted
    figures = bench.figures(replay(tmp_path, good(rtz={"revolutions": 7})))
    assert figures["cycle_rtz_ns"] == 0 and figures["speedup_rtz"] == 0
    assert figures["rto_cycle_ratio"] == 0
    assert figures["code_errors"] == 2                    # revolution 7's word and spacer
    assert fails(figures)


@pytest.mark.parametrize("net, errors", [("rto_qf2", 10), ("twin_done", 10), ("rtz3_done", 10)])
def test_missing_trace_fails(tmp_path, net, errors):
    text = replay(tmp_path, good(), leave_out=(net,))
    figures = bench.figures(text)
    assert figures["code_errors"] == errors
    assert fails(figures)


def test_figures_missing_or_garbled_fail():
    text = "\n".join(f"{name} = 1" for name in bench.FIGURES)
    assert bench.figures(text)["code_errors"] == 1
    with pytest.raises(bench.BenchError, match="printed no silent_rails"):
        bench.figures(text.replace("silent_rails = 1", ""))
    with pytest.raises(bench.BenchError, match="not read"):
        bench.figures(text.replace("code_errors = 1", "code_errors = one"))


# ----------------------------------------------------------------------------------------
# The deck
# ----------------------------------------------------------------------------------------
def test_rail_levels_follow_the_code_word_rule():
    assert bench.rail_levels(0, (1, 0)) == [(1, 0), (0, 1)]
    assert bench.rail_levels(1, (1, 0)) == [(0, 1), (1, 0)]


def test_expected_words_are_the_writers():
    words = bench.expected_words(rings.STAGES)
    assert list(words) == [3, 4, 5, 6, 7]
    assert [wordmap.text(w) for w in words.values()] == ["1010", "0110", "0010", "0001", "1111"]
    words = bench.expected_words(rings.STAGES, RINGS[3])
    assert [wordmap.text(w) for w in words.values()] == ["101", "110", "111", "011", "001"]


def test_reset_state_holds_the_spacers():
    state = bench.reset_state(rings.block())
    assert state["RTZ_QT0"] == 0 and state["RTZ_DONE"] == 0
    assert state["RTO_QT0"] == 1 and state["RTO_DONE"] == 1
    assert state["rtz_en0"] == 1 and state["rto_en0"] == 0


def test_deck_takes_the_routed_port_order():
    design = rings.block()
    routed = sorted(name for _, name in design.ports)
    text = bench.deck(design, ["test"], routed)
    card = " ".join(line.lstrip("+ ") for line in text.split("Xdut ")[1].split(".nodeset")[0]
                    .splitlines())
    assert card.split()[:len(routed)] == routed
    assert f"tran {bench.STEP_PS}p {bench.LIMIT_NS:g}n 0 {bench.STEP_PS}p" in text
    with pytest.raises(bench.BenchError, match=f"lost {routed[0]}$"):
        bench.deck(design, ["test"], routed[1:])
    with pytest.raises(bench.BenchError, match="added EXTRA"):
        bench.deck(design, ["test"], routed + ["EXTRA"])


def test_nodeset_names_inner_nets_inside_the_block():
    text = bench.deck(rings.block(), ["test"], sorted(n for _, n in rings.block().ports))
    assert "v(rtz_qt0)=0" in text and "v(rto_qt0)={vdd}" in text
    assert "v(xdut.rtz_en0)={vdd}" in text
    assert "v(rtz_reset_b)" not in text             # inputs are driven, not set


def test_nodeset_net_missing_from_the_routed_netlist_fails():
    design = rings.block()
    ports = sorted(name for _, name in design.ports)
    nets = {net for inst in design.instances for net in inst.pins.values()}
    assert "v(xdut.rtz_en0)" in bench.deck(design, ["test"], ports, routed_nets=nets)
    with pytest.raises(bench.BenchError, match="1 written nets are not in the routed netlist, "
                                               "first rtz_en0"):
        bench.deck(design, ["test"], ports, routed_nets=nets - {"rtz_en0"})
