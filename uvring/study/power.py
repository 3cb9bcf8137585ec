# ----------------------------------------------------------------------------------------
# power.py  Static power and cycle energy from bench data
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import math
import os
from dataclasses import dataclass
from pathlib import Path

from ..charz import measure, runner

# ngspice's default abstol (1 pA) is as large as the currents measured, so every bench deck
# sets it far below them.
ABSTOL_A = 1e-16


class PowerError(RuntimeError):
    """Bench data that give no figure."""


# ----------------------------------------------------------------------------------------
# Sources of a copy
# ----------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Source:
    name: str                         # the voltage source, as in the deck (Vvdd_c2_00)
    net: str                          # the net it drives

    @property
    def current(self) -> str:
        return f"i({self.name.lower()})"

    @property
    def voltage(self) -> str:
        return f"v({self.net.lower()})"


@dataclass(frozen=True)
class Copy:
    """One circuit of a bench deck with its own supply and input sources."""
    name: str
    supply: Source
    inputs: tuple[Source, ...]

    @property
    def sources(self) -> tuple[Source, ...]:
        return (self.supply, *self.inputs)

    def vectors(self) -> list[str]:
        return [v for s in self.sources for v in (s.voltage, s.current)]


def delivered(data: dict, source: Source, where: str) -> float:
    """Power in W that a source delivers at an operating point: its voltage times the current
    out of its positive node (ngspice's current through a source runs into that node)."""
    for vector in (source.voltage, source.current):
        if vector not in data:
            raise PowerError(f"{where}: no vector {vector}")
        if not math.isfinite(data[vector]):
            raise PowerError(f"{where}: {vector} is not finite")
    return data[source.voltage] * -data[source.current]


def held_power(data: dict, copy: Copy, where: str) -> dict[str, float]:
    """Static power in W of a copy at an operating point: from VDD alone and from all its
    sources (the Liberty's definition, which counts the input drivers' power too)."""
    supply = delivered(data, copy.supply, f"{where}, {copy.name}")
    inputs = sum(delivered(data, s, f"{where}, {copy.name}") for s in copy.inputs)
    return {"vdd": supply, "all": supply + inputs}


# ----------------------------------------------------------------------------------------
# Energy of a cycle
# ----------------------------------------------------------------------------------------
def energy(t: list[float], volts: list[float], amps: list[float], start: float,
           end: float) -> float:
    """Energy in J that a source delivers over [start, end]: the integral of v times the
    current out of its positive node (amps as ngspice writes them, into that node)."""
    if not len(t) == len(volts) == len(amps):
        raise PowerError(f"{len(t)} times, {len(volts)} voltages and {len(amps)} currents")
    power = [-v * i for v, i in zip(volts, amps)]
    try:
        return measure.integral(t, power, start, end)
    except measure.MeasureError as exc:
        raise PowerError(str(exc)) from None


def leakage_energy(spans: list[tuple[float, float]], start: float, end: float) -> float:
    """Energy in J of held power over a window: spans are (time from which a held state
    lasts, its power in W), in time order, the first at or before start."""
    if not spans or spans[0][0] > start:
        raise PowerError(f"no held power is given at the window's start {start:g} s")
    if any(b[0] < a[0] for a, b in zip(spans, spans[1:])):
        raise PowerError("held states are not in time order")
    total = 0.0
    for k, (begin, watts) in enumerate(spans):
        until = spans[k + 1][0] if k + 1 < len(spans) else end
        low, high = max(begin, start), min(until, end)
        if high > low:
            total += watts * (high - low)
    return total


# ----------------------------------------------------------------------------------------
# Benches under signoff and alone
# ----------------------------------------------------------------------------------------
def run_folder() -> Path:
    """The folder of signoff's run, where the deck wrote its data."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise PowerError("SIGNOFF_DIR is not set to a folder: the post script runs under signoff")
    return Path(folder)


def banner(name: str, description: str) -> list[str]:
    """A deck's ruled banner, placed after its title line."""
    rule = "* " + "-" * 88
    return [rule, f"* {name}  {description}", rule]


def figure_lines(figures: dict[str, float]) -> str:
    """signoff's form: one "name = number" a line."""
    lines = []
    for name, value in figures.items():
        if not math.isfinite(value):
            raise PowerError(f"figure {name} is {value}")
        lines.append(f"{name} = {value:.6g}")
    return "\n".join(lines)


def alone(text: str, corner: runner.Corner, netlists: list[Path]) -> str:
    """A bench deck as signoff runs it, for runs outside signoff: the kit's models, the
    temperature, vdd and the cells' netlists after its title line."""
    title, _, body = text.partition("\n")
    head = [title, f".lib {runner.MODELS} {corner.section}", f".temp {corner.temp:g}",
            f".param vdd={corner.vdd:g}"]
    for path in netlists:
        if not Path(path).is_file():
            raise PowerError(f"{path}: netlist not found")
        head.append(f".include {Path(path).resolve()}")
    return "\n".join(head) + "\n" + body


def run_alone(folder: Path, name: str, text: str, corner: runner.Corner, netlists: list[Path],
              outputs: list[str]) -> str:
    """Run a bench deck outside signoff in its own folder; ngspice's log."""
    runner.prepare(folder, runner.kit_files())
    return runner.run(folder, name, alone(text, corner, netlists), outputs)
