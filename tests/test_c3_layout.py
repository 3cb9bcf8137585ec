# ----------------------------------------------------------------------------------------
# test_c3_layout.py  Plan of the three-input cells and its refusals
# ----------------------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import replace

import pytest

from uvring import kit
from uvring.cells import uv_c3r_1 as c3r, uv_c3s_1 as c3s
from uvring.template import TemplateError


def test_columns_follow_the_euler_path_and_fit_eleven_sites():
    gates = [c3r.G1, c3r.G2, c3r.G3, c3r.G4, c3r.G5, c3r.G6, c3r.G7, c3r.G8, c3r.G9]
    assert gates == sorted(gates)
    assert c3r.G2 - c3r.G1 == kit.CONTACTED_PITCH
    # B's pad on g4 keeps Gat.b to g3 and g5
    assert c3r.G4 - c3r.PAD - (c3r.G3 + kit.GAT_A // 2) >= kit.GAT_B
    assert c3r.G5 - kit.GAT_A // 2 - (c3r.G4 + c3r.PAD) >= kit.GAT_B
    width = c3r.AR - c3r.A0 + 2 * kit.ACT_SIDE
    assert width == 5000 + 115                # the prediction, and g9 set out for RESET_B
    assert 10 * kit.SITE_W < width <= 11 * kit.SITE_W == c3r.SITES * kit.SITE_W


def test_every_signal_pin_lands_on_its_own_metal2_track():
    for cell in (c3r.layout(), c3s.layout()):
        tracks = [pin.access[0] for pin in cell.pins]
        assert len(set(tracks)) == len(tracks) == 5, tracks


def test_mirrored_cell_swaps_the_networks():
    cell = c3s.layout()
    n = [r for r in cell.rects if r.layer == "ndiff"]
    p = [r for r in cell.rects if r.layer == "pdiff"]
    assert max(r.y1 for r in n) <= kit.NWELL_Y0 - kit.NW_D
    assert min(r.y0 for r in p) >= kit.NWELL_Y0 + kit.NW_C
    nets = {r.net for r in cell.rects if r.layer == "metal1"}
    assert {"sp", "kp", "kn", "SET"} <= nets and "rn" not in nets and "RESET_B" not in nets


@pytest.mark.parametrize("sites, change, message", [
    (10, {}, "Activ ends at"),
    (11, {"p_par": c3r.P_Y1 - 1200}, "no parallel device wider"),
    (11, {"p_par": c3r.P_K[0] + 5, "p_inv": c3r.P_K[0] + 5}, "must cover the keeper band"),
])
def test_plans_that_do_not_fit_are_refused(sites, change, message):
    with pytest.raises(TemplateError, match=message):
        c3r.draw("uv_case", sites, replace(c3r.ROWS, **change), False, {}, {})
