# ----------------------------------------------------------------------------------------
# test_charz_inverter.py  Cross-check on the kit's sg13g2_inv_1 against its Liberty
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import re
from bisect import bisect_right

from uvring import kit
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


def liberty_cell(text: str, cell: str) -> str:
    start = text.index(f"cell ({cell})")
    depth, i = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        if depth == 0:
            return text[start:i]
        i += 1


def liberty_table(block: str, name: str) -> tuple[list[float], list[float], list[list[float]]]:
    body = re.search(rf"{name} \([^)]*\) \{{(.*?)\}}", block, re.DOTALL).group(1)
    numbers = lambda s: [float(x) for x in s.replace('"', "").replace("\\", "").split(",")]
    index_1 = numbers(re.search(r"index_1 \(\"([^\"]*)\"\)", body).group(1))
    index_2 = numbers(re.search(r"index_2 \(\"([^\"]*)\"\)", body).group(1))
    rows = re.findall(r"\"([^\"]*)\"", re.search(r"values \((.*?)\);", body, re.DOTALL).group(1))
    return index_1, index_2, [numbers(row) for row in rows]


def bilinear(index_1, index_2, values, x, y) -> float:
    i = min(max(bisect_right(index_1, x) - 1, 0), len(index_1) - 2)
    j = min(max(bisect_right(index_2, y) - 1, 0), len(index_2) - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def test_bilinear_on_a_known_plane():
    values = [[1.0, 3.0], [5.0, 7.0]]       # 1 + 4 x + 2 y on the unit square
    assert abs(bilinear([0.0, 1.0], [0.0, 1.0], values, 0.25, 0.5) - 3.0) < 1e-12


def test_inverter_delays_against_the_kit_liberty(tmp_path, capsys):
    stdcell = kit.pdk_root() / "libs.ref" / "sg13g2_stdcell"
    netlist = stdcell / "spice" / "sg13g2_stdcell.spice"
    liberty = (stdcell / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib").read_text()
    block = liberty_cell(liberty, "sg13g2_inv_1")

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
    for edge, table in (("rise", "cell_rise"), ("fall", "cell_fall"),
                        ("rise_slew", "rise_transition"), ("fall_slew", "fall_transition"),
                        ("rise_energy", "rise_power"), ("fall_energy", "fall_power")):
        kits[edge] = 1e3 * bilinear(*liberty_table(block, table), TRANSITION_PS / 1e3, LOAD_FF / 1e3)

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
