# ----------------------------------------------------------------------------------------
# measure.py  Delay, slew, energy and leakage from sampled waveforms
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import math
from pathlib import Path

# ----------------------------------------------------------------------------------------
# Thresholds (the kit's Liberty: delay at 50%, slew 20-80%, slew_derate_from_library 1)
# ----------------------------------------------------------------------------------------
DELAY_PCT      = 50
SLEW_LOW_PCT   = 20
SLEW_HIGH_PCT  = 80
RAIL_PCT       = 10           # a settled level lies within 10% of VDD of its rail
RAMP_SHARE     = (SLEW_HIGH_PCT - SLEW_LOW_PCT) / 100     # 20-80% share of a straight ramp
LEAST_PIN_F    = 1e-18        # a pin capacitance under 1 aF is no charge: an open or lost source
CUBIC_HALVINGS = 40           # bisection of a sample interval: under 1e-11 of it

RISE, FALL = "rise", "fall"


class MeasureError(ValueError):
    """A waveform or an output file that gives no valid measurement."""


# ----------------------------------------------------------------------------------------
# ngspice wrdata files
# ----------------------------------------------------------------------------------------
def read_table(path: Path, names: list[str]) -> dict[str, list[float]]:
    """Columns of a wrdata file (wr_singlescale, wr_vecnames) by header name."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise MeasureError(f"{path}: no output file (ngspice wrote nothing)")
    lines = path.read_text(errors="replace").splitlines()
    header = lines[0].split()
    missing = [n for n in names if n.lower() not in header]
    if missing:
        raise MeasureError(f"{path}: header lacks {' '.join(missing)} (garbled)")
    columns: list[list[float]] = [[] for _ in header]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, "
                               f"the header {len(header)} (truncated or garbled)")
        try:
            values = [float(f) for f in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric: {line.strip()[:60]!r}") from None
        if not all(math.isfinite(v) for v in values):
            raise MeasureError(f"{path}: line {number} holds a value that is not finite")
        for column, value in zip(columns, values):
            column.append(value)
    if not columns[0]:
        raise MeasureError(f"{path}: no data rows (truncated)")
    return dict(zip(header, columns))


def read_tran(path: Path, names: list[str], stop: float) -> dict[str, list[float]]:
    """A transient's vectors by name, with "time"; the data must run to stop (s)."""
    data = read_table(path, ["time"] + names)
    time = data["time"]
    if len(time) < 2:
        raise MeasureError(f"{path}: fewer than two data rows (truncated)")
    if any(b <= a for a, b in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase on every row (garbled)")
    if time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"{path}: data end at {time[-1] * 1e9:.4f} ns, before the stop time "
                           f"{stop * 1e9:.4f} ns (truncated)")
    return {"time": time, **{n: data[n.lower()] for n in names}}


def read_op(path: Path, names: list[str]) -> dict[str, float]:
    """An operating point's vectors by name: one data row."""
    data = read_table(path, names)
    rows = len(next(iter(data.values())))
    if rows != 1:
        raise MeasureError(f"{path}: {rows} data rows, an operating point has one (garbled)")
    return {n: data[n.lower()][0] for n in names}


# ----------------------------------------------------------------------------------------
# Crossings and levels
# ----------------------------------------------------------------------------------------
def crossings(t: list[float], v: list[float], level: float, edge: str,
              start: float = -math.inf, smooth: bool = False) -> list[float]:
    """Times at which v passes level in the edge's direction, at or after start, interpolated:
    on a straight line between the two samples, or with smooth on the cubic through the four
    samples around the crossing (for a cell's output, which bends between samples)."""
    found = []
    for i in range(1, len(t)):
        if t[i] < start:
            continue
        a, b = v[i - 1], v[i]
        if edge == RISE and a < level <= b or edge == FALL and a > level >= b:
            if smooth and len(t) >= 4:
                when = cubic_crossing(t, v, level, i)
            else:
                when = t[i - 1] + (level - a) * (t[i] - t[i - 1]) / (b - a)
            if when >= start:
                found.append(when)
    return found


