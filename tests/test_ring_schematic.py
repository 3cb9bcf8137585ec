# ----------------------------------------------------------------------------------------
# test_ring_schematic.py  CDL of the routed block from its netlist
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import copy
import tomllib
from pathlib import Path

import pytest

from uvring.ring import census, rings, schematic

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "ring"


@pytest.fixture(scope="module")
def module():
    return census.read_module(CASES / "small_block.v")


@pytest.fixture(scope="module")
def ports(module):
    cells = {cell["type"] for cell in module["cells"].values()}
    return schematic.cell_ports(cells, REPO / "cdl", schematic.kit_cdl())


def cards(text: str) -> dict[str, list[str]]:
    """Each card's fields, continuation lines joined, by its first field."""
    joined = text.replace("\n+ ", " ").splitlines()
    return {line.split()[0]: line.split()[1:] for line in joined if line and line[0] != "*"}


def test_pins_mapped_by_name_in_each_cells_order(module, ports):
    assert ports["sg13g2_or2_1"] == ["X", "A", "B", "VDD", "VSS"]      # the kit: output first
    assert ports["uv_c2_1"] == ["A", "B", "Q", "VDD", "VSS"]
    found = cards(schematic.schematic(module, ports, ["test"]))
    assert found[".SUBCKT"] == ["uv_ringtop", "Q", "A", "B", "VDD", "VSS"]
    assert found["Xgate_or"] == ["n1", "A", "B", "VDD", "VSS", "sg13g2_or2_1"]
    assert found["Xgate_c2"] == ["A", "n1", "n2", "VDD", "VSS", "uv_c2_1"]
    assert found["Xgate_inv"] == ["Q", "n2", "VDD", "VSS", "sg13g2_inv_1"]


def test_unconnected_pin_fails(module, ports):
    broken = copy.deepcopy(module)
    del broken["cells"]["gate_c2"]["connections"]["B"]
    with pytest.raises(schematic.SchematicError,
                       match=r"gate_c2 \(uv_c2_1\): pin B is not connected"):
        schematic.schematic(broken, ports, ["test"])


def test_constant_tie_fails(module, ports):
    broken = copy.deepcopy(module)
    broken["cells"]["gate_or"]["connections"]["A"] = ["0"]
    with pytest.raises(schematic.SchematicError, match="gate_or.A: tied to the constant"):
        schematic.schematic(broken, ports, ["test"])


def test_pin_the_cell_lacks_fails(module, ports):
    broken = copy.deepcopy(module)
    pins = broken["cells"]["gate_inv"]["connections"]
    pins["Z"] = pins["A"]
    with pytest.raises(schematic.SchematicError, match="pin Z is not a port of the cell"):
        schematic.schematic(broken, ports, ["test"])


def test_cell_with_no_view_fails(tmp_path):
    with pytest.raises(schematic.SchematicError, match="nokit_cell_1: no .SUBCKT"):
        schematic.cell_ports({"nokit_cell_1"}, REPO / "cdl", schematic.kit_cdl())
    with pytest.raises(schematic.SchematicError, match="the kit's CDL is not found"):
        schematic.cell_ports({"sg13g2_inv_1"}, REPO / "cdl", tmp_path / "nokit.cdl")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(census.CensusError, match="not found"):
        census.read_module(tmp_path / "6_final.v")


def test_continuation_lines_are_read():
    text = ".SUBCKT cell_a A B\n+ Q VDD VSS\n.ENDS\n.subckt cell_b Y A VDD VSS w=1\n"
    assert schematic.subckt_ports(text) == {"cell_a": ["A", "B", "Q", "VDD", "VSS"],
                                           "cell_b": ["Y", "A", "VDD", "VSS"]}


def test_config_ports_are_the_routed_module_order_then_supplies():
    config = tomllib.loads((REPO / "signoff" / "uvring.toml").read_text())
    cell = next(c for c in config["cell"] if c["name"] == "uv_ringtop")
    written = sorted(name for _, name in rings.block().ports)
    # OpenROAD writes the module's ports sorted by name
    assert cell["ports"].split() == written + ["VDD", "VSS"]
