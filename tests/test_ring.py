# ----------------------------------------------------------------------------------------
# test_ring.py  Word map, ring writer, event model and census
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from uvring import kitgates
from uvring.ring import census, libcells, model, rings, wordmap
from uvring.ring.__main__ import main

CASES = Path(__file__).parent / "cases" / "ring"
REPO = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def design():
    return rings.block()


@pytest.fixture(scope="module")
def written(design, tmp_path_factory):
    path = tmp_path_factory.mktemp("ring") / "uv_ringtop.v"
    path.write_text(rings.verilog(design, ["test_ring"]))
    return path


# ----------------------------------------------------------------------------------------
# Word map
# ----------------------------------------------------------------------------------------
def test_map_invertible_with_order_5():
    assert wordmap.invertible(wordmap.RING_MAP)
    assert wordmap.order(wordmap.RING_MAP) == 5
    sequence = [wordmap.power(wordmap.RING_MAP, wordmap.TOKEN, k) for k in range(6)]
    assert [wordmap.text(w) for w in sequence] == ["0010", "0110", "1010", "1111", "0001", "0010"]


@pytest.mark.parametrize("stages", [5, 10])
def test_multiple_of_5_refused(stages):
    with pytest.raises(wordmap.MapError, match=f"N = {stages} is a multiple of the map's order 5"):
        wordmap.check(wordmap.RING_MAP, stages)
    with pytest.raises(wordmap.MapError):
        rings.block(stages)


def test_stage0_bits_take_both_values_at_n4():
    seen = wordmap.check(wordmap.RING_MAP, 4)
    assert [wordmap.text(w) for w in seen] == ["1010", "0110", "0010", "0001", "1111"]
    for bit in range(wordmap.BITS):
        assert {w[bit] for w in seen} == {0, 1}


@pytest.mark.parametrize("stages", [3, 4, 6, 7])
def test_five_words_at_each_allowed_n(stages):
    assert len(set(wordmap.check(wordmap.RING_MAP, stages))) == 5


def test_nilpotent_map_refused_by_the_bit_check():
    assert all(wordmap.power(wordmap.NILPOTENT_MAP, w, 4) == (0, 0, 0, 0) for w in wordmap.words())
    with pytest.raises(wordmap.MapError, match="stays at 0 in revolutions 3 to 7"):
        wordmap.check(wordmap.NILPOTENT_MAP, 4)


def test_stage_count_limit():
    wordmap.check(wordmap.RING_MAP, 3)
    with pytest.raises(wordmap.MapError, match="at least 3"):
        wordmap.check(wordmap.RING_MAP, 2)


def test_window_too_short_refused():
    # two measured revolutions at N = 4 give 1010 and 0110: bit 2 stays at 1
    with pytest.raises(wordmap.MapError, match="bit 2 of stage 0 stays at 1"):
        wordmap.check(wordmap.RING_MAP, 4, measured=2)


def test_map_of_3_bits_invertible_with_order_7_and_every_bit_moving_at_n4():
    assert wordmap.order(wordmap.RING_MAP3) == 7 and 4 % 7
    seen = wordmap.check(wordmap.RING_MAP3, 4, wordmap.TOKEN3)
    assert [wordmap.text(w) for w in seen] == ["101", "110", "111", "011", "001"]
    assert all({w[bit] for w in seen} == {0, 1} for bit in range(3))
    with pytest.raises(wordmap.MapError, match="N = 7 is a multiple of the map's order 7"):
        wordmap.check(wordmap.RING_MAP3, 7, wordmap.TOKEN3)
    with pytest.raises(wordmap.MapError, match="as many each"):
        wordmap.check(wordmap.RING_MAP3, 4, wordmap.TOKEN)
    # q_0 ^ q_1, q_1 ^ q_2, q_2 has order 4, which divides N = 4
    with pytest.raises(wordmap.MapError, match="multiple of the map's order 4"):
        wordmap.check(((0, 1), (1, 2), (2,)), 4, wordmap.TOKEN3)


