"""Figures that combine several measured values."""

import cmath
import math

from .waveform import MeasureError


def kvco_ratios(points):
    """{band: max/min KVCO} from {band: [(vtune, frequency), ...]} with at least three points a band.

    A slope that is zero or negative makes that band's ratio infinite, because the tuning is not monotonic there.
    """
    ratios = {}
    for band, pairs in sorted(points.items()):
        pairs = sorted(pairs)
        if len(pairs) < 3:
            raise MeasureError(f"band {band} has {len(pairs)} points, and a KVCO ratio needs three or more")
        if len({vtune for vtune, _ in pairs}) != len(pairs):
            raise MeasureError(f"band {band} has the same VTUNE twice")
        slopes = [(f1 - f0) / (v1 - v0) for (v0, f0), (v1, f1) in zip(pairs, pairs[1:])]
        ratios[band] = math.inf if min(slopes) <= 0 else max(slopes) / min(slopes)
    if not ratios:
        raise MeasureError("no band was measured")
    return ratios


def overlaps(points):
    """{(band, band + 1): overlap in % of the wider span} for adjacent bands; negative for a gap."""
    bands = sorted(points)
    if len(bands) < 2 or bands != list(range(bands[0], bands[0] + len(bands))):
        raise MeasureError(f"overlap needs adjacent bands, and has {bands}")
    ranges = {band: (min(f for _, f in points[band]), max(f for _, f in points[band])) for band in bands}
    found = {}
    for lower, upper in zip(bands, bands[1:]):
        wider = max(ranges[lower][1] - ranges[lower][0], ranges[upper][1] - ranges[upper][0])
        if wider <= 0:
            raise MeasureError(f"bands {lower} and {upper} have no span")
        found[(lower, upper)] = 100.0 * (ranges[lower][1] - ranges[upper][0]) / wider
    return found


def pushing(supplies):
    """Larger magnitude of df/dVDD over the two steps, from [(vdd, frequency)] at three supplies."""
    pairs = sorted(supplies)
    if len(pairs) != 3 or len({vdd for vdd, _ in pairs}) != 3:
        raise MeasureError(f"pushing needs three different supplies, and has {len(pairs)} points")
    return max(abs((f1 - f0) / (v1 - v0)) for (v0, f0), (v1, f1) in zip(pairs, pairs[1:]))


def phases(edges, reference):
    """Phase in degrees of each clock's rising edges against the reference clock, averaged on the circle.

    edges maps a clock name to its rising edges in one window; the period is the reference's mean period there.
    """
    ticks = edges[reference]
    if len(ticks) < 3:
        raise MeasureError(f"{reference} has {len(ticks)} edges, too few for a period")
    period, origin = (ticks[-1] - ticks[0]) / (len(ticks) - 1), ticks[0]
    found = {}
    for name, times in edges.items():
        if len(times) < 2:
            raise MeasureError(f"{name} has {len(times)} edges in the window")
        mean = sum(cmath.exp(2j * math.pi * (time - origin) / period) for time in times) / len(times)
        if abs(mean) < 0.9:
            raise MeasureError(f"{name} does not hold a steady phase against {reference}")
        found[name] = math.degrees(cmath.phase(mean)) % 360.0
    return found


def quadrature_errors(edges, order):
    """Errors in degrees of the four adjacent intervals of order (0, 90, 180, 270 degrees) against 90 degrees."""
    if len(order) != 4:
        raise MeasureError(f"quadrature needs four clocks, and has {len(order)}")
    found = phases({name: edges[name] for name in order}, order[0])
    errors = {}
    for early, late in zip(order, order[1:] + order[:1]):
        errors[(early, late)] = (found[late] - found[early]) % 360.0 - 90.0
    return errors


def worst_magnitude(values):
    """The value of largest magnitude, returned as a magnitude."""
    values = list(values)
    if not values:
        raise MeasureError("no value to pick a worst from")
    return max(abs(value) for value in values)


def start_time(edges, event, tolerance=0.01, periods=8):
    """Time from event to the first rising edge after which every period stays within tolerance of the final one."""
    edges = [edge for edge in edges if edge >= event]
    if len(edges) < 2 * periods + 1:
        raise MeasureError(f"{len(edges)} edges after the event, too few to call the oscillation steady")
    final = (edges[-1] - edges[-1 - periods]) / periods
    gaps = [later - earlier for earlier, later in zip(edges, edges[1:])]
    steady = len(gaps)
    while steady > 0 and abs(gaps[steady - 1] - final) <= tolerance * final:
        steady -= 1
    if len(gaps) - steady < periods:
        raise MeasureError("the last periods do not agree, so the oscillation never settled in the run")
    return edges[steady] - event


def phase_noise(frequency, noise_density, transition, current, offset=1e6):
    """Phase noise estimate in dBc/Hz from stage current noise (A^2/Hz), transition time (s) and stage current (A)."""
    if min(frequency, noise_density, transition, current, offset) <= 0:
        raise MeasureError("phase noise needs a positive frequency, noise density, transition time, current and offset")
    edge_jitter = noise_density * transition / (2 * current ** 2)
    period_jitter = 8 * edge_jitter
    return 10 * math.log10(frequency ** 3 * period_jitter / offset ** 2)


def count_error(count, frequency, window=80e-9):
    """Test count less the frequency in the same run times the 80 ns that one count stands for."""
    if not 0 <= count <= 255 or count != int(count):
        raise MeasureError(f"count {count} is not an 8-bit value")
    return count - frequency * window



def value_at(time, values, at):
    """Linear interpolation of a waveform at one time inside the run."""
    if not time or not time[0] <= at <= time[-1]:
        raise MeasureError(f"time {at:.4g} s lies outside the run")
    for index in range(1, len(time)):
        if time[index] >= at:
            earlier, later = time[index - 1], time[index]
            if later == earlier:
                return values[index]
            share = (at - earlier) / (later - earlier)
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def saturation_ratios(source_vsd, source_vdsat, sink_vds, sink_vdsat):
    """(source, sink, least) of each starving device's drain voltage over its saturation voltage."""
    if min(abs(source_vdsat), abs(sink_vdsat)) <= 0:
        raise MeasureError("a saturation voltage is zero")
    source = source_vsd / abs(source_vdsat)
    sink = sink_vds / abs(sink_vdsat)
    return source, sink, min(source, sink)
