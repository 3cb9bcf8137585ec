# ----------------------------------------------------------------------------------------
# test_ring_wiring.py  Wiring capacitance of each ring
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import pytest

from uvring.ring import wiring

NETLIST = """* written for this test
.subckt uv_ringtop RTZ_DONE TWIN_DONE VDD VSS
X0 a b c d sg13_lv_nmos w=1u l=0.13u
Cw0 RTZ_DONE twin_en0 2f
Cw1 rtz_en0 VSS 1.5e-15
Cw2 xrto_stage0_c2t0_x net_1_2_3_4 3e-16
Cw3 VDD VSS 4f
Cw4 net_1_2_3_4 net_5_6_7_8 0.25f
Cw5 twin_en0 rto_en0
+ 1f
.ends
"""


def test_couplings_split_and_loads_kept():
    totals = wiring.wiring(NETLIST)
    assert totals["rtz"] == pytest.approx(1.0 + 1.5)
    assert totals["twin"] == pytest.approx(1.0 + 0.5)
    assert totals["rto"] == pytest.approx(0.3 + 0.5)
    assert totals["other"] == pytest.approx(4.25)
    assert sum(totals.values()) == pytest.approx(2 + 1.5 + 0.3 + 4 + 0.25 + 1)


def test_owner_by_net_and_inner_node():
    assert wiring.owner("RTZ_QT0") == "rtz"
    assert wiring.owner("xtwin_stage0_c2t0_xaoi_net1") == "twin"
    assert wiring.owner("net_126_44_38_83") is None
    assert wiring.owner("VDD") is None


def test_garbled_capacitor_fails():
    with pytest.raises(wiring.WiringError, match="capacitance 'two' not read"):
        wiring.wiring("Cw0 rtz_a rtz_b two\n")
    with pytest.raises(wiring.WiringError, match="3 fields"):
        wiring.wiring("Cw0 rtz_a rtz_b\n")


def test_netlist_without_capacitors_fails():
    with pytest.raises(wiring.WiringError, match="no capacitor"):
        wiring.wiring("* empty\n.subckt x a\n.ends\n")
