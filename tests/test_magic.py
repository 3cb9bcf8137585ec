# ----------------------------------------------------------------------------------------
# test_magic.py  Rebuild into the same mag folder drops removed Metal1
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import dataclasses

import klayout.db as db

from uvring import magic
from uvring.cells import uv_c2_1
from uvring.template import GDS


def metal1(gds) -> db.Region:
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell("uv_c2_1")
    assert top is not None, f"{gds} holds no uv_c2_1"
    assert round(ly.dbu * 1000, 6) == 1
    return db.Region(top.begin_shapes_rec(ly.layer(*GDS["Metal1"]))).merged()


# Regression: Magic's `load` read a stale CELL.mag left by an earlier build and painted over
# it, so a layout change did not reach the GDS.
def test_second_build_drops_removed_metal1(tmp_path):
    cell = uv_c2_1.layout()
    # X's run from d3 to the inverter's gate g6: the widest Metal1 rectangle on net X.
    run = max((r for r in cell.rects if r.layer == "metal1" and r.net == "X"), key=lambda r: r.x1 - r.x0)
    box = db.Region(db.Box(run.x0, run.y0, run.x1, run.y1))
    mag = tmp_path / "mag"

    # uv_c2_1 as drawn, then a copy without that run, both built into the same mag folder
    first = tmp_path / "first.gds"
    magic.run(cell, tmp_path / "work", mag, first)
    assert (box - metal1(first)).is_empty(), "the first build lacks X's run"

    changed = dataclasses.replace(cell, rects=[r for r in cell.rects if r is not run])
    second = tmp_path / "second.gds"
    magic.run(changed, tmp_path / "work", mag, second)
    assert not (box - metal1(second)).is_empty(), "X's run is still in the second GDS"