def test_garbled_map_refused():
    with pytest.raises(wordmap.MapError):
        wordmap.check(((0, 1), (1, 2), (2, 4), (0,)), 4)
    with pytest.raises(wordmap.MapError):
        wordmap.check(((0, 1), (1, 2), (0,)), 4)
    with pytest.raises(wordmap.MapError, match="not invertible"):
        wordmap.order(wordmap.NILPOTENT_MAP)


# ----------------------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------------------
def test_census_of_each_ring(design):
    table = rings.census(design.instances)
    n, bits, xors = rings.STAGES, wordmap.BITS, 3
    c2 = n * (3 + 4 * xors)                           # completion tree and minterms
    gates = n * (bits + 2 * xors) + bits              # validity, DIMS rails, token merge
    assert table["rtz"] == {"uv_c2_1": c2, "uv_c2r_1": 2 * bits, "uv_drreg_r_1": (n - 1) * bits,
                            "sg13g2_or2_1": gates, "sg13g2_inv_4": n}
    assert table["rto"] == {"uv_c2_1": c2, "uv_c2s_1": 2 * bits, "uv_drreg_s_1": (n - 1) * bits,
                            "sg13g2_and2_1": gates, "sg13g2_inv_4": n}
    assert sum(table["rtz"].values()) == sum(table["rto"].values()) == 128
    assert sum(table["twin"].values()) == 416

    # 3-bit stages: one C3 a completion, two DIMS XORs a link
    bits, xors = 3, 2
    gates = n * (bits + 2 * xors) + bits
    assert table["rtz3"] == {"uv_c2_1": 4 * xors * n, "uv_c2r_1": 2 * bits, "uv_c3r_1": n,
                             "uv_drreg_r_1": (n - 1) * bits, "sg13g2_or2_1": gates,
                             "sg13g2_inv_4": n}
    assert table["rto3"] == {"uv_c2_1": 4 * xors * n, "uv_c2s_1": 2 * bits, "uv_c3s_1": n,
                             "uv_drreg_s_1": (n - 1) * bits, "sg13g2_and2_1": gates,
                             "sg13g2_inv_4": n}
    assert sum(table["rtz3"].values()) == sum(table["rto3"].values()) == 86


def test_three_bit_completion_is_one_c3_with_the_control(design):
    for ring, cell, control in (("rtz3", "uv_c3r_1", "RESET_B"), ("rto3", "uv_c3s_1", "SET")):
        roots = [i for i in design.instances if i.ring == ring and i.cell == cell]
        assert [i.name for i in roots] == [f"{ring}_stage{k}_c3" for k in range(4)]
        for k, inst in enumerate(roots):
            assert inst.pins[control] == f"{ring.upper()}_{control}"
            assert [inst.pins[p] for p in "ABC"] == [f"{ring}_v{k}_{b}" for b in range(3)]
            assert inst.pins["Q"] == (f"{ring.upper()}_DONE" if k == 0 else f"{ring}_done{k}")


def test_twin_takes_the_kitgate_forms(design):
    twin = rings.census(i for i in design.instances if i.ring == "twin")["twin"]
    expected = {"sg13g2_or2_1": 44, "sg13g2_inv_4": 4}
    for cell, count in (("uv_c2_1", 60), ("uv_c2r_1", 8), ("uv_drreg_r_1", 12)):
        for gate in rings.KIT_FORMS[cell].gates:
            expected[gate.cell] = expected.get(gate.cell, 0) + count
    assert twin == expected
    assert rings.KIT_FORMS["uv_drreg_r_1"] is kitgates.RTZ_FORM
    assert rings.KIT_FORMS["uv_c2_1"] is kitgates.USERS


