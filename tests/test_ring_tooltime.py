# ----------------------------------------------------------------------------------------
# test_ring_tooltime.py  Tools' time of an ORFS run
# ----------------------------------------------------------------------------------------
from __future__ import annotations

from uvring.ring import tooltime

LINE = "Elapsed time: {clock}[h:]min:sec. CPU time: user {user} sys {sys} (100%). Peak memory: 1KB."


def test_steps_summed(tmp_path, capsys):
    (tmp_path / "2_1_floorplan.log").write_text(LINE.format(clock="0:01.50", user=1.0, sys=0.5))
    (tmp_path / "5_2_route.log").write_text("x\n" + LINE.format(clock="1:02.00", user=100.0, sys=2.0))
    assert tooltime.steps(tmp_path) == [("2_1_floorplan", 1.5, 1.5), ("5_2_route", 62.0, 102.0)]
    assert tooltime.main([str(tmp_path)]) == 0
    assert "== tools: 63.5 s wall, 103.5 s cpu in 2 steps" in capsys.readouterr().out


def test_hours_minutes_seconds():
    assert tooltime.seconds("1:00:01.5") == 3601.5


def test_no_time_fails(tmp_path):
    (tmp_path / "1_synth.log").write_text("Elapsed time: garbled\n")
    assert tooltime.main([str(tmp_path)]) == 1
    assert tooltime.main([str(tmp_path / "absent")]) == 1
