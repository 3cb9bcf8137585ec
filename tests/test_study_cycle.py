# ----------------------------------------------------------------------------------------
# test_study_cycle.py  worst_stage on event-model and gate-level traces
# ----------------------------------------------------------------------------------------
from __future__ import annotations

from pathlib import Path

import pytest

from uvring.ring import gatesim, rings, sdf, wordmap
from uvring.ring.rings import Builder
from uvring.study import cycle, gate, traces

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "study"
RTZ = rings.RINGS[0]
N = 4
COMPLETION = ("validity", "tree", "acknowledge")


# ----------------------------------------------------------------------------------------
# Event-model traces
# ----------------------------------------------------------------------------------------
def model_trace(delay, stages: int = N) -> cycle.Trace:
    """rtz in the event model, each cell's delay from its role (writer's names, by role)."""
    design = rings.block(stages=stages, rings=(RTZ,))
    shape = cycle.structure(RTZ, stages)
    delays = {name: delay(role) for name, role in shape.roles.items()}
    return traces.model_trace(design.instances, RTZ, stages, delays)


def uniform(role) -> float:
    return 1.0


def slow_completion(stage: int, factor: float = 2.0):
    """Stage STAGE's validity gates, tree and acknowledge inverter FACTOR times slower."""
    return lambda role: factor if role.stage == stage and role.kind in COMPLETION else 1.0


START_UP = {"register": 0.25, "validity": 0.15, "tree": 0.18, "acknowledge": 0.09,
            "minterm": 0.18, "dims": 0.09, "token": 0.07}
SLOW_MINTERM = "rtz_link3_xor0_m00"


def start_up_trace() -> cycle.Trace:
    """Delays in ns by role, b = 0.85 ns, and one minterm C2 into stage 0 50 ps slower: the
    token's first waves wait for it once, in revolution 4 (3.45 ns), then the ring repeats at
    the bubble trip 4 b = 3.400 ns. Step 1 ns, as the gate-level bench's TOKEN."""
    design = rings.block(rings=(RTZ,))
    shape = cycle.structure(RTZ, N)
    delays = {name: START_UP[role.kind] for name, role in shape.roles.items()}
    delays[SLOW_MINTERM] += 0.05
    trace = traces.model_trace(design.instances, RTZ, N, delays, completions=18, step=1.0)
    return cycle.Trace(RTZ, N, trace.changes, 0.001)


def write_vcd(trace: cycle.Trace, path: Path) -> Path:
    """The trace as the gate-level bench dumps it: scope dut, 1 ps time step."""
    names = sorted(trace.changes)
    codes = {net: f"n{k}" for k, net in enumerate(names)}
    by_time: dict[int, list[str]] = {}
    for net in names:
        for time, level in trace.changes[net]:
            by_time.setdefault(round(time * 1000), []).append(f"{level}{codes[net]}")
    lines = ["$timescale 1ps $end", "$scope module dut $end"]
    lines += [f"$var wire 1 {codes[net]} {net} $end" for net in names]
    lines += ["$upscope $end", "$enddefinitions $end"]
    for time in sorted(by_time):
        lines += [f"#{time}"] + by_time[time]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_roles_of_every_cell():
    shape = cycle.structure(RTZ, N)
    kinds = {}
    for role in shape.roles.values():
        kinds[role.kind] = kinds.get(role.kind, 0) + 1
    assert len(shape.roles) == len(shape.instances)
    assert kinds == {"register": 8 + 3 * 4, "validity": 16, "tree": 12, "acknowledge": 4,
                     "minterm": 48, "dims": 24, "token": 4}


def test_twin_roles_are_the_written_cells():
    twin = cycle.structure(rings.RINGS[2], N)
    assert {r.kind for r in twin.roles.values()} == {"register", "validity", "tree",
                                                      "acknowledge", "minterm", "dims", "token"}
    written = {i.name for i in rings.block().instances if i.ring == "twin"}
    for name, role in twin.roles.items():
        if role.kind in ("register", "tree", "minterm"):
            assert any(w.startswith(name + "_") for w in written)      # a kit-gate form
        else:
            assert name in written


