"""Reading ngspice wrdata tables and timing their edges."""

import math
from pathlib import Path


class MeasureError(Exception):
    """A waveform or table that can't give the figure asked for."""


def read_table(path):
    """{column name: [values]} from a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two samples")
    names, rows = [name.lower() for name in lines[0]], lines[1:]
    if names[0] != "time":
        raise MeasureError(f"{path}: the first column is {names[0]!r}, not time")
    columns = {name: [] for name in names}
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path}, line {number}: {len(row)} fields where the header has {len(names)}")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise MeasureError(f"{path}, line {number}: not a number in {' '.join(row)!r}") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}, line {number}: a value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return columns


def column(table, name):
    key = name.lower()
    if key not in table:
        raise MeasureError(f"no column {name} (there are {', '.join(table)})")
    return table[key]


def crossings(time, values, level, edge="rise", start=0.0):
    """Times at which values cross level on the given edge, by linear interpolation, from start on."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge is rise or fall, not {edge!r}")
    sign = 1 if edge == "rise" else -1
    found = []
    for (t0, v0), (t1, v1) in zip(zip(time, values), zip(time[1:], values[1:])):
        if t1 < start:
            continue
        if sign * (v0 - level) < 0 <= sign * (v1 - level):
            at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            if at >= start:
                found.append(at)
    return found


def settled_period(edges, start, periods=8, tolerance=1e-3):
    """The mean period of the first window of periods edges, after start, that agrees with the window before it.

    Windows follow each other without overlap. Returns (period, time at which the accepted window ends).
    """
    edges = [edge for edge in edges if edge >= start]
    windows = []
    for first in range(0, len(edges) - periods, periods):
        mean = (edges[first + periods] - edges[first]) / periods
        if windows and abs(mean - windows[-1]) <= tolerance * windows[-1]:
            return mean, edges[first + periods]
        windows.append(mean)
    if len(windows) < 2:
        raise MeasureError(f"only {len(edges)} edges after {start * 1e9:.4g} ns, too few for two windows of {periods} periods")
    spread = ", ".join(f"{1e-6 / mean:.5g}" for mean in windows)
    raise MeasureError(f"successive {periods}-period averages never agreed within {tolerance:.2%} (MHz: {spread})")


def frequency(time, values, level, start, periods=8, tolerance=1e-3):
    """Settled frequency in Hz of a clock, measured on rising edges after start."""
    period, _ = settled_period(crossings(time, values, level, "rise", start), start, periods, tolerance)
    return 1.0 / period


def cycles(edges, start, stop):
    """Periods of a clock with the given rising edges that pass between start and stop, interpolated within a period."""
    def count(at):
        for index, (earlier, later) in enumerate(zip(edges, edges[1:])):
            if earlier <= at <= later:
                return index + (at - earlier) / (later - earlier)
        raise MeasureError(f"{at * 1e9:.4g} ns is not between two rising edges")

    if stop <= start:
        raise MeasureError("cycles need stop after start")
    return count(stop) - count(start)


def swing(time, values, start, stop):
    """Peak-to-peak value of a waveform between start and stop."""
    window = [value for at, value in zip(time, values) if start <= at <= stop]
    if len(window) < 2:
        raise MeasureError(f"no samples between {start * 1e9:.4g} and {stop * 1e9:.4g} ns")
    return max(window) - min(window)


def average(time, values, start, stop):
    """Time average of a waveform between start and stop, by the trapezoid rule."""
    area, span = 0.0, 0.0
    for (t0, v0), (t1, v1) in zip(zip(time, values), zip(time[1:], values[1:])):
        low, high = max(t0, start), min(t1, stop)
        if high <= low:
            continue
        slope = (v1 - v0) / (t1 - t0)
        area += (v0 + slope * (low - t0) + v0 + slope * (high - t0)) / 2 * (high - low)
        span += high - low
    if span <= 0:
        raise MeasureError(f"no samples between {start * 1e9:.4g} and {stop * 1e9:.4g} ns")
    return area / span


def rise_times(time, values, low, high, start=0.0):
    """Durations from each upward crossing of low to the next upward crossing of high, from start on."""
    if high <= low:
        raise MeasureError("a rise time needs high above low")
    lows = crossings(time, values, low, "rise", start)
    highs = crossings(time, values, high, "rise", start)
    found = []
    for top in highs:
        before = [edge for edge in lows if edge <= top]
        if before:
            found.append(top - before[-1])
    if not found:
        raise MeasureError("no rising edge crosses both levels")
    return found
