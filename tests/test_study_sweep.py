# ----------------------------------------------------------------------------------------
# test_study_sweep.py  Gate-level sweep command and its tables
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import pytest

from uvring.study import cycle, sweep


def test_sweep_at_n3(tmp_path, capsys):
    assert sweep.main(["--out", str(tmp_path), "--stages", "3", "--run", "a test"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == f"Gate-level sweep at tt (a test), {sweep.COMPLETIONS} data completions a ring"
    rows = [line for line in out if line.startswith(("| 3 | rtz", "| 3 | rto", "| 3 | twin"))]
    margins = [line for line in out if line.startswith("| 3 | ") and line not in rows]
    assert len(margins) == 1 and margins[0].count(" ps") == 0 and "q1_" in margins[0]
    assert [row.split(" | ")[1] for row in rows] == ["rtz", "rto", "twin"]
    for row in rows:
        fields = [f.strip() for f in row.strip("|").split("|")]
        kind, mean = fields[3].rsplit(" ", 1)
        late_kind, late_mean = fields[5].rsplit(" ", 1)
        assert kind == late_kind == cycle.BUBBLE_TRIP
        assert abs(float(fields[2]) - float(mean)) <= 0.001             # bench against cycle
        assert abs(float(fields[4]) - float(late_mean)) <= 0.001        # late window
        assert float(fields[7]) == float(late_mean)                     # the bubble trip
    assert (tmp_path / "sweep.md").read_text().splitlines()[0] == out[0]
    assert not any("Gate classes" in line for line in out)              # N = 4 only


@pytest.mark.parametrize("stages, message", [("5", "multiple of the map's order"),
                                             ("three", "invalid literal")])
def test_sweep_refuses(tmp_path, capsys, stages, message):
    assert sweep.main(["--out", str(tmp_path), "--stages", stages]) == 1
    assert message in capsys.readouterr().err


def test_share_table_sums_to_f_and_b(tmp_path, capsys):
    assert sweep.main(["--out", str(tmp_path), "--stages", "4"]) == 0
    out = capsys.readouterr().out.splitlines()
    rows = {tuple(f.strip() for f in line.strip("|").split("|")[:2]): line for line in out
            if line.startswith(("| rtz |", "| rto |", "| twin |"))}
    assert set(rows) == {(r, a) for r in ("rtz", "rto", "twin") for a in ("f", "b")}
    for (ring, arc), line in rows.items():
        fields = [f.strip() for f in line.strip("|").split("|")]
        parts = [float(f.split()[0]) for f in fields[2:-1] if f]
        assert sum(parts) == pytest.approx(float(fields[-1]), abs=0.2)
        percents = [int(f.split("(")[1].rstrip("%)")) for f in fields[2:-1] if f]
        assert 98 <= sum(percents) <= 102
