# ----------------------------------------------------------------------------------------
# search.py  Boundary searches over trial offsets, one run a round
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
    offsets: tuple[float, ...]                  # every offset simulated, every round
    outcomes: tuple[int | None, ...]


@dataclass(frozen=True)
class Search:
    low: float                # range searched
    high: float
    before: int | tuple       # outcome at the low end
    after: int | tuple        # outcome at the high end


# ----------------------------------------------------------------------------------------
# Offsets and brackets
# ----------------------------------------------------------------------------------------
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


def resolution(span: float, copies: Sequence[int]) -> float:
    """Half the last bracket of a single flip: the sweep's step cut by each refining run."""
    width = span / (copies[0] - 1)
    for count in copies[1:]:
        width /= count + 1
    return width / 2


# ----------------------------------------------------------------------------------------
# Searches side by side
# ----------------------------------------------------------------------------------------
def find_boundaries(simulate: Callable[[list[list[float]]], list[list]],
                    searches: Sequence[Search], copies: Sequence[int]) -> list[Boundary]:
    """Where each search's outcome flips from its before to its after, one call of simulate
    a round for all searches together.

    The first call (the sweep) spans each range with copies[0] offsets, ends included; each
    later call places copies[k] offsets evenly inside each bracket found so far, which cuts
    it by copies[k] + 1. simulate takes a list of offsets a search and gives their outcomes."""
    if not copies or copies[0] < 2 or any(c < 1 for c in copies[1:]):
        raise SearchError(f"runs of {' '.join(str(c) for c in copies) or 'no'} offsets cannot "
                          f"bracket a flip")
    if not searches:
        raise SearchError("no search to run")
    known: list[dict[float, int | None]] = [{} for _ in searches]
    brackets = [(s.low, s.high) for s in searches]
    for number, count in enumerate(copies):
        if number == 0:
            offsets = [spread(s.low, s.high, count - 1) for s in searches]
        else:
            offsets = [spread(lower, upper, count + 1)[1:-1] for lower, upper in brackets]
        results = [list(r) for r in simulate(offsets)]
        if len(results) != len(searches) or any(len(r) != len(o) for r, o in zip(results, offsets)):
            raise SearchError(f"{[len(r) for r in results]} outcomes for "
                              f"{[len(o) for o in offsets]} offsets")
        for k, search in enumerate(searches):
            known[k].update(zip(offsets[k], results[k]))
            ordered = sorted(known[k])
            brackets[k] = bracket(ordered, [known[k][x] for x in ordered], search.before,
                                  search.after)
    found = []
    for (lower, upper), table in zip(brackets, known):
        ordered = sorted(table)
        found.append(Boundary((lower + upper) / 2, (upper - lower) / 2, lower, upper,
                              tuple(ordered), tuple(table[x] for x in ordered)))
    return found


def find_boundary(simulate: Callable[[list[float]], list[int | None]], low: float, high: float,
                  rounds: int, copies: int, before: int, after: int) -> Boundary:
    """One search of rounds runs of copies offsets each."""
    if rounds < 1 or copies < 2:
        raise SearchError(f"{rounds} rounds of {copies} offsets cannot bracket a flip")
    (found,) = find_boundaries(lambda offsets: [simulate(offsets[0])],
                               [Search(low, high, before, after)], [copies] * rounds)
    return found