def test_every_ring_has_its_ports(design):
    names = [name for _, name in design.ports]
    for ring, rails in (("RTZ", 8), ("RTO", 8), ("TWIN", 8), ("RTZ3", 6), ("RTO3", 6)):
        control = "SET" if ring.startswith("RTO") else "RESET_B"
        token = "TOKEN_B" if ring.startswith("RTO") else "TOKEN"
        assert f"{ring}_{control}" in names and f"{ring}_{token}" in names
        assert f"{ring}_DONE" in names
        assert sum(n.startswith(f"{ring}_Q") for n in names) == rails
    assert len(names) == 51


# ----------------------------------------------------------------------------------------
# Acknowledge inverters
# ----------------------------------------------------------------------------------------
def enable_pins_ff(design, net: str) -> float:
    cells = rings.liberty_cells()
    return 1000.0 * sum(cells[i.cell].capacitance[pin] for i in design.instances
                        for pin, found in i.pins.items()
                        if found == net and pin not in rings.OUTPUTS)


def test_enable_loads_by_hand(design):
    """Pins on each enable net from the Liberty's figures: 8 uv_c2r_1 B (3.51 fF), 4
    uv_drreg_r_1 EN (7.67 fF), 4 uv_drreg_s_1 EN (6.54 fF), and in the twin 8 rails of
    sg13g2_nand2_1 B (2.98 fF) and sg13g2_o21ai_1 A2 (3.34 fF)."""
    assert enable_pins_ff(design, "rtz_en0") == pytest.approx(8 * 3.51, abs=0.05)
    assert enable_pins_ff(design, "rtz_en1") == pytest.approx(4 * 7.67, abs=0.05)
    assert enable_pins_ff(design, "rto_en2") == pytest.approx(4 * 6.54, abs=0.05)
    assert enable_pins_ff(design, "twin_en3") == pytest.approx(8 * (2.98 + 3.34), abs=0.05)


def test_acknowledge_inverters_follow_the_load_rule(design):
    """Every inverter is the rule's choice at its loads, and the same with no wire at all."""
    cells = rings.liberty_cells()
    found = {i.name: i for i in design.instances if i.name.endswith("_ack")}
    assert len(found) == len(rings.RINGS) * rings.STAGES
    for name, inst in found.items():
        root = next(i for i in design.instances if inst.pins["A"] in
                    [net for pin, net in i.pins.items() if pin in rings.OUTPUTS])
        output = next(pin for pin, net in root.pins.items() if net == inst.pins["A"])
        done = enable_pins_ff(design, inst.pins["A"]) - 1000.0 * cells[inst.cell].capacitance["A"]
        enable = enable_pins_ff(design, inst.pins["Y"])
        assert rings.choose_inverter(cells, root.cell, output,
                                     (done + rings.DONE_WIRE_FF) / 1000,
                                     (enable + rings.ENABLE_WIRE_FF) / 1000) == inst.cell, name
        assert inst.cell == "sg13g2_inv_4"

        # With no wire the measured rings keep sg13g2_inv_4; the 3-bit rings' enable nets
        # hold three register bits (19.4 to 23.0 fF), and with no wire they take sg13g2_inv_2
        bare = rings.choose_inverter(cells, root.cell, output, done / 1000, enable / 1000)
        assert bare == (inst.cell if inst.ring in rings.MEASURED else "sg13g2_inv_2"), name


@pytest.mark.parametrize("cell, control", [("uv_c3r_1", "RESET_B"), ("uv_c3s_1", "SET")])
def test_root_step_leaves_out_the_release(cell, control):
    # uv_c3s_1's release (SET fall, 258 ps at 10 fF) is slower than its data falls, but the
    # control is idle while the ring runs
    cells = rings.liberty_cells()
    data = [a for a in cells[cell].arcs if a.kind == "combinational" and a.related in "ABC"]
    release = [a for a in cells[cell].arcs if a.related == control and a.kind == "combinational"]
    assert len(data) == 3 and len(release) == 1
    rise, fall = rings.slowest_arc(cells[cell], cell, "Q", 0.010)
    look = {kind: max(libcells.lookup(a.tables[kind], 0.033, 0.010, "x") for a in data)
            for kind in ("cell_rise", "cell_fall")}
    assert (rise, fall) == (look["cell_rise"], look["cell_fall"])
    kind = next(iter(release[0].tables.keys() & {"cell_rise", "cell_fall"}))
    slower = libcells.lookup(release[0].tables[kind], 0.033, 0.010, "x") > look[kind]
    assert slower == (cell == "uv_c3s_1")