def test_bubble_limited():
    """f = 3 (minterm, DIMS gate, register), b = 5: the bubble trip 2 N b / (N - 2) = 20."""
    result = cycle.worst_stage(model_trace(uniform))
    assert result.limiting.kind == cycle.BUBBLE_TRIP
    assert result.limiting.mean == pytest.approx(20.0) == result.period
    assert result.b == pytest.approx(5.0)
    assert result.token.mean < result.worst.mean < result.bubble.mean
    assert result.pairs[0, 1].mean == pytest.approx(16.0)       # 2 (f + b)
    assert result.pairs[3, 0].mean == pytest.approx(18.0)       # and the token gate
    assert result.pair == (3, 0)


def test_token_limited():
    """Minterms of 4: f = 6 (7 into stage 0 through the token gate) against b = 5."""
    result = cycle.worst_stage(model_trace(lambda r: 4.0 if r.kind == "minterm" else 1.0))
    assert result.limiting.kind == cycle.TOKEN_TRIP
    assert result.limiting.mean == pytest.approx(result.period)
    assert 24.0 <= result.token.mean <= 25.0
    assert result.bubble.mean == pytest.approx(20.0)


def test_pair_limited():
    """Stage 0's completion twice as slow: its pair loop 2 (4 + 9) = 26 against a bubble trip
    of (9 + 5 + 5 + 5) = 24."""
    result = cycle.worst_stage(model_trace(slow_completion(0)))
    assert result.limiting.kind == cycle.PAIR_LOOP
    assert result.limiting is result.worst
    assert result.pair == (3, 0)
    assert result.worst.mean == pytest.approx(26.0) == result.period
    assert result.bubble.mean == pytest.approx(24.0)


@pytest.mark.parametrize("slow, pair", [(1, (0, 1)), (3, (2, 3)), (0, (3, 0))])
def test_slow_stage_first_and_last(slow, pair):
    """The slow stage's pair, whether it comes first or last in the order of the pairs."""
    result = cycle.worst_stage(model_trace(slow_completion(slow)))
    assert result.pair == pair
    assert result.worst.name == f"pair {pair[0]}-{pair[1]}"
    others = [w.mean for p, w in result.pairs.items() if p != pair]
    assert max(others) < result.worst.mean


def test_slow_stage_two_ahead_is_not_charged():
    """Stage 3 slow: register 2 waits for stage 3 in every wave, yet the loops of pairs 0-1
    and 1-2 keep their own 2 (f + b) = 16, while the period is 24."""
    result = cycle.worst_stage(model_trace(slow_completion(3)))
    assert result.period == pytest.approx(24.0)
    assert result.pairs[0, 1].mean == pytest.approx(16.0)
    assert result.pairs[1, 2].mean == pytest.approx(16.0)
    assert result.pairs[2, 3].mean == pytest.approx(24.0)


def test_late_window():
    design = rings.block(rings=(RTZ,))
    shape = cycle.structure(RTZ, N)
    trace = traces.model_trace(design.instances, RTZ, N, {name: 1.0 for name in shape.roles},
                               completions=14)
    result = cycle.worst_stage(trace, last=12)
    assert result.limiting.mean == pytest.approx(20.0) == result.period
    assert result.limiting.first == 12 - cycle.WINDOW
    with pytest.raises(cycle.CycleError, match="data completions of RTZ_DONE, 41 needed"):
        cycle.worst_stage(trace, last=40)


def test_rto_in_the_model():
    rto = rings.RINGS[1]
    design = rings.block(rings=(rto,))
    shape = cycle.structure(rto, N)
    trace = traces.model_trace(design.instances, rto, N, {name: 1.0 for name in shape.roles})
    result = cycle.worst_stage(trace)
    assert result.limiting.kind == cycle.BUBBLE_TRIP
    assert result.limiting.mean == pytest.approx(20.0)