def cubic_crossing(t: list[float], v: list[float], level: float, i: int) -> float:
    """Where the cubic through the samples around [t[i - 1], t[i]] passes level, which lies
    between v[i - 1] and v[i].

    Straight lines between samples cut the bend of an output edge: at a 10 ps step they moved
    a 20-80% slew by up to 2.2% (uv_drreg_r_1, RESET_B fall, tt, against a 5 ps step), and by
    0.28% between two runs of one point whose other copies differ (uv_drreg_r_1, DF rise, tt).
    The samples are the cubic's own, so the root is bracketed and bisection finds it."""
    first = min(max(i - 2, 0), len(t) - 4)
    times, values = t[first:first + 4], v[first:first + 4]

    def cubic(x: float) -> float:
        total = 0.0
        for j in range(4):
            term = values[j]
            for k in range(4):
                if k != j:
                    term *= (x - times[k]) / (times[j] - times[k])
            total += term
        return total - level

    low, high = t[i - 1], t[i]
    low_above = v[i - 1] - level > 0
    for _ in range(CUBIC_HALVINGS):
        middle = (low + high) / 2
        if (cubic(middle) > 0) == low_above:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def value_at(t: list[float], v: list[float], when: float) -> float:
    if when <= t[0]:
        return v[0]
    for i in range(1, len(t)):
        if t[i] >= when:
            share = (when - t[i - 1]) / (t[i] - t[i - 1]) if t[i] > t[i - 1] else 1.0
            return v[i - 1] + share * (v[i] - v[i - 1])
    return v[-1]


def check_level(t: list[float], v: list[float], when: float, high: bool, vdd: float, what: str):
    level = value_at(t, v, when)
    rail = vdd if high else 0.0
    if abs(level - rail) > RAIL_PCT / 100 * vdd:
        raise MeasureError(f"{what} is {level:.3f} V at {when * 1e9:.4f} ns, "
                           f"not within {RAIL_PCT}% of {rail:g} V")


# ----------------------------------------------------------------------------------------
# Delay and slew
# ----------------------------------------------------------------------------------------
def edge_timing(t: list[float], vin: list[float], vout: list[float], vdd: float,
                in_edge: str, out_edge: str, start: float, end: float) -> dict[str, float]:
    """Delay (input 50% to output 50%) and 20-80% output slew of one edge in [start, end], in s.

    The output must sit at its old rail at start and at its new rail at end, and must cross
    50% in the right direction after the input's 50% crossing and before end."""
    rising = out_edge == RISE
    check_level(t, vout, start, not rising, vdd, "the output before the edge")
    mid = DELAY_PCT / 100 * vdd
    into = crossings(t, vin, mid, in_edge, start)
    if not into or into[0] > end:
        raise MeasureError(f"the input never crosses {DELAY_PCT}% ({in_edge}) in the window")
    t_in = into[0]
    out = crossings(t, vout, mid, out_edge, t_in, smooth=True)
    if not out:
        early = crossings(t, vout, mid, out_edge, start, smooth=True)
        if early:
            raise MeasureError(f"the output crosses {DELAY_PCT}% ({out_edge}) at "
                               f"{early[0] * 1e9:.4f} ns, before the input at {t_in * 1e9:.4f} ns")
        raise MeasureError(f"the output never crosses {DELAY_PCT}% ({out_edge}) after the input")
    t_out = out[0]
    if t_out > end:
        raise MeasureError(f"the output crosses {DELAY_PCT}% ({out_edge}) at {t_out * 1e9:.4f} ns, "
                           f"after the window end {end * 1e9:.4f} ns")
    low, high = SLEW_LOW_PCT / 100 * vdd, SLEW_HIGH_PCT / 100 * vdd
    first, last = (low, high) if rising else (high, low)
    before = [x for x in crossings(t, vout, first, out_edge, start, smooth=True) if x <= t_out]
    after = crossings(t, vout, last, out_edge, t_out, smooth=True)
    if not before or not after:
        raise MeasureError(f"the output edge lacks its {SLEW_LOW_PCT}% or {SLEW_HIGH_PCT}% crossing")
    if after[0] > end:
        raise MeasureError(f"the output reaches {SLEW_HIGH_PCT if rising else SLEW_LOW_PCT}% at "
                           f"{after[0] * 1e9:.4f} ns, after the window end {end * 1e9:.4f} ns")
    check_level(t, vout, end, rising, vdd, "the output at the window end")
    return {"input_50": t_in, "output_50": t_out, "delay": t_out - t_in, "slew": after[0] - before[-1]}


# ----------------------------------------------------------------------------------------
# Charge, energy and static power
# ----------------------------------------------------------------------------------------
def integral(t: list[float], y: list[float], start: float, end: float) -> float:
    """Trapezoidal integral of y over [start, end], the ends interpolated."""
    if end <= start:
        raise MeasureError(f"empty interval {start:g} .. {end:g} s")
    if start < t[0] or end > t[-1] * (1 + 1e-12):
        raise MeasureError(f"interval {start:g} .. {end:g} s lies outside the data "
                           f"{t[0]:g} .. {t[-1]:g} s")
    points = [(start, value_at(t, y, start))]
    points += [(ti, yi) for ti, yi in zip(t, y) if start < ti < end]
    points.append((end, value_at(t, y, end)))
    return sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))