def boundary_ff(cells, root: str, output: str, done: float, smaller: str, larger: str) -> float:
    """Enable-net load, fF, at which two inverters take equal steps, by bisection."""
    def gain(enable_ff):
        return (rings.acknowledge_step(cells, root, output, done, smaller, enable_ff / 1000)
                - rings.acknowledge_step(cells, root, output, done, larger, enable_ff / 1000))
    low, high = 0.0, 200.0
    assert gain(low) < 0 < gain(high)
    for _ in range(40):
        middle = (low + high) / 2
        low, high = (middle, high) if gain(middle) < 0 else (low, middle)
    return low


# Each root with its done net's pins (the twin's a21oi also drives its form's loop inverter,
# sg13g2_inv_1 A, 2.87 fF) and the ranges in fF that hold the boundaries of the typical
# Liberty at commit d91221e (4.43 and 19.79 fF, 9.07 and 39.21 fF).
ROOTS = {
    ("uv_c2_1", "Q", 0.0):         ((3.5, 5.5), (16.0, 24.0)),
    ("sg13g2_a21oi_1", "Y", 2.87): ((7.0, 11.0), (32.0, 46.0)),
}


@pytest.mark.parametrize("root, output, done_pins", list(ROOTS), ids=["uv_c2_1", "a21oi"])
@pytest.mark.parametrize("order", [1, -1], ids=["inv_1_first", "inv_4_first"])
def test_each_choice_just_past_its_boundary(root, output, done_pins, order):
    cells = rings.liberty_cells()
    done = (done_pins + rings.DONE_WIRE_FF) / 1000
    low = boundary_ff(cells, root, output, done, "sg13g2_inv_1", "sg13g2_inv_2")
    high = boundary_ff(cells, root, output, done, "sg13g2_inv_2", "sg13g2_inv_4")
    ranges = ROOTS[root, output, done_pins]
    assert ranges[0][0] < low < ranges[0][1] and ranges[1][0] < high < ranges[1][1]
    inverters = rings.INVERTERS[::order]
    for enable_ff, expected in ((low - 0.05, "sg13g2_inv_1"), (low + 0.05, "sg13g2_inv_2"),
                                (high - 0.05, "sg13g2_inv_2"), (high + 0.05, "sg13g2_inv_4")):
        assert rings.choose_inverter(cells, root, output, done, enable_ff / 1000,
                                     inverters) == expected, enable_ff


def test_slow_corner_gives_the_same_inverters(design):
    cells = rings.liberty_cells(tuple(libcells.libraries("ss", REPO / "lib" / "uvring_ss.lib")))
    slow = rings.block(cells=cells)
    assert ({i.name: i.cell for i in slow.instances if i.name.endswith("_ack")}
            == {i.name: i.cell for i in design.instances if i.name.endswith("_ack")})


def test_acknowledge_step_by_hand():
    """README section 8's hand check at 33 ps: uv_c2_1 A->Q at 11.22 fF (sg13g2_inv_4 A) rises
    in 115.3 ps and falls in 116.6 ps, sg13g2_inv_4 at 30.67 fF falls in 38.8 ps and rises in
    42.7 ps, typical Liberty at commit ba21d50; the slowest arc of uv_c2_1 is A or B."""
    cells = rings.liberty_cells()
    step = rings.acknowledge_step(cells, "uv_c2_1", "Q", 0.0, "sg13g2_inv_4", 0.03067)
    assert step * 1000 == pytest.approx((115.3 + 38.8 + 116.6 + 42.7) / 2, rel=0.03)


