# ----------------------------------------------------------------------------------------
# test_verilog.py  C-element models in Icarus Verilog
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import random
import shutil
import subprocess
from itertools import product

import pytest

from uvring.charz.arcs import FUNCTIONS as NEXT_STATE
from uvring.verilog import FUNCTIONS, REGISTERS, udp_model

# Steps: label, input values in the function's pin order, Q 1 ns later
STEPS = {
    "C2": [
        ("00", "00", "0"),
        ("01", "01", "0"),          # holds 0
        ("11", "11", "1"),
        ("10", "10", "1"),          # holds 1
        ("00b", "00", "0"),
        ("x0_q0", "x0", "0"),       # B = 0 agrees with Q = 0
        ("11b", "11", "1"),
        ("10b", "10", "1"),
        ("x0_q1", "x0", "x"),       # B = 0 against Q = 1
    ],
    "C2R": [
        ("rst_11", "110", "0"),     # reset wins against A = B = 1
        ("rel_11", "111", "1"),
        ("hold_10", "101", "1"),
        ("rst_10", "100", "0"),
        ("rel_10", "101", "0"),     # released into a hold: stays 0
        ("set_11", "111", "1"),
        ("rst_00", "000", "0"),
        ("x_q0", "01x", "0"),       # RESET_B unknown, C2 holds 0 anyway
        ("up_11", "111", "1"),
        ("x_q1", "11x", "x"),       # RESET_B unknown against Q = 1
    ],
    "C2S": [
        ("set_00", "001", "1"),     # set wins against A = B = 0
        ("rel_00", "000", "0"),
        ("hold_01", "010", "0"),
        ("set_01", "011", "1"),
        ("rel_01", "010", "1"),     # released into a hold: stays 1
        ("clr_00", "000", "0"),
        ("set_11", "111", "1"),
        ("x_q1", "10x", "1"),       # SET unknown, C2 holds 1 anyway
        ("down_00", "000", "0"),
        ("x_q0", "00x", "x"),       # SET unknown against Q = 0
    ],
    "C3R": [
        ("rst_111", "1110", "0"),   # reset wins against A = B = C = 1
        ("rel_111", "1111", "1"),
        ("hold_101", "1011", "1"),
        ("hold_001", "0011", "1"),
        ("fall", "0001", "0"),
        ("hold_110", "1101", "0"),
        ("x_q0", "011x", "0"),      # RESET_B unknown, C3 holds 0 anyway
        ("up", "1111", "1"),
        ("x_q1", "111x", "x"),      # RESET_B unknown against Q = 1
    ],
    "C3S": [
        ("set_000", "0001", "1"),   # set wins against A = B = C = 0
        ("rel_000", "0000", "0"),
        ("hold_010", "0100", "0"),
        ("hold_110", "1100", "0"),
        ("rise", "1110", "1"),
        ("hold_001", "0010", "1"),
        ("x_q1", "100x", "1"),      # SET unknown, C3 holds 1 anyway
        ("down", "0000", "0"),
        ("x_q0", "000x", "x"),      # SET unknown against Q = 0
    ],
}


def bench(function: str) -> str:
    pins = FUNCTIONS[function][0]
    lines = ["`timescale 1ns/10ps", "module tb;", f"  reg {', '.join(pins)};", "  wire Q;",
             f"  dut dut ({', '.join(f'.{p}({p})' for p in pins)}, .Q(Q));", "  initial begin"]
    for label, values, _ in STEPS[function]:
        sets = " ".join(f"{p} = 1'b{v};" for p, v in zip(pins, values))
        lines.append(f"    {sets} #1 $display(\"{label} %b\", Q);")
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