def test_start_up_in_the_bench_window():
    """Revolutions 3 to 7 hold the slow revolution 4, so their period (3.410 ns) is no cycle
    mean; revolutions 5 to 9 are the first to repeat, and there the limiting cycle is the
    period."""
    trace = start_up_trace()
    shape = cycle.structure(RTZ, N)
    done = cycle.completions(trace, shape, cycle.token_time(trace, shape))
    laps = [round(b - a, 3) for a, b in zip(done, done[1:])]
    assert laps[1:6] == [3.4, 3.4, 3.45, 3.4, 3.4] and set(laps[5:]) == {3.4}
    early = cycle.worst_stage(trace)
    assert early.period == pytest.approx(3.41)
    assert early.limiting.mean == pytest.approx(3.4)
    assert cycle.settled(trace) == 9
    late = cycle.worst_stage(trace, last=9)
    assert late.limiting.kind == cycle.BUBBLE_TRIP
    assert late.limiting.mean == pytest.approx(3.4) == late.period


def test_start_up_passes_the_gate_check(tmp_path):
    """The gate-level check on the same case as a VCD: the bench's period is the trace's, the
    limiting cycle is the period of the first window that repeats, and the 10 ps of start-up
    is printed."""
    path = write_vcd(start_up_trace(), tmp_path / "trace.vcd")
    lines, failures = gate.limiting(path, N, {"rtz": 3.41}, rings=(RTZ,))
    assert failures == []
    assert "revolutions 5 to 9; the bench's revolutions 3 to 7 give 3.410 ns, +10.0 ps of " \
           "start-up" in "\n".join(lines)
    lines, failures = gate.limiting(path, N, {"rtz": 3.4}, rings=(RTZ,))
    assert failures == ["rtz: the trace's period of revolutions 3 to 7, 3.4100 ns, differs "
                        "from the bench's period 3.4000 ns by more than 1.0 ps"]


def test_limiting_cycle_beside_a_start_up_fails(tmp_path, monkeypatch):
    """The same check held to revolutions 3 to 7, which do not repeat, fails: no cycle mean
    gives their period."""
    path = write_vcd(start_up_trace(), tmp_path / "trace.vcd")
    monkeypatch.setattr(cycle, "settled", lambda trace: cycle.LAST)
    lines, failures = gate.limiting(path, N, {"rtz": 3.41}, rings=(RTZ,))
    assert failures == ["rtz: limiting cycle 3.4000 ns differs from the period 3.4100 ns of "
                        "revolutions 3 to 7 by more than 1.0 ps"]


def synthetic(laps: list[float]) -> cycle.Trace:
    """A trace of TOKEN and stage 0's completion alone, data completions LAPS apart."""
    done, time = [(0.0, "0")], 4.0
    for lap in [0.0] + laps:
        time += lap
        done += [(time, "1"), (time + lap / 2, "0")]
    token = [(0.0, "0"), (2.0, "1"), (4.0, "0")]
    return cycle.Trace(RTZ, N, {"RTZ_TOKEN": token, "RTZ_DONE": done}, 0.001)


@pytest.mark.parametrize("lap, extra, last", [
    (3, 0.0005, 7),            # revolution 4 within a step of revolution 9
    (3, 0.0015, 9),            # just past it: revolutions 5 to 9 are the first to repeat
    (8, 0.0005, 7),
    (8, 0.0015, 14),           # the other order: revolution 9 is the odd one
])
def test_settled_window(lap, extra, last):
    laps = [2.0] * 19
    laps[lap] += extra
    assert cycle.settled(synthetic(laps)) == last


def test_no_settled_window_fails():
    laps = [2.0] * 11
    laps[8] += 0.0015
    with pytest.raises(cycle.CycleError, match="no 5 revolutions from revolution 3 on repeat"):
        cycle.settled(synthetic(laps))


# ----------------------------------------------------------------------------------------
# Limits and refusals
# ----------------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def good():
    return model_trace(uniform)


def copy(trace: cycle.Trace) -> cycle.Trace:
    return cycle.Trace(trace.ring, trace.stages, {k: list(v) for k, v in trace.changes.items()},
                       trace.resolution)


def test_event_limit(good):
    count = sum(len(v) for v in good.changes.values())
    assert cycle.worst_stage(good, limit=count).limiting.mean == pytest.approx(20.0)
    with pytest.raises(cycle.CycleError, match=f"more than {count - 1}"):
        cycle.worst_stage(good, limit=count - 1)