def test_a_bigger_inverter_loads_the_root():
    """At one enable load the root's share of the step grows with the inverter's input."""
    cells = rings.liberty_cells()
    steps = [rings.acknowledge_step(cells, "uv_c2_1", "Q", 0.005, cell, 0.0)
             for cell in rings.INVERTERS]
    root = [sum(rings.slowest_arc(cells["uv_c2_1"], "uv_c2_1", "Q",
                                  0.005 + cells[cell].capacitance["A"])) for cell in rings.INVERTERS]
    assert root[0] < root[1] < root[2]
    assert steps[0] < steps[2]                     # with no load to drive, inv_1 wins


def test_tie_goes_to_the_smaller_input_in_both_orders():
    cells = dict(rings.liberty_cells())
    cells["sg13g2_inv_2b"] = cells["sg13g2_inv_2"]
    for inverters in (("sg13g2_inv_2", "sg13g2_inv_2b"), ("sg13g2_inv_2b", "sg13g2_inv_2")):
        assert rings.choose_inverter(cells, "uv_c2_1", "Q", 0.005, 0.012,
                                     inverters) == "sg13g2_inv_2"


def test_missing_liberty_entry_fails(design):
    cells = dict(rings.liberty_cells())
    del cells["sg13g2_inv_4"]
    with pytest.raises(libcells.DelayError, match="no Liberty of sg13g2_inv_4"):
        rings.choose_inverter(cells, "uv_c2_1", "Q", 0.005, 0.05)
    with pytest.raises(libcells.DelayError, match="no Liberty of sg13g2_inv_4"):
        rings.block(cells=cells)
    cells = dict(rings.liberty_cells())
    del cells["uv_drreg_r_1"]
    with pytest.raises(libcells.DelayError, match="no Liberty of uv_drreg_r_1"):
        rings.block(cells=cells)
    cells = dict(rings.liberty_cells())
    cells["sg13g2_inv_2"] = libcells.CellTiming({}, cells["sg13g2_inv_2"].arcs)
    with pytest.raises(libcells.DelayError, match="sg13g2_inv_2: no capacitance of pin A"):
        rings.choose_inverter(cells, "uv_c2_1", "Q", 0.005, 0.05)
    cells = dict(rings.liberty_cells())
    cells["uv_c2_1"] = libcells.CellTiming(cells["uv_c2_1"].capacitance, [])
    with pytest.raises(libcells.DelayError, match="uv_c2_1: no combinational arc into Q"):
        rings.choose_inverter(cells, "uv_c2_1", "Q", 0.005, 0.05)
    with pytest.raises(libcells.DelayError, match="no Liberty of uv_c2_1"):
        rings.liberty_cells((libcells.kit_lib("tt"),))


