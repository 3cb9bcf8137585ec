# ----------------------------------------------------------------------------------------
# test_access.py  The access-point rule on small GDS cases
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import klayout.db as db
import pytest

from uvring.template import GDS, AccessError, access_points

TOP = "uv_case"

# A Via1 landing by hand from the kit's rules (V1.a 0.19 um cut, V1.c 0.01 um, V1.c1 0.05 um):
# Metal1 0.29 x 0.21 um with endcaps on x, 0.21 x 0.29 um with endcaps on y. Both are centred
# on the track point (0.96, 1.68) um, in nm.
LANDING_X = (960 - 145, 1680 - 105, 960 + 145, 1680 + 105)      # 815 1575 1105 1785
LANDING_Y = (960 - 105, 1680 - 145, 960 + 105, 1680 + 145)      # 855 1535 1065 1825


def write_case(path, pins) -> str:
    """A top cell with, for each (name, box in nm), Metal1 8/0 and pin 8/2 over the box and,
    where name is not None, its label on 8/25 at the box centre; dbu 0.001 um."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(TOP)
    m1, pin, text = (ly.layer(*GDS[k]) for k in ("Metal1", "Metal1.pin", "Metal1.text"))
    for name, box in pins:
        b = db.Box(*box)
        top.shapes(m1).insert(b)
        top.shapes(pin).insert(b)
        if name is not None:
            top.shapes(text).insert(db.Text(name, db.Trans(b.center())))
    ly.write(str(path))
    return str(path)


# ----------------------------------------------------------------------------------------
# Landing on the track grid
# ----------------------------------------------------------------------------------------
@pytest.mark.parametrize("box", [LANDING_X, LANDING_Y], ids=["endcaps_x", "endcaps_y"])
def test_landing_on_grid_passes(tmp_path, box):
    gds = write_case(tmp_path / "a.gds", [("A", box)])
    assert access_points(gds, TOP, ["A"]) == {"A": (960, 1680)}


# ----------------------------------------------------------------------------------------
# Landing 5 nm off the grid
# ----------------------------------------------------------------------------------------
@pytest.mark.parametrize("dx,dy", [(5, 0), (-5, 0), (0, 5), (0, -5)])
def test_landing_5nm_off_grid_fails(tmp_path, dx, dy):
    x0, y0, x1, y1 = LANDING_X
    gds = write_case(tmp_path / "b.gds", [("A", (x0 + dx, y0 + dy, x1 + dx, y1 + dy))])
    with pytest.raises(AccessError, match="pin A: no Via1 landing"):
        access_points(gds, TOP, ["A"])


# ----------------------------------------------------------------------------------------
# Pin shape without a label
# ----------------------------------------------------------------------------------------
def test_pin_shape_without_label_fails(tmp_path):
    gds = write_case(tmp_path / "c.gds", [(None, LANDING_X)])
    with pytest.raises(AccessError, match="pin A: no Metal1 label"):
        access_points(gds, TOP, ["A"])


# ----------------------------------------------------------------------------------------
# Pin missing from the layout
# ----------------------------------------------------------------------------------------
def test_pin_not_in_layout_fails(tmp_path):
    gds = write_case(tmp_path / "d.gds", [("A", LANDING_X)])
    with pytest.raises(AccessError, match="pin B") as err:
        access_points(gds, TOP, ["A", "B"])
    assert "pin A" not in str(err.value)


# ----------------------------------------------------------------------------------------
# Garbled GDS
# ----------------------------------------------------------------------------------------
def _garble_tail(raw: bytes) -> bytes:
    return raw[:4] + b"\xff" * (len(raw) - 4)


def _truncate(raw: bytes) -> bytes:
    return raw[: len(raw) // 2]


def _text(raw: bytes) -> bytes:
    return b"this is not a GDS stream\n" * 16


@pytest.mark.parametrize("garble", [_garble_tail, _truncate, _text], ids=["ff_tail", "truncated", "text"])
def test_garbled_file_is_access_error(tmp_path, garble):
    good = tmp_path / "good.gds"
    write_case(good, [("A", LANDING_X)])
    bad = tmp_path / "bad.gds"
    bad.write_bytes(garble(good.read_bytes()))
    with pytest.raises(AccessError, match="cannot read"):
        access_points(str(bad), TOP, ["A"])


# ----------------------------------------------------------------------------------------
# uv_c2_1 as built
# ----------------------------------------------------------------------------------------
def test_uv_c2_1_pins_have_access_points(tmp_path, uvring_cli):
    build = tmp_path / "build"
    run = uvring_cli("views", "uv_c2_1", "--build", str(build))
    assert run.returncode == 0, run.stderr
    spots = access_points(str(build / "gds" / "uv_c2_1.gds"), "uv_c2_1", ["A", "B", "Q"])
    assert sorted(spots) == ["A", "B", "Q"]
    for name, (x, y) in spots.items():
        assert x % 480 == 0 and y % 420 == 0, f"{name} at ({x}, {y}) nm is off the track grid"