def test_missing_stage_fails(good):
    trace = copy(good)
    shape = cycle.structure(RTZ, N)
    for net, (stage, _) in shape.bits.items():
        if stage == 2:
            del trace.changes[net]
    with pytest.raises(cycle.CycleError, match="no trace of rtz_q2_"):
        cycle.worst_stage(trace)


def test_window_past_the_end_of_the_trace_fails(good):
    """A trace that ends at stage 0's last measured data completion lacks that revolution's
    spacer wave: the walks must fail, not move to revolutions 2 to 6."""
    trace = copy(good)
    shape = cycle.structure(RTZ, N)
    end = cycle.completions(trace, shape, cycle.token_time(trace, shape))[cycle.LAST]
    trace.changes = {net: [c for c in v if c[0] <= end] for net, v in trace.changes.items()}
    with pytest.raises(cycle.CycleError, match="rtz: the trace ends before .* wave 7 of stage"):
        cycle.worst_stage(trace)


def test_short_trace_fails(good):
    trace = copy(good)
    end = sorted(t for t, _ in trace.changes["RTZ_DONE"])[8]
    trace.changes = {net: [c for c in v if c[0] < end] for net, v in trace.changes.items()}
    with pytest.raises(cycle.CycleError, match="data completions"):
        cycle.worst_stage(trace)


def test_completions_at_half_their_times_fail(good):
    trace = copy(good)
    start = 200.0
    trace.changes["RTZ_DONE"] = [(t if t <= start else start + (t - start) / 2, level)
                                 for t, level in trace.changes["RTZ_DONE"]]
    with pytest.raises(cycle.CycleError, match="RTZ_DONE"):
        cycle.worst_stage(trace)


@pytest.mark.parametrize("mean, passes", [(2.0015, True), (2.0025, False), (1.5, True)])
def test_loop_longer_than_the_period_fails(good, mean, passes):
    """A cycle just past the period and the margin of two 1 ps steps is a garbled trace."""
    walk = cycle.worst_stage(good).worst
    walk = cycle.Walk(**{**walk.__dict__, "mean": mean})
    if passes:
        cycle.check_walks("rtz", [walk], 2.0, 0.002)
    else:
        with pytest.raises(cycle.CycleError, match="more than the period .* garbled"):
            cycle.check_walks("rtz", [walk], 2.0, 0.002)


def test_output_before_its_input_fails(good):
    trace = copy(good)
    net = "rtz_q2_t0"
    times = trace.changes[net]
    k = next(i for i, (t, _) in enumerate(times) if t > 300)
    trace.changes[net][k] = (times[k][0] - 2.5, times[k][1])       # before its last input
    with pytest.raises(cycle.CycleError, match="rtz_q2_t0|out of turn|no delay|no input"):
        cycle.worst_stage(trace)


def test_lost_edge_fails(good):
    trace = copy(good)
    net = "RTZ_QF0"
    k = next(i for i, (t, level) in enumerate(trace.changes[net]) if t > 300 and level == "0")
    del trace.changes[net][k]
    with pytest.raises(cycle.CycleError):
        cycle.worst_stage(trace)


def test_unknown_level_fails(good):
    trace = copy(good)
    k = next(i for i, (t, _) in enumerate(trace.changes["rtz_v1_0"]) if t > 300)
    trace.changes["rtz_v1_0"][k] = (trace.changes["rtz_v1_0"][k][0], "x")
    with pytest.raises(cycle.CycleError, match="rtz_v1_0 is x"):
        cycle.worst_stage(trace)


def test_token_never_pulsed_fails(good):
    trace = copy(good)
    trace.changes["RTZ_TOKEN"] = [(0.0, "0")]
    with pytest.raises(cycle.CycleError, match="never pulsed"):
        cycle.worst_stage(trace)


@pytest.mark.parametrize("matrix, cycle_found, mean", [
    ([[1.0, None], [None, 2.0]], (1,), 2.0),
    ([[2.0, None], [None, 1.0]], (0,), 2.0),
    ([[1.0, 5.0], [1.0, 1.0]], (0, 1), 3.0),
    ([[None, None], [None, None]], None, None),
])
def test_best_cycle_in_both_orders(matrix, cycle_found, mean):
    found = cycle.best_cycle(matrix)
    if cycle_found is None:
        assert found is None
    else:
        assert found == (mean, cycle_found)


