"""The C2 UDP model of uv_c2_1 (uvring.verilog.udp_model), compiled with iverilog and run with vvp."""
from __future__ import annotations

import shutil
import subprocess

import pytest

from uvring.verilog import udp_model

# Each step: label, A, B; the bench prints "label Q" 1 ns after setting A and B.
STEPS = [
    ("00", "0", "0", "0"),
    ("01", "0", "1", "0"),        # holds 0
    ("11", "1", "1", "1"),
    ("10", "1", "0", "1"),        # holds 1
    ("00b", "0", "0", "0"),
    ("x0_q0", "x", "0", "0"),     # A unknown, B = 0 agrees with Q = 0: holds 0
    ("11b", "1", "1", "1"),
    ("10b", "1", "0", "1"),
    ("x0_q1", "x", "0", "x"),     # A unknown, B = 0 against Q = 1: unknown
]


def bench() -> str:
    lines = ["`timescale 1ns/10ps", "module tb;", "  reg A, B;", "  wire Q;",
             "  uv_c2_1 dut (.A(A), .B(B), .Q(Q));", "  initial begin"]
    for label, a, b, _ in STEPS:
        lines.append(f"    A = 1'b{a}; B = 1'b{b}; #1 $display(\"{label} %b\", Q);")
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def test_c2_udp_truth_table(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH: the Verilog model cannot be checked")
    (tmp_path / "uv_c2_1.v").write_text(udp_model("uv_c2_1", "C2", "Q", ["test_verilog"]))
    (tmp_path / "tb.v").write_text(bench())
    comp = subprocess.run(["iverilog", "-o", "tb.vvp", "uv_c2_1.v", "tb.v"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=60)
    assert comp.returncode == 0, comp.stdout + comp.stderr
    sim = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert sim.returncode == 0, sim.stdout + sim.stderr
    got = dict(l.split() for l in sim.stdout.splitlines() if len(l.split()) == 2)
    assert got == {label: q for label, _, _, q in STEPS}, sim.stdout