@pytest.mark.parametrize("function", sorted(STEPS))
def test_udp_truth_table(tmp_path, function):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH: the Verilog model cannot be checked")
    (tmp_path / "dut.v").write_text(udp_model("dut", function, "Q", ["test_verilog"]))
    (tmp_path / "tb.v").write_text(bench(function))
    comp = subprocess.run(["iverilog", "-o", "tb.vvp", "dut.v", "tb.v"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=60)
    assert comp.returncode == 0, comp.stdout + comp.stderr
    sim = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert sim.returncode == 0, sim.stdout + sim.stderr
    got = dict(l.split() for l in sim.stdout.splitlines() if len(l.split()) == 2)
    assert got == {label: q for label, _, q in STEPS[function]}, sim.stdout


def test_reset_and_set_rows_come_first():
    for function, control, level in (("C2R", "RESET_B", "0"), ("C2S", "SET", "1"),
                                     ("C3R", "RESET_B", "0"), ("C3S", "SET", "1")):
        pins, table = FUNCTIONS[function]
        assert pins[-1] == control
        first = table[0][0].split()
        assert first[-1] == level and set(first[:-1]) == {"?"}, table[0]


def expected(function: str, q: str, values: str) -> str:
    """Q after a step: the next state over every reading of the unknown inputs and state,
    x where the readings disagree."""
    pins = FUNCTIONS[function][0]
    found = set()
    for state in ((0, 1) if q == "x" else (int(q),)):
        for bits in product((0, 1), repeat=values.count("x")):
            fill = iter(bits)
            levels = {p: next(fill) if v == "x" else int(v) for p, v in zip(pins, values)}
            found.add(NEXT_STATE[function].next_state(state, **levels))
    return str(found.pop()) if len(found) == 1 else "x"


@pytest.mark.parametrize("function", ["C3R", "C3S"])
def test_udp_random_walk(tmp_path, function):
    """600 steps from a fixed seed, each moving one input (to x one time in eight), against
    the next-state function that the characteriser uses. One input a step, because the
    primitive takes simultaneous changes one at a time, in an order of the simulator's."""
    pins = FUNCTIONS[function][0]
    draw = random.Random(23)
    values, q, steps = ["0"] * len(pins), "x", []
    for k in range(600):
        pin = draw.randrange(len(pins))
        values[pin] = "x" if draw.random() < 0.125 else str(1 - int(values[pin] == "1"))
        q = expected(function, q, "".join(values))
        steps.append((f"s{k}", "".join(values), q))
    (tmp_path / "dut.v").write_text(udp_model("dut", function, "Q", ["test_verilog"]))
    saved = STEPS.get(function)
    STEPS[function] = steps
    try:
        (tmp_path / "tb.v").write_text(bench(function))
    finally:
        STEPS[function] = saved
    comp = subprocess.run(["iverilog", "-o", "tb.vvp", "dut.v", "tb.v"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=60)
    assert comp.returncode == 0, comp.stdout + comp.stderr
    sim = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert sim.returncode == 0, sim.stdout + sim.stderr
    got = dict(l.split() for l in sim.stdout.splitlines() if len(l.split()) == 2)
    wrong = [(label, values, want, got.get(label)) for label, values, want in steps
             if got.get(label) != want]
    assert not wrong, wrong[:5]
    assert {q for _, _, q in steps} == {"0", "1", "x"}


# Register bits: DT DF EN and the control pin, then QT QF 1 ns later
REGISTER_STEPS = {
    "DRREG_R": [
        ("rst", "0010", "00"),        # reset with EN = 1: the spacer 00
        ("rel", "0011", "00"),
        ("dt", "1011", "10"),         # data 1 taken while EN = 1
        ("en0", "1001", "10"),        # EN falls: QT holds
        ("sp", "0001", "00"),         # spacer with EN = 0: both rails at 0
        ("df", "0101", "00"),         # DF rises with EN = 0: QF waits
        ("df_en", "0111", "01"),
        ("rst_d", "0110", "00"),      # reset wins against DF = EN = 1
    ],
    "DRREG_S": [
        ("set", "1101", "11"),        # set with EN = 0: the spacer 11
        ("rel", "1100", "11"),
        ("df", "1000", "10"),         # data 1 (DF = 0) taken while EN = 0
        ("en1", "1010", "10"),        # EN rises: QF holds
        ("sp", "1110", "11"),         # spacer with EN = 1: both rails at 1
        ("dt", "0110", "11"),         # DT falls with EN = 1: QT waits
        ("dt_en", "0100", "01"),
        ("set_d", "0101", "11"),      # set wins against DT = EN = 0
    ],
}


@pytest.mark.parametrize("function", sorted(REGISTER_STEPS))
def test_register_model(tmp_path, function):
    rail, pins, outputs = REGISTERS[function]
    names = [name for name, _ in outputs]
    lines = ["`timescale 1ns/1ps", "module tb;", f"  reg {', '.join(pins)};",
             f"  wire {', '.join(names)};",
             f"  dut dut ({', '.join(f'.{p}({p})' for p in pins + names)});", "  initial begin"]
    for label, values, _ in REGISTER_STEPS[function]:
        sets = " ".join(f"{p} = 1'b{v};" for p, v in zip(pins, values))
        lines.append(f"    {sets} #1 $display(\"{label} %b%b\", {names[0]}, {names[1]});")
    lines += ["    $finish;", "  end", "endmodule", ""]
    (tmp_path / "dut.v").write_text(udp_model("dut", function, names[0], ["test_verilog"]))
    (tmp_path / "tb.v").write_text("\n".join(lines))
    comp = subprocess.run(["iverilog", "-o", "tb.vvp", "dut.v", "tb.v"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=60)
    assert comp.returncode == 0, comp.stdout + comp.stderr
    sim = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert sim.returncode == 0, sim.stdout + sim.stderr
    got = dict(l.split() for l in sim.stdout.splitlines() if len(l.split()) == 2)
    assert got == {label: q for label, _, q in REGISTER_STEPS[function]}, sim.stdout
