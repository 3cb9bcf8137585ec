# ----------------------------------------------------------------------------------------
# test_netlist.py  CDL writer on uv_c2_1 and the Device checks
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import pytest

from uvring.cells import uv_c2_1 as c2
from uvring.netlist import Device, NetlistError, cdl


def parsed_devices() -> list[dict]:
    """Device lines of uv_c2_1's CDL (M... d g s b kind ...), each with the block named by the
    "* block (...)" comment above it."""
    text = cdl(c2.NAME, c2.PORTS, c2.DIRECTIONS, c2.DEVICES, ["test_netlist"])
    block, out = None, []
    for line in text.splitlines():
        if line.startswith("* block ("):
            block = line[len("* block ("):].split(")")[0]
        elif line.startswith("* "):
            block = None
        elif line[:1].upper() == "M":
            name, d, g, s, b, kind = line.split()[:6]
            out.append(dict(name=name, d=d, g=g, s=s, b=b, kind=kind, block=block))
    return out


def test_twelve_lv_devices():
    devs = parsed_devices()
    assert len(devs) == 12
    assert {d["kind"] for d in devs} <= {"sg13_lv_nmos", "sg13_lv_pmos"}


def test_node_x_joins_block_0_and_block_1():
    devs = parsed_devices()
    assert any(d["block"] == "0" and d["d"] == "X" for d in devs)
    inverter = [d for d in devs if d["block"] == "1"]
    assert len(inverter) == 2
    assert all(d["g"] == "X" for d in inverter)


def test_unknown_device_kind_refused():
    with pytest.raises(NetlistError, match="unknown device kind"):
        Device("MN0", "nfet_01v8", "Q", "A", "VSS", 740, "0")


def test_repeated_device_names_refused():
    twice = [Device("MN0", "sg13_lv_nmos", "Q", "A", "VSS", 740, "0")] * 2
    with pytest.raises(NetlistError, match="repeated device names"):
        cdl("uv_case", ["A", "Q", "VDD", "VSS"], {"A": "I", "Q": "O", "VDD": "B", "VSS": "B"}, twice, [])
