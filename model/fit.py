"""Per-band fit of the tuning law f = a0 + a1 v + a2 v^2 + a3 (VDD - VDD0), in MHz, and its table."""

import math
import re

from measure.waveform import MeasureError

FIT_POINTS = (0.7, 0.9, 1.1)
CHECK_POINTS = (0.7, 0.8, 0.9, 1.0, 1.1)
SUPPLY_POINT = 0.9
SUPPLY_STEP = 0.05
BANDS = range(8)


def quadratic(points):
    """(a0, a1, a2) of the parabola through three (vtune, f) points, listed by rising VTUNE."""
    if len(points) != 3:
        raise MeasureError(f"a quadratic needs three points, and has {len(points)}")
    (v0, f0), (v1, f1), (v2, f2) = points
    if not v0 < v1 < v2:
        raise MeasureError(f"the fit points are not in rising VTUNE order: {v0}, {v1}, {v2}")
    if not f0 < f1 < f2:
        raise MeasureError(f"the frequency does not rise with VTUNE ({f0:.6g}, {f1:.6g}, {f2:.6g} MHz at {v0}, {v1}, {v2} V)")

    # divided differences, then expanded into powers of v
    d01 = (f1 - f0) / (v1 - v0)
    d12 = (f2 - f1) / (v2 - v1)
    a2 = (d12 - d01) / (v2 - v0)
    a1 = d01 - a2 * (v0 + v1)
    a0 = f0 - a1 * v0 - a2 * v0 * v0
    return a0, a1, a2


def supply_coefficient(nominal, raised, step=SUPPLY_STEP):
    """MHz per volt from the runs at the corner's supply and at the supply raised by step."""
    if step <= 0:
        raise MeasureError("the supply step must be positive")
    if not (nominal > 0 and raised > 0):
        raise MeasureError("both supply runs need a positive frequency")
    return (raised - nominal) / step


def frequency(coefficients, vtune, supply, vdd0):
    a0, a1, a2, a3 = coefficients
    return a0 + a1 * vtune + a2 * vtune * vtune + a3 * (supply - vdd0)


def point(runs, band, vtune, dvdd=0.0):
    """The frequency of one run, from {(band, vtune, dvdd): MHz}; a missing run fails."""
    for (run_band, run_vtune, run_dvdd), value in runs.items():
        if run_band == band and math.isclose(run_vtune, vtune, abs_tol=1e-6) and math.isclose(run_dvdd, dvdd, abs_tol=1e-6):
            return value
    raise MeasureError(f"no run at band {band}, VTUNE {vtune} V, supply step {dvdd} V")


def fit_band(runs, band):
    """(a0, a1, a2, a3) of one band from {(band, vtune, dvdd): MHz}."""
    a0, a1, a2 = quadratic([(vtune, point(runs, band, vtune)) for vtune in FIT_POINTS])
    a3 = supply_coefficient(point(runs, band, SUPPLY_POINT), point(runs, band, SUPPLY_POINT, SUPPLY_STEP))
    return a0, a1, a2, a3


def fit(runs):
    """{band: (a0, a1, a2, a3)} from {(band, vtune, dvdd): MHz}."""
    return {band: fit_band(runs, band) for band in BANDS}


def worst_error(model, transistor):
    """(largest |f_model / f_transistor - 1| in percent, its key) over the keys of transistor."""
    if not transistor:
        raise MeasureError("no transistor points to compare")
    worst, where = -1.0, None
    for key, reference in transistor.items():
        if key not in model:
            raise MeasureError(f"the model has no point {key}")
        if not (reference > 0 and math.isfinite(reference) and math.isfinite(model[key])):
            raise MeasureError(f"point {key}: the frequencies {model[key]} and {reference} cannot be compared")
        error = abs(model[key] / reference - 1) * 100
        if error > worst:
            worst, where = error, key
    return worst, where


def write_table(path, table, vdd0, startup_ns, comments=()):
    lines = [f"# {text}" for text in comments]
    lines.append(f"vdd0 {vdd0:.6g}")
    lines.append(f"startup_ns {startup_ns:.6g}")
    for band in BANDS:
        lines.append(f"band {band} " + " ".join(f"{value:.9g}" for value in table[band]))
    path.write_text("\n".join(lines) + "\n")


def read_table(path):
    """(vdd0, startup_ns, {band: (a0, a1, a2, a3)}), read as strictly as the SystemVerilog model reads it."""
    if not path.is_file():
        raise MeasureError(f"{path}: no coefficient table")
    values, table = {}, {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            if words[0] in ("vdd0", "startup_ns") and len(words) == 2:
                values[words[0]] = float(words[1])
            elif words[0] == "band" and len(words) == 6 and re.fullmatch(r"[0-7]", words[1]):
                table[int(words[1])] = tuple(float(word) for word in words[2:])
            else:
                raise ValueError
        except ValueError:
            raise MeasureError(f"{path}, line {number}: unreadable: {line!r}") from None
    if set(values) != {"vdd0", "startup_ns"} or sorted(table) != list(BANDS):
        raise MeasureError(f"{path}: lacks a band, vdd0 or startup_ns")
    return values["vdd0"], values["startup_ns"], table
