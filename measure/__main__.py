"""Figures of the diaring benches from the waveform tables that their decks write.

Run from a bench's post step as `python3 -m measure BENCH [DIR]`; DIR defaults to $SIGNOFF_DIR.
Each figure is printed as `name = value`. A figure that the circuit did not give is printed as nan with the
reason on standard error; a missing or garbled table stops the run with exit code 1.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from . import figures
from .waveform import MeasureError, average, column, crossings, cycles, read_table, rise_times, settled_period, swing

CLOCKS = ("v(ck0)", "v(ck90)", "v(ck180)", "v(ck270)")
RING = ("v(xdut.p1)", "v(xdut.p3)", "v(xdut.n1)", "v(xdut.n3)")
SETTLE = 30e-9


def say(name, value):
    print(f"{name} = {value:.6g}")


def missed(name, reason):
    print(f"{name} = nan")
    print(f"{name}: {reason}", file=sys.stderr)


def events(table):
    """(half supply, time after which the VCO is enabled and powered)."""
    supply = column(table, "v(vdd)")
    final = supply[-1]
    if final <= 0:
        raise MeasureError("the supply is not positive at the end of the run")
    time = column(table, "time")
    enabled = crossings(time, column(table, "v(en)"), final / 2, "rise")
    powered = crossings(time, supply, 0.9 * final, "rise")
    return final / 2, max(enabled[:1] + powered[:1] + [0.0])


def settled_clock(table, name="v(ck0)", start=0.0):
    """(time, half supply, settled period, end of the accepted window) of a clock, by the project's averaging rule,
    with the first window no earlier than start."""
    level, event = events(table)
    time = column(table, "time")
    begin = max(event + SETTLE, start)
    period, end = settled_period(crossings(time, column(table, name), level, "rise", begin), begin)
    return time, level, period, end


def clock_frequency(table, name="v(ck0)"):
    return 1.0 / settled_clock(table, name)[2]


def tables(folder, pattern):
    found = sorted(path for path in Path(folder).iterdir() if re.fullmatch(pattern, path.name))
    if not found:
        raise MeasureError(f"no waveform table {pattern} in {folder}")
    return found


def sweep(folder):
    points, failures = {}, []
    for path in tables(folder, r"sweep_b(\d)_v([\d.]+)\.txt"):
        band, vtune = re.fullmatch(r"sweep_b(\d)_v([\d.]+)\.txt", path.name).groups()
        table = read_table(path)
        try:
            value = clock_frequency(table)
        except MeasureError as error:
            failures.append(f"band {band} at {vtune} V: {error}")
            value = math.nan
        points.setdefault(int(band), []).append((float(vtune), value))
    lines = ["band,vtune_v,freq_mhz"]
    for band in sorted(points):
        for vtune, value in sorted(points[band]):
            lines.append(f"{band},{vtune:.3f},{value / 1e6:.4f}")
            print(f"point band {band} vtune {vtune:.2f} V: {value / 1e6:.2f} MHz")
    Path(folder, "sweep_table.csv").write_text("\n".join(lines) + "\n")
    if sorted(points) != list(range(8)) or any(len(pairs) != 5 for pairs in points.values()):
        raise MeasureError(f"the sweep needs 8 bands of 5 points, and has {sorted((band, len(pairs)) for band, pairs in points.items())}")
    if failures:
        for name in ("f_low_mhz", "f_high_mhz", "overlap_pct", "kvco_ratio"):
            missed(name, "; ".join(failures))
        return
    say("f_low_mhz", min(points[0])[1] / 1e6)
    say("f_high_mhz", max(points[7])[1] / 1e6)
    overlap = figures.overlaps(points)
    say("overlap_pct", min(overlap.values()))
    ratios = figures.kvco_ratios(points)
    worst = max(ratios, key=ratios.get)
    say("kvco_ratio", ratios[worst])
    say("kvco_ratio_band", worst)


def run(folder):
    table = read_table(Path(folder, "run.txt"))
    time, level, period, end = settled_clock(table)
    say("freq_mhz", 1e-6 / period)
    least = min(swing(time, column(table, name), end - 8 * period, end) for name in CLOCKS)
    say("swing_pct", 100 * least / (2 * level))


def push(folder):
    supplies, current = [], None
    for path in tables(folder, r"push_s(-?[\d.]+)\.txt"):
        table = read_table(path)
        time, level, period, end = settled_clock(table)
        supplies.append((2 * level, 1 / period))
        if float(re.fullmatch(r"push_s(-?[\d.]+)\.txt", path.name)[1]) == 0:
            current = -average(time, column(table, "i(vsupply)"), end - 8 * period, end)
            nominal = 1 / period
    if current is None:
        raise MeasureError("no run at the nominal supply (push_s0.txt)")
    say("pushing_mhz_per_v", figures.pushing(supplies) / 1e6)
    say("idd_ma", current * 1e3)
    say("freq_mhz", nominal / 1e6)


def fine_start(folder):
    """Time in s from which the quad run's windows are taken, two 10 ps steps after the end of its coarse part,
    as its deck writes it."""
    path = Path(folder, "quad_fine.txt")
    if not path.is_file():
        raise MeasureError(f"{path}: no start of the fine steps")
    match = re.fullmatch(r"\s*fine_from\s*=\s*(\S+)\s*", path.read_text())
    try:
        value = float(match[1]) if match else math.nan
    except ValueError:
        value = math.nan
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"{path}: expected 'fine_from = seconds', read {path.read_text().strip()!r}")
    return value


def quad(folder):
    table = read_table(Path(folder, "quad.txt"))
    # the run settles at a coarse step, so every window is taken from the fine part
    time, level, period, end = settled_clock(table, start=fine_start(folder))
    start = end - 8 * period - period / 2
    for figure, names in (("error_deg", CLOCKS), ("ring_error_deg", RING)):
        edges = {name: crossings(time, column(table, name), level, "rise", start) for name in names}
        edges = {name: [edge for edge in times if edge <= end + period / 2] for name, times in edges.items()}
        errors = figures.quadrature_errors(edges, list(names))
        say(figure, figures.worst_magnitude(errors.values()))
    say("freq_mhz", 1e-6 / period)


def prescale(folder):
    table = read_table(Path(folder, "prescale.txt"))
    time, level, period, end = settled_clock(table)
    # CK0 cycles are counted over exactly four CKT periods from the settled window on, so drift cancels
    divided = crossings(time, column(table, "v(ckt)"), level, "rise", end - 8.5 * period)
    if len(divided) < 5:
        raise MeasureError(f"CKT has {len(divided)} rising edges after the settled CK0 window starts, and a ratio needs five")
    span = divided[4] - divided[0]
    ratio = cycles(crossings(time, column(table, "v(ck0)"), level, "rise"), divided[0], divided[4]) / 4
    say("ratio", ratio)
    say("freq_mhz", 1e-6 / period)
    say("ckt_mhz", 4e-6 / span)


def start(folder, pattern=r"start_\w+\.txt"):
    worst = 0.0
    for path in tables(folder, pattern):
        table = read_table(path)
        level, event = events(table)
        time = column(table, "time")
        edges = crossings(time, column(table, "v(ck0)"), level, "rise", event)
        took = figures.start_time(edges, event)
        late = [edge for edge in crossings(time, column(table, "v(ck90)"), level, "rise", edges[-9]) if edge <= edges[-1]]
        lag = figures.phases({"ck0": edges[-9:], "ck90": late}, "ck0")["ck90"]
        if abs(lag - 90) > 45:
            raise MeasureError(f"{path.name}: CK90 is {lag:.0f} degrees after CK0, so the ring is not in quadrature")
        print(f"start {path.stem}: {took * 1e9:.2f} ns")
        worst = max(worst, took)
    say("start_ns", worst * 1e9)


def start_static(folder):
    start(folder, r"static_b\d_\w+\.txt")


def stage_noise(path):
    """{device: (current in A, current noise density in A^2/Hz)} from the replica's noise run."""
    if not path.is_file():
        raise MeasureError(f"{path}: no stage noise table")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        try:
            if len(words) != 3:
                raise ValueError
            current, density = abs(float(words[1])), float(words[2])
        except ValueError:
            raise MeasureError(f"{path}, line {number}: expected 'device current density', read {line!r}") from None
        if not (current > 0 and density > 0 and math.isfinite(current) and math.isfinite(density)):
            raise MeasureError(f"{path}, line {number}: current and density must be positive")
        found[words[0]] = (current, density)
    if set(found) != {"sink", "source"}:
        raise MeasureError(f"{path}: expected the sink and the source, read {sorted(found)}")
    return found


