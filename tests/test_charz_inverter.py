# ----------------------------------------------------------------------------------------
# test_charz_inverter.py  Cross-check on the kit's sg13g2_inv_1 against its Liberty
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import pytest

from uvring import kit, liberty
from uvring.charz.characteriser import characterise

TRANSITION_PS = 33.0
LOAD_FF = 10.0

# The characteriser measures the kit's own inverter (its schematic netlist, read where it lies
# in the kit) at 33 ps and 10 fF, tt, and the rise and fall delays (and slews) are compared
# with cell_rise and cell_fall (rise_transition, fall_transition) of the kit's typical Liberty,
# interpolated bilinearly in its 7 x 7 grid. The kit's tables come from a characterisation
# whose netlist and settings are not known here, and bilinear interpolation between 18.6 and
# 96.6 ps, 1 and 23.4 fF departs from a curved table, so the bound is 25%: loose for both,
# tight enough to catch a factor of 2. Note that the kit's rise and fall delays differ by only
# 11% at this point, so the bound alone would pass swapped edges: they are caught by the
# measurement itself (the output must start at its old rail and cross 50% in the stated
# direction), by the edge pairs asserted below, and by requiring the rise-rise, fall-fall
# pairing to lie closer to the kit than the swapped one.
BOUND = 0.25

# Rise plus fall switching energy against rise_power plus fall_power, within the factor 1.35
# that the arcs check of the sign-off applies to energy (how it splits between edges differs).
ENERGY_FACTOR = 1.35


@pytest.fixture(scope="module")
def typical() -> liberty.Group:
    stdcell = kit.pdk_root() / "libs.ref" / "sg13g2_stdcell"
    return liberty.read_library(stdcell / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")


def test_inverter_delays_against_the_kit_liberty(tmp_path, capsys, typical):
    netlist = kit.pdk_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    cell = typical.find("cell", "sg13g2_inv_1")
    assert len(cell) == 1
    output = cell[0].find("pin", "Y")[0]
    groups = {"timing": output.find("timing"), "internal_power": output.find("internal_power")}
    assert [len(found) for found in groups.values()] == [1, 1], groups

    # an inverter's output moves with every input edge: no still state for its capacitance
    result = characterise("sg13g2_inv_1", "INV", netlist, "tt", [TRANSITION_PS], [LOAD_FF],
                          jobs=1, build=tmp_path, echo=lambda line: None, parts=("arcs", "static"))
    ours = {}
    for arc in result["arcs"]:
        point = arc["points"][0]
        ours[arc["output_edge"]] = point
        assert (arc["pin_edge"], arc["output_edge"]) in (("rise", "fall"), ("fall", "rise"))

    # Liberty: ns and pF
    kits = {}
    for edge, kind, table in (("rise", "timing", "cell_rise"), ("fall", "timing", "cell_fall"),
                              ("rise_slew", "timing", "rise_transition"),
                              ("fall_slew", "timing", "fall_transition"),
                              ("rise_energy", "internal_power", "rise_power"),
                              ("fall_energy", "internal_power", "fall_power")):
        kits[edge] = 1e3 * liberty.lookup(groups[kind][0].find(table)[0], TRANSITION_PS / 1e3,
                                          LOAD_FF / 1e3, f"sg13g2_inv_1 {table}")

    with capsys.disabled():
        print(f"\nsg13g2_inv_1, tt (1.2 V, 25 C), {TRANSITION_PS:g} ps, {LOAD_FF:g} fF, "
              f"uvring.charz against sg13g2_stdcell_typ_1p20V_25C (bilinear):")
        for edge in ("rise", "fall"):
            print(f"  cell_{edge}: ours {ours[edge]['delay_ps']:.2f} ps, kit {kits[edge]:.2f} ps, "
                  f"{100 * (ours[edge]['delay_ps'] / kits[edge] - 1):+.1f}%")
        for edge in ("rise", "fall"):
            slew = kits[f"{edge}_slew"]
            print(f"  {edge}_transition: ours {ours[edge]['slew_ps']:.2f} ps, kit {slew:.2f} ps, "
                  f"{100 * (ours[edge]['slew_ps'] / slew - 1):+.1f}%")
        ours_energy = ours["rise"]["energy_fJ"] + ours["fall"]["energy_fJ"]
        kit_energy = kits["rise_energy"] + kits["fall_energy"]
        print(f"  rise + fall energy: ours {ours_energy:.3f} fJ, kit {kit_energy:.3f} fJ")

    # Swapped edges: the pairing rise-rise, fall-fall must lie closer than rise-fall, fall-rise
    matched = sum(abs(ours[e]["delay_ps"] - kits[e]) for e in ("rise", "fall"))
    swapped = sum(abs(ours[a]["delay_ps"] - kits[b]) for a, b in (("rise", "fall"), ("fall", "rise")))
    assert matched < swapped, (matched, swapped)
    for edge in ("rise", "fall"):
        assert abs(ours[edge]["delay_ps"] / kits[edge] - 1) <= BOUND, edge
        assert abs(ours[edge]["slew_ps"] / kits[f"{edge}_slew"] - 1) <= BOUND, edge
    assert 1 / ENERGY_FACTOR <= ours_energy / kit_energy <= ENERGY_FACTOR
