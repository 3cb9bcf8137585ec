# ----------------------------------------------------------------------------------------
# test_study_extracted.py  Study deck and waveform traces of the extracted rings
# ----------------------------------------------------------------------------------------
from __future__ import annotations

from pathlib import Path

import pytest

from uvring.charz import runner
from uvring.ring import rings
from uvring.study import cycle, extracted, traces

REPO = Path(__file__).resolve().parents[1]
BENCH = REPO / "tests" / "cases" / "study" / "bench_small.sp"
TT = runner.Corner("tt", "tt", 1.2, 27.0)
RTZ = rings.RINGS[0]


@pytest.fixture(scope="module")
def design():
    return rings.block()


# ----------------------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------------------
def test_deck_keeps_the_bench_stimulus(design, tmp_path):
    bench = BENCH.read_text()
    text = extracted.deck(bench, tmp_path / "block.spice", TT, design.stages, design)
    lines = text.splitlines()
    assert lines[0].startswith("uv_ringtop ring bench")
    assert f".include {(tmp_path / 'block.spice').resolve()}" in lines
    assert ".lib cornerMOSlv.lib mos_tt" in lines and ".param vdd=1.2" in lines
    body = bench.splitlines()[1:bench.splitlines().index(".control")]
    assert all(line in lines for line in body if line)          # sources, xdut, nodeset
    assert "tran 50p 60n 0 50p" in lines
    assert not any(line.startswith(("meas", "let", "echo")) for line in lines)
    wrdata = [line for line in lines if line.startswith("wrdata ")]
    assert [w.split()[1] for w in wrdata] == ["rtz.data", "rto.data", "twin.data"]
    nets = {n for i in cycle.structure(RTZ, 4).instances for n in i.pins.values()}
    assert len(wrdata[0].split()) - 2 == len(nets)
    assert "v(rtz_qt0)" in wrdata[0] and "v(xdut.rtz_q1_t0)" in wrdata[0]


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace(".control\n", ""), "0 .control"),
    (lambda t: t.replace("tran 50p", "tran 50p 60n\ntran 50p"), "2 tran"),
    (lambda t: t.replace("Xdut", "Xblock"), "no xdut"),
    (lambda t: "\n".join(t.splitlines()[1:]), "no title"),
])
def test_deck_refuses_a_garbled_bench(design, tmp_path, edit, message):
    with pytest.raises(extracted.StudyError, match=message):
        extracted.deck(edit(BENCH.read_text()), tmp_path / "b.spice", TT, design.stages, design)


@pytest.mark.parametrize("tran, stop, step", [("tran 50p 60n 0 50p", 60e-9, 0.05),
                                              ("tran 10p 5n", 5e-9, 0.01)])
def test_tran_fields(tran, stop, step):
    assert extracted.stop_time(tran) == pytest.approx(stop)
    assert extracted.max_step(tran) == pytest.approx(step)


def test_tran_garbled():
    with pytest.raises(extracted.StudyError):
        extracted.stop_time("tran")
    with pytest.raises(extracted.StudyError):
        extracted.max_step("tran 5x")


# ----------------------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------------------
def write_wrdata(path: Path, waves: dict[str, list[tuple[float, float]]]) -> None:
    """Piecewise-linear waves (time s, volts) on the union of their corners, in the layout of
    ngspice's wrdata with wr_singlescale and wr_vecnames."""
    times = sorted({t for wave in waves.values() for t, _ in wave})

    def value(wave, t):
        for (t0, v0), (t1, v1) in zip(wave, wave[1:]):
            if t0 <= t <= t1:
                return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
        return wave[-1][1]

    rows = [" time " + " ".join(waves)]
    rows += [" ".join(f"{x:.12e}" for x in [t] + [value(w, t) for w in waves.values()])
             for t in times]
    path.write_text("\n".join(rows) + "\n")


def test_crossings_at_half_supply(tmp_path):
    path = tmp_path / "two.data"
    write_wrdata(path, {"v(a)": [(0, 0), (1e-9, 0), (1.1e-9, 1.2), (3e-9, 1.2)],
                        "v(xdut.b)": [(0, 1.2), (2e-9, 1.2), (2.4e-9, 0), (3e-9, 0)]})
    found = extracted.changes(path, {"v(a)": "A", "v(xdut.b)": "b"}, 3e-9, 1.2)
    assert found["A"] == [(0.0, "0"), (pytest.approx(1.05), "1")]
    assert found["b"] == [(0.0, "1"), (pytest.approx(2.2), "0")]


def test_truncated_and_garbled_waveforms_fail(tmp_path):
    path = tmp_path / "two.data"
    write_wrdata(path, {"v(a)": [(0, 0), (1e-9, 0), (2e-9, 1.2)]})
    with pytest.raises(extracted.StudyError, match="before the stop time"):
        extracted.changes(path, {"v(a)": "A"}, 3e-9, 1.2)
    with pytest.raises(extracted.StudyError, match="header lacks"):
        extracted.changes(path, {"v(b)": "B"}, 2e-9, 1.2)
    path.write_text(path.read_text().replace("e-09", "e-0x", 1))
    with pytest.raises(extracted.StudyError, match="not numeric"):
        extracted.changes(path, {"v(a)": "A"}, 2e-9, 1.2)
    with pytest.raises(extracted.StudyError, match="no output file"):
        extracted.changes(tmp_path / "none.data", {"v(a)": "A"}, 2e-9, 1.2)


def test_model_trace_through_waveforms(design, tmp_path):
    """The event model's rtz, each level change drawn as a 0.2 ns ramp centred on its time
    and read back through the waveform reader, gives worst_stage's figures unchanged."""
    shape = cycle.structure(RTZ, design.stages)
    trace = traces.model_trace(design.instances, RTZ, design.stages,
                               {name: 1.0 for name in shape.roles})
    ports = {name for _, name in design.ports}
    names = extracted.probes(RTZ, design.stages, ports)
    waves, stop = {}, 0.0
    for probe, net in names.items():
        points, level = [], None
        for time, new in cycle.levels_of(trace, net):
            volts = 1.2 * int(new)
            if level is None:
                points.append((0.0, volts))
            else:
                points += [((time - 0.1) * 1e-9, 1.2 * level), ((time + 0.1) * 1e-9, volts)]
            level = int(new)
        waves[probe] = points
        stop = max(stop, points[-1][0])
    for probe in waves:
        waves[probe].append((stop + 1e-9, waves[probe][-1][1]))
    path = tmp_path / "rtz.data"
    write_wrdata(path, waves)
    found = extracted.changes(path, names, stop, 1.2)
    result = cycle.worst_stage(cycle.Trace(RTZ, design.stages, found, 0.001))
    reference = cycle.worst_stage(trace)
    assert result.limiting.kind == reference.limiting.kind == cycle.BUBBLE_TRIP
    assert result.limiting.mean == pytest.approx(reference.limiting.mean, abs=1e-6)
    assert result.pair == reference.pair


def test_command_without_its_inputs_fails(tmp_path, capsys):
    code = extracted.main(["--bench", str(tmp_path / "bench.sp"), "--netlist",
                           str(tmp_path / "block.spice"), "--out", str(tmp_path / "study")])
    assert code == 1
    assert "bench.sp: not found" in capsys.readouterr().err
