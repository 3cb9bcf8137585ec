# ----------------------------------------------------------------------------------------
# test_template.py  Whole sites, the 5 nm grid and tie contacts
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import pytest

from uvring.template import Rect, TemplateError, cell_width_sites, row_cell


@pytest.mark.parametrize("width_nm", [3850, 0])
def test_width_not_whole_sites_refused(width_nm):
    for make in (lambda: cell_width_sites(width_nm), lambda: row_cell("uv_case", width_nm)):
        with pytest.raises(TemplateError, match="not a whole number of 0.48 um sites"):
            make()


def test_rect_off_5nm_grid_refused():
    with pytest.raises(TemplateError, match="off the 5 nm grid"):
        Rect("metal1", 0, 0, 162, 160)


def test_row_cell_8_sites():
    c = row_cell("uv_case", 8 * 480)
    assert (c.sites, c.width, c.height) == (8, 3840, 3780)
    for layer, y in (("psc", 0), ("nsc", 3780)):
        cuts = [r for r in c.rects if r.layer == layer]
        centres = sorted(((r.x0 + r.x1) // 2, (r.y0 + r.y1) // 2) for r in cuts)
        assert centres == [(240 + 480 * k, y) for k in range(8)], layer
        assert all((r.x1 - r.x0, r.y1 - r.y0) == (160, 160) for r in cuts), layer
