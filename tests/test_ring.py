# ----------------------------------------------------------------------------------------
# test_ring.py  Word map, ring writer, event model and census
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import re
from pathlib import Path

import pytest

from uvring import kitgates
from uvring.ring import census, model, rings, wordmap
from uvring.ring.__main__ import main

CASES = Path(__file__).parent / "cases" / "ring"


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
                            "sg13g2_or2_1": gates, "sg13g2_inv_1": n - 1, "sg13g2_inv_2": 1}
    assert table["rto"] == {"uv_c2_1": c2, "uv_c2s_1": 2 * bits, "uv_drreg_s_1": (n - 1) * bits,
                            "sg13g2_and2_1": gates, "sg13g2_inv_1": n - 1, "sg13g2_inv_2": 1}
    assert sum(table["rtz"].values()) == sum(table["rto"].values()) == 128
    assert sum(table["twin"].values()) == 416


def test_twin_takes_the_kitgate_forms(design):
    twin = rings.census(i for i in design.instances if i.ring == "twin")["twin"]
    expected = {"sg13g2_or2_1": 44, "sg13g2_inv_1": 3, "sg13g2_inv_2": 1}
    for cell, count in (("uv_c2_1", 60), ("uv_c2r_1", 8), ("uv_drreg_r_1", 12)):
        for gate in rings.KIT_FORMS[cell].gates:
            expected[gate.cell] = expected.get(gate.cell, 0) + count
    assert twin == expected
    assert rings.KIT_FORMS["uv_drreg_r_1"] is kitgates.RTZ_FORM
    assert rings.KIT_FORMS["uv_c2_1"] is kitgates.USERS


def test_every_ring_has_its_ports(design):
    names = [name for _, name in design.ports]
    for ring in ("RTZ", "RTO", "TWIN"):
        control = "SET" if ring == "RTO" else "RESET_B"
        token = "TOKEN_B" if ring == "RTO" else "TOKEN"
        assert f"{ring}_{control}" in names and f"{ring}_{token}" in names
        assert f"{ring}_DONE" in names
        assert sum(n.startswith(f"{ring}_Q") for n in names) == 8
    assert len(names) == 33


def test_acknowledge_fanout_rule_alike_in_every_ring(design):
    for ring in ("rtz", "rto", "twin"):
        cells = {i.name: i.cell for i in design.instances if i.name.endswith("_ack")
                 and i.ring == ring}
        assert cells == {f"{ring}_stage1_ack": "sg13g2_inv_2", f"{ring}_stage2_ack": "sg13g2_inv_1",
                         f"{ring}_stage3_ack": "sg13g2_inv_1", f"{ring}_stage0_ack": "sg13g2_inv_1"}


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
    assert "| rtz | 60 | 8 | 0 | 12 | 0 |" in text and "| 128 |" in text and "| 416 |" in text
    assert "1010, 0110, 0010, 0001, 1111" in text
    assert out.read_text().startswith("// Generated by uvring.ring")
    assert main(["--out", str(out), "--stages", "5"]) == 2


# ----------------------------------------------------------------------------------------
# Event model of the written rings
# ----------------------------------------------------------------------------------------
@pytest.mark.parametrize("seed", [1, 2])
@pytest.mark.parametrize("ring", rings.RINGS, ids=lambda r: r.name)
def test_rings_run_the_map_sequence(design, ring, seed):
    instances = [i for i in design.instances if i.ring == ring.name]
    seen = model.run_ring(instances, ring, wordmap.BITS, 10, seed=seed)
    expected = [wordmap.power(wordmap.RING_MAP, wordmap.TOKEN, rings.STAGES * r) for r in range(10)]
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
        "sg13g2_inv_1 twin_stage2_ack ", "sg13g2_inv_2 twin_stage2_ack "))
    with pytest.raises(census.CensusError,
                       match="changed: twin_stage2_ack is sg13g2_inv_2, written as sg13g2_inv_1"):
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
