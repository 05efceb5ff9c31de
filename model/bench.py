"""The model command bench: whole-VCO transistor runs, the fit, and the model in Icarus against the runs."""

import os
import re
import sys
from pathlib import Path

from measure.__main__ import events, settled_clock
from measure.waveform import MeasureError, column, crossings, read_table

from . import fit, icarus, spice

RUN_NAME = re.compile(r"model_b(\d)_v([\d.]+)_s([\d.]+)\.txt")


def expected_runs():
    keys = [(band, vtune, 0.0) for band in fit.BANDS for vtune in fit.CHECK_POINTS]
    keys += [(band, fit.SUPPLY_POINT, fit.SUPPLY_STEP) for band in fit.BANDS]
    return keys


def run_tables(folder):
    """{(band, vtune, dvdd): path} of every run that the deck must have written; a missing run fails."""
    found = {}
    for path in Path(folder).iterdir():
        match = RUN_NAME.fullmatch(path.name)
        if match:
            found[(int(match[1]), round(float(match[2]), 6), round(float(match[3]), 6))] = path
    missing = [key for key in expected_runs() if (key[0], round(key[1], 6), round(key[2], 6)) not in found]
    if missing:
        shown = ", ".join(f"band {band} at {vtune} V{' +50 mV' if dvdd else ''}" for band, vtune, dvdd in missing[:4])
        raise MeasureError(f"{len(missing)} runs wrote no table ({shown})")
    return {key: found[(key[0], round(key[1], 6), round(key[2], 6))] for key in expected_runs()}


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


def transistor_points(folder):
    frequencies, starts = {}, {}
    for key, path in run_tables(folder).items():
        frequencies[key], starts[key] = measure_run(path)
    return frequencies, starts


def startup(starts):
    # the latest first CK0 edge of the runs at the corner's supply, so the model never starts ahead of the transistors
    return max(value for (_, _, dvdd), value in starts.items() if dvdd == 0)


def main():
    try:
        folder = Path(spice.environment("SIGNOFF_DIR"))
        corner = spice.environment("SIGNOFF_CORNER")
        vdd = float(spice.environment("SIGNOFF_VDD"))
        spice.prepare(folder, spice.environment("SIGNOFF_HEADER"), spice.environment("SIGNOFF_NETLIST"), vdd)
        seconds, most = spice.simulate(folder)
        print(f"transistor runs: {seconds:.0f} CPU seconds in {len(spice.BANDS)} ngspice processes, at most {most} at once")
        transistor, starts = transistor_points(folder)

        table = fit.fit(transistor)
        coefficients = Path(folder, f"model_{corner}.coef")
        temperature = os.environ.get("SIGNOFF_TEMP", "?")
        fit.write_table(coefficients, table, vdd, startup(starts), [f"model bench fit at {corner} ({vdd} V, {temperature} C), ring_core extracted"])

        first, last = fit.CHECK_POINTS[0], fit.CHECK_POINTS[-1]
        model = icarus.frequencies(folder, coefficients, vdd, first, last, len(fit.CHECK_POINTS))
        checked = {(band, round(vtune, 6)): value for (band, vtune, dvdd), value in transistor.items() if dvdd == 0}
        for band, vtune in sorted(checked):
            reference, value = checked[(band, vtune)], model.get((band, vtune), float("nan"))
            print(f"point band {band} vtune {vtune:.2f} V: transistors {reference:.3f} MHz, model {value:.3f} MHz")
        error, (band, vtune) = fit.worst_error(model, checked)
    except MeasureError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    print(f"error_pct = {error:.4g}")
    print(f"error_band = {band}")
    print(f"error_vtune_v = {vtune:.2f}")
    print(f"startup_ns = {startup(starts):.4g}")
    return 0