def test_command_without_the_kit_fails_in_one_line(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    rings.liberty_cells.cache_clear()
    try:
        assert main(["--out", str(tmp_path / "uv_ringtop.v")]) == 2
    finally:
        rings.liberty_cells.cache_clear()
    error = capsys.readouterr().err.strip()
    assert error.startswith("uvring.ring: ") and "\n" not in error
    assert not (tmp_path / "uv_ringtop.v").exists()


def test_no_net_named_like_an_instance(design):
    nets = {net for i in design.instances for net in i.pins.values()}
    assert not nets & {i.name for i in design.instances}


def instance(name, cell, **pins):
    return rings.Instance(name, cell, pins, "rtz")


@pytest.mark.parametrize("instances, ports, message", [
    ([instance("u1", "sg13g2_inv_1", A="a", Y="y")], [("input", "a")], "reaches no port"),
    ([instance("u1", "sg13g2_inv_1", A="b", Y="y")], [("output", "y")], "has no driver"),
    ([instance("u1", "sg13g2_inv_1", A="a", Y="y"), instance("u2", "sg13g2_inv_1", A="a", Y="y")],
     [("input", "a"), ("output", "y")], "2 drivers"),
    ([instance("y", "sg13g2_inv_1", A="a", Y="y")], [("input", "a"), ("output", "y")],
     "named like an instance"),
])
def test_netlist_check_refuses(instances, ports, message):
    with pytest.raises(rings.RingError, match=message):
        rings.check(instances, ports)


def test_command_writes_and_prints_census(tmp_path, capsys):
    out = tmp_path / "uv_ringtop.v"
    assert main(["--out", str(out)]) == 0
    text = capsys.readouterr().out
    assert "| rtz | 60 | 8 | 0 | 0 | 0 | 12 | 0 |" in text and "| 128 |" in text
    assert "| 416 |" in text and "| rtz3 | 32 | 6 | 0 | 4 | 0 | 9 | 0 |" in text
    assert "1010, 0110, 0010, 0001, 1111" in text and "101, 110, 111, 011, 001" in text
    assert out.read_text().startswith("// Generated by uvring.ring")
    assert main(["--out", str(out), "--stages", "5"]) == 2


# ----------------------------------------------------------------------------------------
# Event model of the written rings
# ----------------------------------------------------------------------------------------
@pytest.mark.parametrize("seed", [1, 2])
@pytest.mark.parametrize("ring", rings.RINGS, ids=lambda r: r.name)
def test_rings_run_the_map_sequence(design, ring, seed):
    instances = [i for i in design.instances if i.ring == ring.name]
    word_map, token = rings.ring_map(ring)
    seen = model.run_ring(instances, ring, len(word_map), 10, seed=seed)
    expected = [wordmap.power(word_map, token, rings.STAGES * r) for r in range(10)]
    assert seen == expected


def test_ring_without_acknowledge_stops(design):
    ring = rings.RINGS[0]
    instances = [i for i in design.instances if i.ring == ring.name and i.name != "rtz_stage2_ack"]
    with pytest.raises(model.ModelError, match="stopped after"):
        model.run_ring(instances, ring, wordmap.BITS, 10)


def test_model_refuses_unknown_cell():
    with pytest.raises(model.ModelError, match="no function for sg13g2_buf_1"):
        model.Model([instance("u1", "sg13g2_buf_1", A="a", X="x")])


# ----------------------------------------------------------------------------------------
# Census of a netlist against the written rings
# ----------------------------------------------------------------------------------------
def edited(written: Path, tmp_path: Path, edit) -> Path:
    path = tmp_path / "6_final.v"
    path.write_text(edit(written.read_text()))
    return path


def test_written_netlist_equals_itself(design, written):
    census.compare(design.instances, written)


def test_fill_cells_set_aside(design, written, tmp_path):
    path = edited(written, tmp_path, lambda t: t.replace(
        "endmodule", "  sg13g2_fill_2 FILLER_0_1 ();\n  sg13g2_fill_1 FILLER_0_2 ();\nendmodule"))
    census.compare(design.instances, path)


def test_missing_instance_fails(design, written, tmp_path):
    path = edited(written, tmp_path,
                  lambda t: re.sub(r"\n  uv_c2_1 rto_stage2_tree_root [^\n]*", "", t))
    with pytest.raises(census.CensusError, match="removed: rto_stage2_tree_root"):
        census.compare(design.instances, path)


def test_added_buffer_fails(design, written, tmp_path):
    path = edited(written, tmp_path, lambda t: t.replace(
        "endmodule", "  wire twin_en1_buffered;\n  sg13g2_buf_1 twin_en1_buf (.A(twin_en1), "
        ".X(twin_en1_buffered));\nendmodule"))
    with pytest.raises(census.CensusError, match="added: twin_en1_buf .sg13g2_buf_1. in ring twin"):
        census.compare(design.instances, path)


def test_changed_cell_type_fails(design, written, tmp_path):
    path = edited(written, tmp_path, lambda t: t.replace(
        "sg13g2_inv_4 twin_stage2_ack ", "sg13g2_inv_2 twin_stage2_ack "))
    with pytest.raises(census.CensusError,
                       match="changed: twin_stage2_ack is sg13g2_inv_2, written as sg13g2_inv_4"):
        census.compare(design.instances, path)


def test_decap_is_not_fill(design, written, tmp_path):
    path = edited(written, tmp_path, lambda t: t.replace(
        "endmodule", "  sg13g2_decap_4 FILLER_0_3 ();\nendmodule"))
    with pytest.raises(census.CensusError, match="added: FILLER_0_3"):
        census.compare(design.instances, path)


def test_missing_netlist_fails(design, tmp_path):
    with pytest.raises(census.CensusError, match="not found"):
        census.compare(design.instances, tmp_path / "absent.v")


def test_garbled_netlist_fails(design):
    with pytest.raises(census.CensusError, match="could not read"):
        census.compare(design.instances, CASES / "garbled.v")


def test_netlist_without_top_fails(design, tmp_path):
    path = tmp_path / "other.v"
    path.write_text("module other (a);\n  input a;\nendmodule\n")
    with pytest.raises(census.CensusError, match="no module uv_ringtop"):
        census.compare(design.instances, path)


# ----------------------------------------------------------------------------------------
# Census of the block's flow
# ----------------------------------------------------------------------------------------
def test_compare_reads_the_netlist_the_flow_read_and_writes_nothing(written, tmp_path, capsys):
    """The flow read a netlist that the writer would now write otherwise: the census holds
    6_final.v against the one read, and leaves it as it was."""
    read = tmp_path / "uv_ringtop.v"
    read.write_text(written.read_text().replace("sg13g2_inv_4 twin_stage2_ack ",
                                                "sg13g2_inv_2 twin_stage2_ack "))
    before = (read.read_text(), read.stat().st_mtime_ns)
    final = tmp_path / "6_final.v"
    final.write_text(read.read_text().replace(
        "endmodule", "  sg13g2_fill_1 FILLER_0_1 ();\nendmodule"))
    assert main(["--out", str(read), "--compare", str(final)]) == 0
    assert "equal those of" in capsys.readouterr().out
    assert main(["--out", str(read), "--compare", str(written)]) == 1
    assert ("changed: twin_stage2_ack is sg13g2_inv_4, written as sg13g2_inv_2"
            in capsys.readouterr().err)
    assert (read.read_text(), read.stat().st_mtime_ns) == before


def test_compare_without_the_read_netlist_fails(tmp_path, written, capsys):
    absent = tmp_path / "absent.v"
    assert main(["--out", str(absent), "--compare", str(written)]) == 1
    assert "not found" in capsys.readouterr().err
    assert not absent.exists()


def test_block_flow_writes_the_netlist_it_compares(tmp_path):
    """make -n block-flow on an empty build folder, with a stand-in for ORFS: the writer runs
    before the flow, and the census after it reads the same file."""
    make = shutil.which("make")
    assert make, "make is not on PATH"
    venv, flow = tmp_path / "venv", tmp_path / "flow"
    venv.mkdir()
    flow.mkdir()
    (venv / ".uvring-pins").touch()
    (flow / "Makefile").write_text("finish:\n\techo stand-in flow\n")
    build = tmp_path / "build"
    run = subprocess.run([make, "-n", "--no-print-directory", "block-flow", f"BUILD={build}",
                          f"VENV={venv}", f"FLOW_HOME={flow}"], cwd=REPO, capture_output=True,
                         text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    netlist = f"--out {build}/ring/uv_ringtop.v"
    write = [k for k, line in enumerate(lines) if "-m uvring.ring " in line and netlist in line
             and "--compare" not in line]
    flow = [k for k, line in enumerate(lines) if line.rstrip().endswith(" finish")]
    compare = [k for k, line in enumerate(lines) if f"{netlist} --compare" in line]
    assert len(write) == len(compare) == 1 and flow
    assert write[0] < flow[0] < compare[0]