# ----------------------------------------------------------------------------------------
# VCD reader
# ----------------------------------------------------------------------------------------
def test_vcd_reader():
    changes, step = traces.read_vcd(CASES / "two_nets.vcd")
    assert step == pytest.approx(0.001)
    assert changes == {"a": [(0.0, "x"), (1.5, "1"), (2.75, "0")],
                       "b": [(0.0, "0"), (2.75, "1")]}


@pytest.mark.parametrize("text, message", [
    ("$timescale 1ps $end\n$scope module dut $end\n$var wire 1 ! a $end\n$upscope $end\n"
     "$enddefinitions $end\n#0\n1!\n#x5\n", "Expected decimal"),
    ("$scope module dut $end\n$var wire 1 ! a $end\n$upscope $end\n$enddefinitions $end\n"
     "#0\n1!\n", "before a time or timescale|no timescale"),
    ("$timescale 1ps $end\n$scope module top $end\n$var wire 1 ! a $end\n$upscope $end\n"
     "$enddefinitions $end\n#0\n1!\n", "no one-bit variable in scope dut"),
])
def test_vcd_reader_refuses(tmp_path, text, message):
    path = tmp_path / "bad.vcd"
    path.write_text(text)
    with pytest.raises(cycle.CycleError, match=message):
        traces.read_vcd(path)


def test_vcd_reader_missing_file(tmp_path):
    with pytest.raises(cycle.CycleError, match="no trace file"):
        traces.read_vcd(tmp_path / "none.vcd")


# ----------------------------------------------------------------------------------------
# Gate-level trace
# ----------------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gatesim")
    design, delays, cycles = gatesim.prepare(folder, "tt")
    result = gatesim.judge(gatesim.simulate(folder), cycles)
    assert result.failures == []
    return folder, design, delays, result


def test_limiting_cycle_gives_the_bench_period(bench):
    folder, design, delays, result = bench
    lines, failures = gate.limiting(folder / gatesim.TRACE_FILE, design.stages, result.periods)
    print("\n".join(lines))
    assert failures == []
    for name, found in gate.results(folder / gatesim.TRACE_FILE, design.stages).items():
        assert found.bench.last == cycle.LAST <= found.settled.last
        assert abs(found.bench.period - result.periods[name]) <= 0.001
        assert found.settled.limiting.kind == cycle.BUBBLE_TRIP
        assert abs(found.settled.limiting.mean - found.settled.period) <= 0.001


@pytest.mark.parametrize("shift, fails", [(0.0015, True), (-0.0015, True), (0.0005, False),
                                          (-0.0005, False)])
def test_disagreeing_period_fails(bench, shift, fails):
    folder, design, delays, result = bench
    periods = dict(result.periods, rto=result.periods["rto"] + shift)
    lines, failures = gate.limiting(folder / gatesim.TRACE_FILE, design.stages, periods)
    if fails:
        assert len(failures) == 1 and failures[0].startswith("rto: the trace's period")
    else:
        assert failures == []


def test_missing_bench_period_fails(bench):
    folder, design, delays, result = bench
    lines, failures = gate.limiting(folder / gatesim.TRACE_FILE, design.stages,
                                    {k: v for k, v in result.periods.items() if k != "twin"})
    assert failures == ["twin: no bench period to set beside its limiting cycle"]


KIT_STEP_NS = 0.010       # the kit's Verilog models run at `timescale 1ns/10ps


