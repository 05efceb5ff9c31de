"""The model command bench: whole-VCO transistor runs, the fit, and the model in Icarus against the runs."""

import collections
import math
import os
import re
import sys
import tomllib
from pathlib import Path

from measure.__main__ import events, settled_clock
from measure.waveform import MeasureError, column, crossings, read_table

from . import fit, icarus, spice

RUN_NAME = re.compile(r"model_b(\d)_v([\d.]+)_s([\d.]+)\.txt")
LIMITS = spice.ROOT / "signoff" / "diaring.limits.toml"
ROW = "model_agreement"

Band = collections.namedtuple("Band", "row frequencies starts model error where")


def expected_runs(bands=fit.BANDS):
    keys = [(band, vtune, 0.0) for band in bands for vtune in fit.CHECK_POINTS]
    keys += [(band, fit.SUPPLY_POINT, fit.SUPPLY_STEP) for band in bands]
    return keys


def run_tables(folder, bands=fit.BANDS):
    """{(band, vtune, dvdd): path} of every run of the bands that the deck must have written; a missing run fails."""
    found = {}
    for path in Path(folder).iterdir():
        match = RUN_NAME.fullmatch(path.name)
        if match:
            found[(int(match[1]), round(float(match[2]), 6), round(float(match[3]), 6))] = path
    expected = expected_runs(bands)
    missing = [key for key in expected if (key[0], round(key[1], 6), round(key[2], 6)) not in found]
    if missing:
        shown = ", ".join(f"band {band} at {vtune} V{' +50 mV' if dvdd else ''}" for band, vtune, dvdd in missing[:4])
        raise MeasureError(f"{len(missing)} runs wrote no table ({shown})")
    return {key: found[(key[0], round(key[1], 6), round(key[2], 6))] for key in expected}


def measure_run(path):
    """(CK0 frequency in MHz, first CK0 rise after EN in ns) of one run."""
    table = read_table(path)
    try:
        _, level, period, _ = settled_clock(table)
        _, enabled = events(table)
        first = crossings(column(table, "time"), column(table, "v(ck0)"), level, "rise", enabled)
    except MeasureError as error:
        raise MeasureError(f"{path.name}: {error}") from None
    if not first:
        raise MeasureError(f"{path.name}: CK0 never rises after EN")
    return 1e-6 / period, (first[0] - enabled) * 1e9


def transistor_points(folder, bands=fit.BANDS):
    frequencies, starts = {}, {}
    for key, path in run_tables(folder, bands).items():
        frequencies[key], starts[key] = measure_run(path)
    return frequencies, starts


def startup(starts):
    # the latest first CK0 edge of the runs at the corner's supply, so the model never starts ahead of the transistors
    return max(value for (_, _, dvdd), value in starts.items() if dvdd == 0)


def agreement_limit(path=None):
    """The specification's largest model error in percent, the max of row model_agreement in the locked limits."""
    path = LIMITS if path is None else path
    try:
        limits = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"the limits cannot be read: {error}") from None
    rows = limits.get("spec")
    rows = [row for row in rows if isinstance(row, dict) and row.get("name") == ROW] if isinstance(rows, list) else []
    if len(rows) != 1:
        raise MeasureError(f"{path} has {len(rows)} rows named {ROW}, and one is expected")
    value = rows[0].get("max")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and value > 0):
        raise MeasureError(f"{path}: row {ROW} has no positive max, but {value!r}")
    return float(value)


def printed(error):
    return f"{error:.4g}"


def over(error, limit):
    # signoff judges the figure as printed, and an error that prints as the limit meets it
    return float(printed(error)) > limit


def check_band(folder, band, binary, vdd):
    """Fits one band from its own runs and runs the model in Icarus at its points."""
    frequencies, starts = transistor_points(folder, (band,))
    row = fit.fit_band(frequencies, band)

    # The model reads a row for every band, so the table repeats this band's row in all eight and only this
    # band's points are read back.
    table = Path(folder, f"model_b{band}.coef")
    fit.write_table(table, {other: row for other in fit.BANDS}, vdd, startup(starts), [f"band {band} fitted alone and repeated in every row, of which only band {band} is read"])
    first, last = fit.CHECK_POINTS[0], fit.CHECK_POINTS[-1]
    found = icarus.frequencies(folder, table, vdd, first, last, len(fit.CHECK_POINTS), binary=binary, log=f"model_b{band}.log")

    checked = {(band, round(vtune, 6)): value for (_, vtune, dvdd), value in frequencies.items() if dvdd == 0}
    model = {key: found[key] for key in checked if key in found}
    error, where = fit.worst_error(model, checked)
    return Band(row, frequencies, starts, model, error, where)


def worst(bands):
    """(largest error in percent, its (band, vtune)) over the checked bands, the lower band on a tie."""
    if not bands:
        raise MeasureError("no band was checked")
    error, where = -1.0, None
    for band in sorted(bands):
        if bands[band].error > error:
            error, where = bands[band].error, bands[band].where
    return error, where


def main(idle=None):
    try:
        folder = Path(spice.environment("SIGNOFF_DIR"))
        corner = spice.environment("SIGNOFF_CORNER")
        vdd = float(spice.environment("SIGNOFF_VDD"))
        limit = agreement_limit()
        spice.prepare(folder, spice.environment("SIGNOFF_HEADER"), spice.environment("SIGNOFF_NETLIST"), vdd)
        binary = icarus.compile_model(folder)

        # Every band is checked as soon as its runs are done. The figure is the largest error over the bands,
        # so once one band is over the limit the others cannot bring it back, and none is run further.
        bands = {}

        def finished(band):
            bands[band] = check_band(folder, band, binary, vdd)
            return not over(bands[band].error, limit)

        runs = spice.simulate(folder, idle=idle, finished=finished)
        print(f"transistor runs: {runs.seconds:.0f} CPU seconds in {len(runs.started)} ngspice processes, at most {runs.most} at once")
        for band in sorted(bands):
            for (_, vtune, dvdd), reference in sorted(bands[band].frequencies.items()):
                if dvdd == 0:
                    value = bands[band].model[(band, round(vtune, 6))]
                    print(f"point band {band} vtune {vtune:.2f} V: transistors {reference:.3f} MHz, model {value:.3f} MHz")
        error, (band, vtune) = worst(bands)

        complete = sorted(bands) == list(fit.BANDS)
        if complete:
            starts = {key: value for checked in bands.values() for key, value in checked.starts.items()}
            coefficients = Path(folder, f"model_{corner}.coef")
            temperature = os.environ.get("SIGNOFF_TEMP", "?")
            table = {number: checked.row for number, checked in bands.items()}
            fit.write_table(coefficients, table, vdd, startup(starts), [f"model bench fit at {corner} ({vdd} V, {temperature} C), ring_core extracted"])
            print(f"checked all {len(bands)} bands")
        else:
            unchecked = [number for number in fit.BANDS if number not in bands]
            print(f"checked {len(bands)} of {len(fit.BANDS)} bands and stopped early: band {band} is {printed(error)} % off, over the limit of {limit:g} %")
            print(f"bands not checked: {', '.join(map(str, unchecked))} ({len(runs.ended)} ended while running, {len(fit.BANDS) - len(runs.started)} never started), and no coefficient table is written")
    except MeasureError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    print(f"error_pct = {printed(error)}")
    print(f"error_band = {band}")
    print(f"error_vtune_v = {vtune:.2f}")
    if complete:
        print(f"startup_ns = {startup(starts):.4g}")
    return 0
