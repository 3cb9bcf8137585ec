# ----------------------------------------------------------------------------------------
# verilog.py  Verilog UDP models of the cells
# ----------------------------------------------------------------------------------------
from __future__ import annotations

# The C2 table: Q follows A and B when they agree and holds when they differ. With one input
# unknown, Q still holds where the known input agrees with the state (A = 0 and Q = 0 keep 0
# whatever B is); every other unknown gives x.
C2_TABLE = [
    ("0 0", "?", "0"),
    ("1 1", "?", "1"),
    ("0 1", "?", "-"),
    ("1 0", "?", "-"),
    ("0 x", "0", "0"),
    ("x 0", "0", "0"),
    ("1 x", "1", "1"),
    ("x 1", "1", "1"),
]

# C2 with RESET_B (acts low, Q = 0) and C2 with SET (acts high, Q = 1). The reset and set rows
# come first; with the control pin unknown, Q holds only where the C2 and the control agree.
C2R_TABLE = [
    ("? ? 0", "?", "0"),
    ("0 0 x", "?", "0"),
    ("0 ? x", "0", "0"),
    ("? 0 x", "0", "0"),
] + [(f"{ins} 1", state, nxt) for ins, state, nxt in C2_TABLE]

C2S_TABLE = [
    ("? ? 1", "?", "1"),
    ("1 1 x", "?", "1"),
    ("1 ? x", "1", "1"),
    ("? 1 x", "1", "1"),
] + [(f"{ins} 0", state, nxt) for ins, state, nxt in C2_TABLE]

FUNCTIONS = {
    "C2": (["A", "B"], C2_TABLE),
    "C2R": (["A", "B", "RESET_B"], C2R_TABLE),
    "C2S": (["A", "B", "SET"], C2S_TABLE),
}


def udp_model(cell: str, function: str, output: str, header: list[str]) -> str:
    inputs, table = FUNCTIONS[function]
    udp = f"{cell}_udp"
    lines = [f"// {h}" if h else "//" for h in header]
    lines += [
        "`timescale 1ns/10ps",
        "",
        f"primitive {udp} ({output}, {', '.join(inputs)});",
        f"  output {output};",
        f"  reg {output};",
        f"  input {', '.join(inputs)};",
        "  table",
        f"  // {' '.join(inputs)} : {output} : {output}+",
    ]
    for ins, state, nxt in table:
        lines.append(f"     {ins} : {state} : {nxt} ;")
    lines += [
        "  endtable",
        "endprimitive",
        "",
        # Signal pins only, as in the kit's sg13g2_stdcell.v. No specify block is written,
        # because the delays are to come from the committed Liberty.
        f"module {cell} ({', '.join(inputs)}, {output});",
        f"  input {', '.join(inputs)};",
        f"  output {output};",
        f"  {udp} u0 ({output}, {', '.join(inputs)});",
        "endmodule",
        "",
    ]
    return "\n".join(lines)
