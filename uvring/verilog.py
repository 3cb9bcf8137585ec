# ----------------------------------------------------------------------------------------
# verilog.py  Verilog UDP models of the cells
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import sys
from pathlib import Path

from . import liberty

# The committed Liberty of the typical corner, beside the package
DELAY_LIBERTY = Path(__file__).resolve().parents[1] / "lib" / "uvring_tt.lib"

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

# The C3 table, on the same rules: Q follows when A, B and C agree, holds when they differ,
# and holds with inputs unknown where a known input agrees with the state.
C3_TABLE = [
    ("0 0 0", "?", "0"),
    ("1 1 1", "?", "1"),
] + [(f"{a} {b} {c}", "?", "-") for a in "01" for b in "01" for c in "01"
     if len({a, b, c}) == 2] + [
    ("0 ? ?", "0", "0"),
    ("? 0 ?", "0", "0"),
    ("? ? 0", "0", "0"),
    ("1 ? ?", "1", "1"),
    ("? 1 ?", "1", "1"),
    ("? ? 1", "1", "1"),
]

C3R_TABLE = [
    ("? ? ? 0", "?", "0"),
    ("0 0 0 x", "?", "0"),
    ("0 ? ? x", "0", "0"),
    ("? 0 ? x", "0", "0"),
    ("? ? 0 x", "0", "0"),
] + [(f"{ins} 1", state, nxt) for ins, state, nxt in C3_TABLE]

C3S_TABLE = [
    ("? ? ? 1", "?", "1"),
    ("1 1 1 x", "?", "1"),
    ("1 ? ? x", "1", "1"),
    ("? 1 ? x", "1", "1"),
    ("? ? 1 x", "1", "1"),
] + [(f"{ins} 0", state, nxt) for ins, state, nxt in C3_TABLE]

FUNCTIONS = {
    "C2": (["A", "B"], C2_TABLE),
    "C2R": (["A", "B", "RESET_B"], C2R_TABLE),
    "C2S": (["A", "B", "SET"], C2S_TABLE),
    "C3R": (["A", "B", "C", "RESET_B"], C3R_TABLE),
    "C3S": (["A", "B", "C", "SET"], C3S_TABLE),
}

# Dual-rail register bits: one C2R or C2S primitive a rail, EN and the control pin shared
REGISTERS = {
    "DRREG_R": ("C2R", ["DT", "DF", "EN", "RESET_B"],
                [("QT", ["DT", "EN", "RESET_B"]), ("QF", ["DF", "EN", "RESET_B"])]),
    "DRREG_S": ("C2S", ["DT", "DF", "EN", "SET"],
                [("QT", ["DT", "EN", "SET"]), ("QF", ["DF", "EN", "SET"])]),
}


# ----------------------------------------------------------------------------------------
# Path delays
# ----------------------------------------------------------------------------------------
def condition(when: str) -> str:
    """A Liberty when of the form A&!B as a Verilog condition."""
    terms = when.split("&")
    if not all(t.lstrip("!").isidentifier() and t.count("!") <= 1 for t in terms):
        raise liberty.LibertyError(f"when {when!r} is not a product of pins")
    return " & ".join(terms)


def specify_lines(delays: list[liberty.ModelDelay], output: str) -> list[str]:
    """One path a timing group: data arcs with rise and fall, clear, preset and release edges."""
    lines = []
    for d in delays:
        rise = None if d.rise_ns is None else f"{d.rise_ns:.5f}"
        fall = None if d.fall_ns is None else f"{d.fall_ns:.5f}"
        if d.kind == "combinational" and not d.when:
            if rise is None or fall is None:
                raise liberty.LibertyError(f"({d.pin} => {output}) lacks cell_rise or cell_fall")
            lines.append(f"    ({d.pin} => {output}) = ({rise}, {fall});")
            continue
        if d.kind not in ("combinational", "clear", "preset") or (rise is None) == (fall is None):
            raise liberty.LibertyError(f"{d.kind} arc from {d.pin} needs one output edge")
        # positive_unate throughout: the related pin moves with the output
        edge, level, value = ("posedge", "1", rise) if rise is not None else ("negedge", "0", fall)
        path = f"({edge} {d.pin} => ({output} : 1'b{level})) = {value};"
        lines.append(f"    if ({condition(d.when)}) {path}" if d.when else f"    {path}")
    return lines


def specify_block(cell: str, outputs: list[str] | str, path: Path | None = None) -> list[str]:
    """The specify block from the committed Liberty; none, with a note, for a cell not in it."""
    outputs = [outputs] if isinstance(outputs, str) else outputs
    path = DELAY_LIBERTY if path is None else path
    if not Path(path).is_file():
        print(f"uvring: note: {path} does not exist; {cell}.v has no specify block", file=sys.stderr)
        return []
    library = liberty.read_library(path)
    if not library.find("cell", cell):
        print(f"uvring: note: {cell} is not in {path}; {cell}.v has no specify block",
              file=sys.stderr)
        return []
    paths = []
    for output in outputs:
        paths += specify_lines(liberty.model_delays(library, cell, output), output)
    return ([f"  // Delays in ns: lib/{Path(path).name} at {liberty.MODEL_TRANSITION_PS:g} ps "
             f"and {liberty.MODEL_LOAD_FF:g} fF", "  specify"] + paths + ["  endspecify"])


# ----------------------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------------------
def primitive(udp: str, function: str, output: str) -> list[str]:
    """The function's sequential UDP, from the timescale line to endprimitive."""
    inputs, table = FUNCTIONS[function]
    lines = [
        # 1 ps precision, so that the path delays keep their picoseconds
        "`timescale 1ns/1ps",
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
    return lines + ["  endtable", "endprimitive"]


def udp_model(cell: str, function: str, output: str, header: list[str],
              delays: bool = False) -> str:
    if function in REGISTERS:
        return register_model(cell, function, header, delays)
    inputs = FUNCTIONS[function][0]
    udp = f"{cell}_udp"
    lines = [f"// {h}" if h else "//" for h in header]
    lines += primitive(udp, function, output)
    lines += [
        "",
        # Signal pins only, as in the kit's sg13g2_stdcell.v
        f"module {cell} ({', '.join(inputs)}, {output});",
        f"  input {', '.join(inputs)};",
        f"  output {output};",
        f"  {udp} u0 ({output}, {', '.join(inputs)});",
    ]
    if delays:
        lines += specify_block(cell, output)
    lines += ["endmodule", ""]
    return "\n".join(lines)


def register_model(cell: str, function: str, header: list[str], delays: bool = False) -> str:
    """A register bit: the rail's primitive once, one instance a rail."""
    rail, pins, outputs = REGISTERS[function]
    lines = [f"// {h}" if h else "//" for h in header]
    lines += primitive(f"{cell}_rail_udp", rail, "Q")
    names = [name for name, _ in outputs]
    lines += [
        "",
        f"module {cell} ({', '.join(pins + names)});",
        f"  input {', '.join(pins)};",
        f"  output {', '.join(names)};",
    ]
    for k, (name, ins) in enumerate(outputs):
        lines.append(f"  {cell}_rail_udp u{k} ({name}, {', '.join(ins)});")
    if delays:
        lines += specify_block(cell, names)
    lines += ["endmodule", ""]
    return "\n".join(lines)