def noise(folder):
    stage = stage_noise(Path(folder, "noise_stage.txt"))
    table = read_table(Path(folder, "noise_edges.txt"))
    time, level, period, end = settled_clock(table)
    rises = rise_times(time, column(table, "v(xdut.p1)"), 0.2 * level, 1.8 * level, end - 8 * period)
    transition = sum(rises) / len(rises)
    current = sum(amps for amps, _ in stage.values()) / 2
    # each device's own noise against its own current, averaged over the rising and falling edges
    density = current ** 2 * sum(noise / amps ** 2 for amps, noise in stage.values()) / 2
    print("pn_1mhz_dbc_hz is an estimate from .noise stage current noise and transient edges, not a periodic noise analysis")
    say("stage_current_ua", current * 1e6)
    say("stage_noise_a2_hz", density)
    say("transition_ps", transition * 1e12)
    say("freq_mhz", 1e-6 / period)
    say("pn_1mhz_dbc_hz", figures.phase_noise(1 / period, density, transition, current))


def headroom(folder):
    table = read_table(Path(folder, "headroom.txt"))
    time, level, period, end = settled_clock(table)
    supply, output = column(table, "v(vdd)"), column(table, "v(xdut.p2)")

    # the source sets P2's rising edge and the P half's sink its falling edge
    rising = [edge for edge in crossings(time, output, level, "rise", end - period) if edge <= end]
    falling = [edge for edge in crossings(time, output, level, "fall", end - period) if edge <= end]
    if not rising or not falling:
        raise MeasureError("P2 has no rising or no falling edge in the last settled period")
    rail = column(table, "v(xdut.xcore.xstage2_rail)")
    source_vsd = figures.value_at(time, [vdd - value for vdd, value in zip(supply, rail)], rising[0])
    sink_vds = figures.value_at(time, column(table, "v(xdut.xcore.xstage2_sinkp)"), falling[0])
    source_vdsat = column(table, "@m.xmrepp.msky130_fd_pr__pfet_01v8_lvt[vdsat]")[-1]
    sink_vdsat = column(table, "@m.xmrepn.msky130_fd_pr__nfet_01v8[vdsat]")[-1]
    source, sink, least = figures.saturation_ratios(source_vsd, source_vdsat, sink_vds, sink_vdsat)
    say("source_vsd_mv", source_vsd * 1e3)
    say("sink_vds_mv", sink_vds * 1e3)
    say("source_ratio", source)
    say("sink_ratio", sink)
    say("vds_ratio", least)


