# ----------------------------------------------------------------------------------------
# wiring.py  Wiring capacitance of each ring in the extracted block
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from .rings import RINGS

SUPPLIES = ("vdd", "vss", "0")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
VALUE = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([afpnu]?)F?$", re.IGNORECASE)
OTHER = "other"


class WiringError(RuntimeError):
    """An extracted netlist whose capacitors can't be read."""


def owner(node: str, rings=RINGS) -> str | None:
    """The ring a node belongs to: its nets (RING_...) and its cells' inner nodes (xRING_...)."""
    name = node.lower()
    for ring in rings:
        if name.startswith(f"{ring.name}_") or name.startswith(f"x{ring.name}_"):
            return ring.name
    return None


def farads(text: str, where: str) -> float:
    match = VALUE.match(text)
    if not match:
        raise WiringError(f"{where}: capacitance {text!r} not read")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def wiring(text: str, rings=RINGS) -> dict[str, float]:
    """fF of capacitance each ring carries: a capacitor between two rings' nodes is split
    evenly, one between a ring's node and a supply or a net of no ring goes to that ring,
    and the rest (supplies, floating fill) is OTHER."""
    totals = {ring.name: 0.0 for ring in rings}
    totals[OTHER] = 0.0
    count = 0
    for number, line in enumerate(re.sub(r"\n\+", " ", text).splitlines(), 1):
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise WiringError(f"line {number}: capacitor with {len(fields)} fields: {line}")
        value = farads(fields[3], f"line {number}") * 1e15
        sides = [owner(node, rings) for node in fields[1:3]]
        mine = [side for side in sides if side is not None]
        if not mine:
            totals[OTHER] += value
        else:
            for side in mine:
                totals[side] += value / len(mine)
        count += 1
    if count == 0:
        raise WiringError("no capacitor found")
    return totals


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m uvring.ring.wiring",
                                 description="wiring capacitance of each ring, extracted")
    ap.add_argument("netlist", type=Path, help="build/extracted/uv_ringtop.spice")
    args = ap.parse_args(argv)
    try:
        if not args.netlist.is_file():
            raise WiringError(f"{args.netlist}: not found")
        totals = wiring(args.netlist.read_text())
    except WiringError as exc:
        print(f"uvring.ring.wiring: {exc}", file=sys.stderr)
        return 1
    print("| ring | wiring fF |")
    print("|---|---|")
    for name, value in totals.items():
        print(f"| {name} | {value:,.0f} |")
    print(f"| total | {sum(totals.values()):,.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
