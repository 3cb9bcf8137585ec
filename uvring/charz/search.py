# ----------------------------------------------------------------------------------------
# search.py  Boundary search over trial offsets in a fixed count of runs
# ----------------------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass
from typing import Callable, Sequence


class SearchError(ValueError):
    """Outcomes that hold no single flip between the stated ends of the range."""


@dataclass(frozen=True)
class Boundary:
    boundary: float           # middle of the last bracket
    resolution: float         # half the bracket: the boundary lies within this of it
    low: float                # last offset of the outcome before the flip
    high: float               # first offset of the outcome after it
    offsets: tuple[float, ...]                  # every offset simulated, both runs
    outcomes: tuple[int | None, ...]


def spread(low: float, high: float, steps: int) -> list[float]:
    """steps + 1 offsets from low to high, evenly spaced."""
    if steps < 1 or not high > low:
        raise SearchError(f"no range to search: {low:g} .. {high:g} in {steps} steps")
    return [low + k * (high - low) / steps for k in range(steps + 1)]


def bracket(offsets: Sequence[float], outcomes: Sequence[int | None],
            before: int, after: int) -> tuple[float, float]:
    """The offsets that enclose every outcome that is not clearly before or after the flip.

    offsets ascend; an outcome is 0, 1 or None (undecided). The lowest offset must give
    before and the highest after."""
    if len(offsets) != len(outcomes) or len(offsets) < 2:
        raise SearchError(f"{len(offsets)} offsets against {len(outcomes)} outcomes")
    if any(b <= a for a, b in zip(offsets, offsets[1:])):
        raise SearchError("offsets do not ascend")
    if before == after:
        raise SearchError(f"the outcomes before and after the flip are both {before}")
    if outcomes[0] != before or outcomes[-1] != after:
        raise SearchError(
            f"no flip from {before} to {after} in {offsets[0]:g} .. {offsets[-1]:g}: the ends "
            f"give {outcomes[0]} and {outcomes[-1]}")
    first_other = next(i for i, o in enumerate(outcomes) if o != before)
    last_other = max(i for i, o in enumerate(outcomes) if o != after)
    return offsets[first_other - 1], offsets[last_other + 1]


def find_boundary(simulate: Callable[[list[float]], list[int | None]], low: float, high: float,
                  rounds: int, copies: int, before: int, after: int) -> Boundary:
    """Where the outcome flips from before to after, in rounds calls of simulate.

    The first call spans low .. high with copies offsets, ends included; each later call
    places copies offsets evenly inside the bracket found so far, which shrinks it by a
    factor of copies + 1."""
    if rounds < 1 or copies < 2:
        raise SearchError(f"{rounds} rounds of {copies} offsets cannot bracket a flip")
    known: dict[float, int | None] = {}
    lower, upper = low, high
    for number in range(rounds):
        offsets = spread(low, high, copies - 1) if number == 0 else \
            spread(lower, upper, copies + 1)[1:-1]
        results = list(simulate(offsets))
        if len(results) != len(offsets):
            raise SearchError(f"{len(results)} outcomes for {len(offsets)} offsets")
        known.update(zip(offsets, results))
        ordered = sorted(known)
        lower, upper = bracket(ordered, [known[x] for x in ordered], before, after)
    ordered = sorted(known)
    return Boundary((lower + upper) / 2, (upper - lower) / 2, lower, upper,
                    tuple(ordered), tuple(known[x] for x in ordered))
