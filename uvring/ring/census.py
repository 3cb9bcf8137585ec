# ----------------------------------------------------------------------------------------
# census.py  Ring instances of a netlist against the written ones
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import json
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from .rings import RINGS, TOP, Instance

FLOW_CONFIG = Path(__file__).resolve().parents[2] / "flow" / "ring" / "config.mk"
YOSYS_TIMEOUT_S = 300


class CensusError(RuntimeError):
    """A netlist that can't be read, or whose instances differ from the written ones."""


def flow_fill_cells(config: Path = FLOW_CONFIG) -> tuple[str, ...]:
    """The cells of the flow's FILL_CELLS, from its one plain assignment in CONFIG."""
    try:
        text = Path(config).read_text()
    except OSError as exc:
        raise CensusError(f"{config}: {exc}") from None
    found = re.findall(r"^[ \t]*(?:export[ \t]+)?FILL_CELLS[ \t]*([^=\s]*)=(.*)$", text, re.M)
    if len(found) != 1:
        raise CensusError(f"{config}: {len(found)} assignments of FILL_CELLS, not one")
    operator, value = found[0]
    plain = operator in ("", ":") and "$" not in value and not value.rstrip().endswith("\\")
    if not plain or not value.split():
        raise CensusError(f"{config}: FILL_CELLS is not a plain list of cells: "
                          f"{'FILL_CELLS ' + operator + '=' + value!r}")
    return tuple(value.split())


# the flow's fill cells, which the census sets aside
FILL = flow_fill_cells()


def read_instances(netlist: Path, top: str = TOP) -> dict[str, str]:
    """Instance name -> cell type of module TOP in a structural Verilog netlist, read by yosys."""
    return {name: cell["type"] for name, cell in read_module(netlist, top)["cells"].items()}


def read_module(netlist: Path, top: str = TOP) -> dict:
    """Module TOP of a structural Verilog netlist as yosys's JSON writes it."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CensusError(f"{netlist}: netlist not found")
    yosys = shutil.which("yosys")
    if not yosys:
        raise CensusError("yosys is not on PATH")
    with tempfile.TemporaryDirectory(prefix="uvring-census-") as folder:
        out = Path(folder) / "netlist.json"
        script = f"read_verilog -noautowire {netlist.resolve()}; write_json {out}"
        try:
            run = subprocess.run([yosys, "-q", "-p", script], capture_output=True, text=True,
                                 timeout=YOSYS_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise CensusError(f"{netlist}: yosys did not finish in {YOSYS_TIMEOUT_S} s") from None
        if run.returncode != 0 or not out.is_file():
            message = (run.stderr or run.stdout).strip().splitlines()
            raise CensusError(f"{netlist}: yosys could not read it: "
                              f"{message[-1] if message else 'exit ' + str(run.returncode)}")
        modules = json.loads(out.read_text())["modules"]
    if top not in modules:
        raise CensusError(f"{netlist}: no module {top}")
    return modules[top]


def instances(netlist: Path) -> list[Instance]:
    """The ring instances of a written netlist, read back by yosys."""
    return [Instance(name, cell, {}, ring_of(name) or "")
            for name, cell in read_instances(netlist).items()]


def ring_of(name: str) -> str | None:
    for ring in RINGS:
        if name.startswith(f"{ring.name}_"):
            return ring.name
    return None


def differences(written: list[Instance], found: dict[str, str],
                fill: tuple[str, ...] = FILL) -> list[str]:
    """Each instance removed, added (fill cells aside) or of another cell type, one line each."""
    expected = {inst.name: inst.cell for inst in written}
    lines = []
    for name, cell in sorted(expected.items()):
        if name not in found:
            lines.append(f"removed: {name} ({cell})")
        elif found[name] != cell:
            lines.append(f"changed: {name} is {found[name]}, written as {cell}")
    for name, cell in sorted(found.items()):
        if name not in expected and cell not in fill:
            where = ring_of(name)
            lines.append(f"added: {name} ({cell}){' in ring ' + where if where else ''}")
    return lines


def compare(written: list[Instance], netlist: Path, fill: tuple[str, ...] = FILL) -> None:
    """CensusError naming every difference between NETLIST and the written instances."""
    lines = differences(written, read_instances(netlist), fill)
    if lines:
        shown = "\n  ".join(lines[:20])
        more = f"\n  ... {len(lines) - 20} more" if len(lines) > 20 else ""
        raise CensusError(f"{netlist}: {len(lines)} differences from the written rings:\n"
                          f"  {shown}{more}")


def table(census: dict[str, dict[str, int]]) -> str:
    """Markdown census: one row a ring, cell counts, total."""
    cells = sorted({cell for counts in census.values() for cell in counts},
                   key=lambda c: (not c.startswith("uv_"), c))
    lines = ["| ring | " + " | ".join(cells) + " | total |",
             "|---|" + "---|" * (len(cells) + 1)]
    for ring, counts in census.items():
        row = [str(counts.get(cell, 0)) for cell in cells]
        lines.append(f"| {ring} | " + " | ".join(row) + f" | {sum(counts.values())} |")
    return "\n".join(lines)