def count_value(table, at, level):
    """The 8-bit test count read from the count pins at time at."""
    time = column(table, "time")
    index = next((number for number, value in enumerate(time) if value >= at), len(time) - 1)
    bits = [column(table, f"v(count{bit})")[index] for bit in range(8)]
    return sum(1 << bit for bit, value in enumerate(bits) if value > level)


def testmode(folder):
    table = read_table(Path(folder, "testmode.txt"))
    level, _ = events(table)
    time = column(table, "time")
    done = crossings(time, column(table, "v(done)"), level, "rise")
    if not done:
        missed("count_error", "DONE never rose in the run")
        return
    _, _, _, settled = settled_clock(table)
    late = crossings(time, column(table, "v(ck0)"), level, "rise", settled)
    if late[-1] < done[0]:
        raise MeasureError("CK0 stopped before DONE rose")
    # the count spans most of the run, so f is the mean over every settled period
    rate = (len(late) - 1) / (late[-1] - late[0])
    count = count_value(table, done[0] + 1e-9, level)
    say("count", count)
    say("freq_mhz", rate / 1e6)
    say("done_ns", done[0] * 1e9)
    say("count_error", figures.count_error(count, rate))


BENCHES = {"testmode": testmode, "sweep": sweep, "noise": noise, "run": run, "push": push, "quad": quad, "prescale": prescale, "start": start, "start_static": start_static, "headroom": headroom}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", ""))
    arguments = parser.parse_args(argv)
    if not arguments.folder or not Path(arguments.folder).is_dir():
        print(f"measure: no run folder {arguments.folder!r} (give one, or set SIGNOFF_DIR)", file=sys.stderr)
        return 1
    try:
        BENCHES[arguments.bench](arguments.folder)
    except MeasureError as error:
        print(f"measure {arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