def mean(t: list[float], y: list[float], start: float, end: float) -> float:
    """Time-weighted mean of y over [start, end]."""
    return integral(t, y, start, end) / (end - start)


def switching_energy(t: list[float], supply: list[float], vdd: float, load: float, out_edge: str,
                     start: float, cross: float, end: float, quiet: float) -> dict[str, float]:
    """Energy in J drawn from the supply over [start, end], less leakage and the load's C V^2.

    supply is the current delivered by the supply (A). Leakage is the mean supply current over
    quiet seconds before start (the old state, up to the output's crossing) and before end (the
    new state, after it). The load's C V^2 is taken off only for a rising output, where the
    supply charged it."""
    drawn = vdd * integral(t, supply, start, end)
    old = mean(t, supply, start - quiet, start)
    new = mean(t, supply, end - quiet, end)
    leakage = vdd * (old * (cross - start) + new * (end - cross))
    charged = load * vdd * vdd if out_edge == RISE else 0.0
    return {"drawn": drawn, "leakage": leakage, "load": charged,
            "energy": drawn - leakage - charged}


def static_power(vdd: float, supply: float, inputs: list[tuple[float, float]]) -> dict[str, float]:
    """Static power in W of a held state from the delivered currents (A) of its sources.

    supply: the current that the VDD source delivers; inputs: (level in V, delivered current in
    A) of each input source. An input at 0 V delivers no power whatever its current."""
    from_vdd = vdd * supply
    return {"vdd": from_vdd, "all": from_vdd + sum(level * current for level, current in inputs)}


def mean_static_power(states: list[dict[str, float]]) -> dict[str, float]:
    """Mean over held states of each kind of static power (equal weight a state)."""
    if not states:
        raise MeasureError("no held states to average")
    return {key: sum(s[key] for s in states) / len(states) for key in states[0]}


def charge_over_swing(t: list[float], current: list[float], vdd: float, edge: str,
                      start: float, cross: float, end: float, quiet: float) -> float:
    """Pin capacitance in F of one input edge: the charge that its source delivers, over VDD.

    current is the current that the source delivers (A). The static current of each state
    (mean over quiet seconds before start and before end, as for energy) is taken off, with
    the input's 50% crossing at cross. A rising input must deliver charge, a falling one take
    it back."""
    charge = integral(t, current, start, end)
    old = mean(t, current, start - quiet, start)
    new = mean(t, current, end - quiet, end)
    charge -= old * (cross - start) + new * (end - cross)
    swing = vdd if edge == RISE else -vdd
    if not charge / swing > LEAST_PIN_F:
        raise MeasureError(f"the source of a {edge} input moves {charge * 1e15:.4g} fC, which is "
                           f"no charge in the edge's direction")
    return charge / swing


def check_still(t: list[float], v: list[float], start: float, end: float, high: bool,
                vdd: float, what: str):
    """v stays within RAIL_PCT of VDD of its rail on every sample in [start, end]."""
    rail = vdd if high else 0.0
    worst = max((abs(x - rail) for ti, x in zip(t, v) if start <= ti <= end),
                default=None)
    if worst is None:
        raise MeasureError(f"{what}: no sample in {start * 1e9:.4f} .. {end * 1e9:.4f} ns")
    if worst > RAIL_PCT / 100 * vdd:
        raise MeasureError(f"{what} moves {worst:.3f} V from {rail:g} V between "
                           f"{start * 1e9:.4f} and {end * 1e9:.4f} ns")


def outcome(level: float, vdd: float) -> int | None:
    """Stored value of a settled level: 1, 0, or None between the rails' bands."""
    if level >= (1 - RAIL_PCT / 100) * vdd:
        return 1
    if level <= RAIL_PCT / 100 * vdd:
        return 0
    return None


# ----------------------------------------------------------------------------------------
# Worst side state
# ----------------------------------------------------------------------------------------
def slowest(delays: dict[str, list[float]]) -> list[tuple[str, float]]:
    """For each point, the side state with the largest delay and that delay."""
    if not delays:
        raise MeasureError("no side states to compare")
    counts = {len(v) for v in delays.values()}
    if len(counts) != 1:
        raise MeasureError(f"side states hold unequal point counts {sorted(counts)}")
    worst = []
    for i in range(counts.pop()):
        label = max(delays, key=lambda name: delays[name][i])
        worst.append((label, delays[label][i]))
    return worst
