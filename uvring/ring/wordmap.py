# ----------------------------------------------------------------------------------------
# wordmap.py  Word map between ring stages and its checks
# ----------------------------------------------------------------------------------------
from __future__ import annotations

from itertools import product

BITS = 4

# Output bit i of a link is the XOR of the listed bits of the stage before it, or a plain wire
# where one bit is listed. Words are written q_0 q_1 q_2 q_3.
RING_MAP = ((0, 1), (1, 2), (2, 3), (0,))
NILPOTENT_MAP = ((0, 1), (1, 2), (2, 3), (3, 0))     # I + S over GF(2): (I + S)^4 = 0

TOKEN = (0, 0, 1, 0)

# Rings of 3-bit stages: out_0 = q_0 ^ q_1, out_1 = q_1 ^ q_2, out_2 = q_0, of order 7, so
# that stage 0 holds 101 110 111 011 001 in the measured revolutions of a ring of 4 stages.
RING_MAP3 = ((0, 1), (1, 2), (0,))
TOKEN3 = (0, 0, 1)
DROPPED = 2                   # revolutions dropped after the token is pulsed
MEASURED = 5                  # revolutions judged after them


class MapError(ValueError):
    """A word map, token or stage count that gives no ring worth measuring."""


# ----------------------------------------------------------------------------------------
# Map arithmetic
# ----------------------------------------------------------------------------------------
def apply(word_map, word: tuple[int, ...]) -> tuple[int, ...]:
    out = []
    for sources in word_map:
        value = 0
        for bit in sources:
            value ^= word[bit]
        out.append(value)
    return tuple(out)


def power(word_map, word: tuple[int, ...], times: int) -> tuple[int, ...]:
    for _ in range(times):
        word = apply(word_map, word)
    return word


def words(bits: int = BITS) -> list[tuple[int, ...]]:
    return list(product((0, 1), repeat=bits))


def invertible(word_map) -> bool:
    return len({apply(word_map, word) for word in words(len(word_map))}) == 2 ** len(word_map)


def order(word_map) -> int:
    """Least k > 0 with map^k the identity; MapError for a map that is no bijection."""
    if not invertible(word_map):
        raise MapError("the word map is not invertible: two words map to one")
    every = words(len(word_map))
    current = every
    for k in range(1, 2 ** (2 ** len(word_map))):
        current = [apply(word_map, word) for word in current]
        if current == every:
            return k
    raise MapError("the word map has no finite order")


# ----------------------------------------------------------------------------------------
# Stage 0 over the measured revolutions
# ----------------------------------------------------------------------------------------
def stage0_words(word_map, stages: int, token=TOKEN, dropped: int = DROPPED,
                 measured: int = MEASURED) -> list[tuple[int, ...]]:
    """Word held by stage 0 in each measured revolution: the token after stages x r links,
    r = dropped + 1 .. dropped + measured."""
    return [power(word_map, tuple(token), stages * r)
            for r in range(dropped + 1, dropped + measured + 1)]


def check(word_map, stages: int, token=TOKEN, dropped: int = DROPPED,
          measured: int = MEASURED) -> list[tuple[int, ...]]:
    """Refuse a map or stage count whose measured stage-0 words leave a bit at one value.

    Returns the measured words."""
    bits = len(word_map)
    if bits not in (3, BITS) or len(token) != bits:
        raise MapError(f"the map and the token must have 3 or {BITS} bits, and as many each")
    if any(not sources or any(not 0 <= b < bits for b in sources) for sources in word_map):
        raise MapError(f"every output bit needs source bits in 0..{bits - 1}")
    if stages < 3:
        raise MapError(f"a ring of {stages} stages holds no bubble; give at least 3")
    if invertible(word_map):
        period = order(word_map)
        if stages % period == 0:
            raise MapError(f"N = {stages} is a multiple of the map's order {period}: stage 0 "
                           f"would see the token word in every revolution")
    seen = stage0_words(word_map, stages, token, dropped, measured)
    for bit in range(bits):
        values = {word[bit] for word in seen}
        if values != {0, 1}:
            raise MapError(f"bit {bit} of stage 0 stays at {values.pop()} in revolutions "
                           f"{dropped + 1} to {dropped + measured}: its other rail never switches")
    if not invertible(word_map):
        raise MapError("the word map is not invertible: two words map to one")
    return seen


def code_word(spacer: int, true, false) -> tuple[int, ...] | None:
    """The word that dual-rail levels carry (0, 1, or their characters), or None where a bit
    is not exactly one rail away from the spacer or a level is neither 0 nor 1."""
    word = []
    for t, f in zip(true, false):
        if str(t) not in ("0", "1") or str(f) not in ("0", "1"):
            return None
        active_t, active_f = int(t) != spacer, int(f) != spacer
        if active_t == active_f:
            return None
        word.append(int(active_t))
    return tuple(word)


def text(word: tuple[int, ...]) -> str:
    return "".join(str(b) for b in word)
