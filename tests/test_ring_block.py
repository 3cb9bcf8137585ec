# ----------------------------------------------------------------------------------------
# test_ring_block.py  Report figures of the routed block
# ----------------------------------------------------------------------------------------
from __future__ import annotations

from pathlib import Path

import pytest

from uvring.ring import block

CASES = Path(__file__).parent / "cases" / "ring"


@pytest.fixture
def dumped():
    return block.parse((CASES / "block_dump.txt").read_text())


def test_figures_by_hand(dumped):
    figs = block.figures(dumped)
    # 1.44 x 3.78 + 9.12 x 3.78 + 0.96 x 3.78 um2 in a 16 x 6 um core, fill aside
    assert figs["cell_area_um2"] == pytest.approx(11.52 * 3.78)
    assert figs["utilisation"] == pytest.approx(11.52 * 3.78 / 96.0)
    assert figs["die_um"] == (20.0, 10.0) and figs["core_um"] == (16.0, 6.0)
    assert figs["fill"] == 1
    assert figs["census"] == {"rtz": {"sg13g2_inv_2": 1}, "rto": {"uv_drreg_s_1": 1},
                              "twin": {"sg13g2_inv_1": 1}}


def test_report_holds_run_and_figures(dumped):
    text = block.report(block.figures(dumped), block.route_metrics(CASES / "route.json"),
                        "commit abc1234, make block")
    assert "commit abc1234, make block" in text
    assert "20.00 um x 10.00 um" in text and "45.4%" in text and "10712 um" in text


def test_instance_outside_rings_fails(dumped):
    dumped.instances.append(("buffer1", "sg13g2_buf_1", (0, 0, 960, 3780)))
    with pytest.raises(block.BlockError, match="buffer1 .sg13g2_buf_1. belongs to no ring"):
        block.figures(dumped)


@pytest.mark.parametrize("old, new", [
    ("dbu 1000\n", ""),
    ("end\n", ""),
    ("core 2000 2000 18000 8000", "core 2000 2000 18000"),
    ("inst rtz_stage0_ack sg13g2_inv_2 2000 2000 3440 5780", "inst rtz_stage0_ack sg13g2_inv_2 2000 x 3440 5780"),
])
def test_garbled_dump_fails(old, new):
    text = (CASES / "block_dump.txt").read_text()
    assert old in text
    with pytest.raises(block.BlockError):
        block.parse(text.replace(old, new))


def test_route_metrics_missing_or_garbled(tmp_path):
    with pytest.raises(block.BlockError, match="not found"):
        block.route_metrics(tmp_path / "absent.json")
    (tmp_path / "garbled.json").write_text("{\"detailedroute__route__wirelength\": ")
    with pytest.raises(block.BlockError, match="not JSON"):
        block.route_metrics(tmp_path / "garbled.json")
    (tmp_path / "short.json").write_text("{\"detailedroute__route__wirelength\": 1}")
    with pytest.raises(block.BlockError, match="no detailedroute__route__drc_errors"):
        block.route_metrics(tmp_path / "short.json")


def test_missing_odb_fails(tmp_path):
    with pytest.raises(block.BlockError, match="not found"):
        block.dump(tmp_path / "absent.odb")


def test_utilisation_against_the_flow(dumped, tmp_path):
    figs = block.figures(dumped)
    near, far = tmp_path / "near.json", tmp_path / "far.json"
    near.write_text(f'{{"finish__design__instance__utilization": {figs["utilisation"] + 0.004}}}')
    far.write_text(f'{{"finish__design__instance__utilization": {figs["utilisation"] - 0.006}}}')
    assert block.check_utilisation(figs, near) == pytest.approx(figs["utilisation"] + 0.004)
    with pytest.raises(block.BlockError, match="utilisation"):
        block.check_utilisation(figs, far)
