# ----------------------------------------------------------------------------------------
# schematic.py  CDL of the routed block from its netlist
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from .. import kit
from .census import CensusError, read_module
from .rings import TOP

REPO = Path(__file__).resolve().parents[2]
SUPPLIES = ("VDD", "VSS")
LINE_WIDTH = 96


class SchematicError(RuntimeError):
    """A netlist or cell view from which no schematic of the block can be written."""


# ----------------------------------------------------------------------------------------
# Cell views
# ----------------------------------------------------------------------------------------
def kit_cdl() -> Path:
    return kit.pdk_root() / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl"


def subckt_ports(text: str) -> dict[str, list[str]]:
    """Port order of each .SUBCKT in a SPICE or CDL text, continuation lines joined."""
    found = {}
    for line in re.sub(r"\n\+", " ", text).splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            found[fields[1]] = [f for f in fields[2:] if "=" not in f]
    return found


def cell_ports(cells, cdl_dir: Path, kit_file: Path) -> dict[str, list[str]]:
    """Port order of each cell: its own CDL under CDL_DIR where there is one, else the kit's."""
    kit_ports = None
    ports = {}
    for cell in sorted(cells):
        own = Path(cdl_dir) / f"{cell}.cdl"
        if own.is_file():
            found = subckt_ports(own.read_text())
            source = own
        else:
            if kit_ports is None:
                if not Path(kit_file).is_file():
                    raise SchematicError(f"{kit_file}: the kit's CDL is not found")
                kit_ports = subckt_ports(Path(kit_file).read_text(errors="replace"))
            found, source = kit_ports, kit_file
        if cell not in found:
            raise SchematicError(f"{cell}: no .SUBCKT in {source}")
        ports[cell] = found[cell]
    return ports


# ----------------------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------------------
def net_names(module: dict) -> dict:
    """Bit -> net name: the port's name, else the shortest name yosys does not hide."""
    ranked = {}
    for name, net in module.get("netnames", {}).items():
        for bit in net["bits"]:
            rank = (name not in module["ports"], net.get("hide_name", 0), len(name), name)
            if bit not in ranked or rank < ranked[bit]:
                ranked[bit] = rank
    return {bit: rank[3] for bit, rank in ranked.items()}


def one_net(bits: list, names: dict, where: str) -> str:
    if len(bits) != 1:
        raise SchematicError(f"{where}: {len(bits)} bits, the block's pins are single nets")
    bit = bits[0]
    if isinstance(bit, str):
        raise SchematicError(f"{where}: tied to the constant {bit!r}, which has no net")
    if bit not in names:
        raise SchematicError(f"{where}: bit {bit} has no net name")
    return names[bit]


def ports_of(module: dict) -> list[str]:
    """Module ports in their declared order."""
    return list(module["ports"])


def schematic(module: dict, ports: dict[str, list[str]], header: list[str],
              top: str = TOP) -> str:
    """CDL of the top subcircuit: module ports then VDD and VSS, one X line an instance with
    its cell's pins in the cell's own order, mapped by name."""
    names = net_names(module)
    top_ports = ports_of(module)
    clash = set(top_ports) & set(SUPPLIES)
    if clash:
        raise SchematicError(f"{top}: port {sorted(clash)[0]} is a supply name")
    lines = [f"* {line}" for line in header]
    lines += wrap(f".SUBCKT {top} " + " ".join(top_ports + list(SUPPLIES)))
    pininfo = [f"{name}:{'I' if module['ports'][name]['direction'] == 'input' else 'O'}"
               for name in top_ports] + [f"{s}:B" for s in SUPPLIES]
    lines += wrap("*.PININFO " + " ".join(pininfo), "*+ ")
    for name in top_ports:
        one_net(module["ports"][name]["bits"], names, f"port {name}")
    for inst, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in ports:
            raise SchematicError(f"{inst}: no port order for its cell {kind}")
        connections = cell.get("connections", {})
        unknown = sorted(set(connections) - set(ports[kind]))
        if unknown:
            raise SchematicError(f"{inst} ({kind}): pin {unknown[0]} is not a port of the cell")
        nets = []
        for pin in ports[kind]:
            if pin in SUPPLIES:
                if pin in connections:
                    raise SchematicError(f"{inst} ({kind}): supply pin {pin} is wired in the "
                                         f"netlist; the schematic joins supplies by name")
                nets.append(pin)
            elif pin in connections:
                nets.append(one_net(connections[pin], names, f"{inst}.{pin}"))
            else:
                raise SchematicError(f"{inst} ({kind}): pin {pin} is not connected")
        lines += wrap(f"X{inst} " + " ".join(nets) + f" {kind}")
    lines += [".ENDS", ""]
    return "\n".join(lines)


def wrap(line: str, lead: str = "+ ") -> list[str]:
    """One CDL card broken into continuation lines at spaces."""
    out, current = [], ""
    for word in line.split(" "):
        if current and len(current) + 1 + len(word) > LINE_WIDTH:
            out.append(current)
            current = lead + word
        else:
            current = f"{current} {word}" if current else word
    return out + [current]


# ----------------------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------------------
def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m uvring.ring.schematic",
                                 description=f"CDL of {TOP} from its routed netlist")
    ap.add_argument("netlist", type=Path, help="the routed netlist (6_final.v)")
    ap.add_argument("--out", type=Path, required=True)
    ap.add_argument("--cdl", type=Path, default=REPO / "cdl", help="folder of the uv cells' CDL")
    args = ap.parse_args(argv)
    try:
        module = read_module(args.netlist)
        ports = cell_ports({c["type"] for c in module["cells"].values()}, args.cdl, kit_cdl())
        header = [f"Generated by uvring.ring.schematic from {args.netlist} (python3 -m "
                  f"uvring.ring.schematic); do not edit.",
                  "Top subcircuit only: the cells' subcircuits come from their own CDL and "
                  "the kit's."]
        text = schematic(module, ports, header)
    except (CensusError, SchematicError, kit.KitMissing) as exc:
        print(f"uvring.ring.schematic: {exc}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    count = len(module["cells"])
    print(f"{args.out}: {TOP} with {count} instances and {len(ports_of(module))} ports "
          f"and VDD, VSS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