def test_traced_delays_against_the_sdf(bench):
    """Second computation, at every traced edge of a one-cell instance: the delay from its
    last-arriving input against the SDF's delay of that arc and edge. The kit's models round
    each delay to 10 ps; with rise and fall swapped most edges would miss."""
    folder, design, delays, result = bench
    changes, step = traces.read_vcd(folder / gatesim.TRACE_FILE)
    for ring in rings.MEASURED_RINGS:
        trace = cycle.Trace(ring, N, changes, step)
        shape = cycle.structure(ring, N)
        found = cycle.events(trace, shape, cycle.token_time(trace, shape))
        driven = {net: (inst, pin) for inst in shape.instances
                  for pin, net in inst.pins.items() if pin in rings.OUTPUTS}
        checked = swapped = 0
        for event in found:
            if event.net not in driven or not event.inputs:
                continue
            inst, out = driven[event.net]
            source = found[max(event.inputs, key=lambda i: found[i[0]].time)[0]].net
            pin = next(p for p, n in inst.pins.items() if n == source)
            if (inst.name, pin, out) not in delays.arcs:
                continue                                    # a twin kit-gate form
            rise, fall = delays.arcs[inst.name, pin, out]
            expected, other = (rise, fall) if event.level == 1 else (fall, rise)
            margin = (KIT_STEP_NS / 2 if inst.cell.startswith("sg13g2_") else 0) + 2 * step
            assert abs(event.delay - expected) <= margin, (inst.name, pin, event.time)
            checked += 1
            swapped += abs(event.delay - other) > margin
        print(f"  {ring.name}: {checked} edges within the SDF, {swapped} would miss if swapped")
        assert checked > 400
        assert swapped > checked / 2


def test_pair_loops_against_sdf_paths(bench):
    """Second computation of each pair loop: the longest SDF paths between the registers of
    the pair, forward and back, in each wave, summed; within 5%."""
    folder, design, delays, result = bench
    found = gate.results(folder / gatesim.TRACE_FILE, design.stages)
    for ring in rings.MEASURED_RINGS:
        builder = Builder(ring, N, wordmap.RING_MAP, wordmap.TOKEN)
        outputs = {k: {builder.q(k, bit, r) for bit in range(wordmap.BITS) for r in "tf"}
                   for k in range(N)}
        stops = set().union(*outputs.values())
        graph = gatesim.timing_graph([i for i in design.instances if i.ring == ring.name],
                                     delays)
        data = "rise" if ring.protocol.spacer == 0 else "fall"
        for k in range(N):
            after = (k + 1) % N
            total = 0.0
            for edge in (data, gatesim.FLIP[data]):
                total += gatesim.longest(graph, {(n, edge) for n in outputs[k]},
                                         {(n, edge) for n in outputs[after]}, stops)
                total += gatesim.longest(graph, {(n, edge) for n in outputs[after]},
                                         {(n, gatesim.FLIP[edge]) for n in outputs[k]}, stops)
            loop = found[ring.name].bench.pairs[k, after].mean
            print(f"  {ring.name} pair {k}-{after}: trace {loop:.4f} ns, SDF paths {total:.4f} ns")
            assert abs(loop / total - 1) < 0.05


# ----------------------------------------------------------------------------------------
# Start-up margin
# ----------------------------------------------------------------------------------------
def test_start_margin(good):
    """Uniform delays, N = 4: stage 0 acknowledges the token at 206 (token gate, C2, validity,
    two trees, inverter after TOKEN at 200); the first wave reaches stage 3 at 208, through
    the XOR into stage 1's bit 0 (205), the XOR into stage 2's bit 0 (208) and the map's
    plain wire from it."""
    margin, net = cycle.start_margin(good)
    assert margin == pytest.approx(2.0)
    assert net.startswith("rtz_q2_")


def test_start_margin_below_zero():
    """N = 3: the first wave reaches stage 2 through the map's plain wire at 205, before the
    acknowledge at 206."""
    margin, net = cycle.start_margin(model_trace(uniform, stages=3))
    assert margin == pytest.approx(-1.0)
    assert net == "rtz_q1_f0"


def test_start_margin_refuses_a_still_enable(good):
    trace = copy(good)
    trace.changes["rtz_en3"] = trace.changes["rtz_en3"][:2]
    with pytest.raises(cycle.CycleError, match="rtz_en3 never moves"):
        cycle.start_margin(trace)


def test_missing_trace_file_fails(tmp_path):
    with pytest.raises(cycle.CycleError, match="no trace file"):
        gate.limiting(tmp_path / gatesim.TRACE_FILE, N, {"rtz": 2.0, "rto": 2.0, "twin": 3.0})
