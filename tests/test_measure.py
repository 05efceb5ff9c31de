import bisect
import math
from pathlib import Path

import pytest

from measure import __main__ as cli
from measure import figures
from measure.waveform import MeasureError, average, crossings, cycles, frequency, read_table, rise_times, settled_period

CASES = Path(__file__).parent / "cases"


def clock(frequency_hz, stop, duty=0.5, delay=0.0, step=5e-12, high=1.8, rise=20e-12):
    """A trapezoid clock sampled every step, with its first rising edge at delay."""
    period = 1.0 / frequency_hz
    time, values, at = [], [], 0.0
    while at <= stop:
        phase = ((at - delay) % period) if at >= delay else period - 1e-15
        if phase < rise:
            value = high * phase / rise
        elif phase < duty * period:
            value = high
        elif phase < duty * period + rise:
            value = high * (1 - (phase - duty * period) / rise)
        else:
            value = 0.0
        time.append(at)
        values.append(value)
        at += step
    return time, values


def write_table(path, columns):
    names = list(columns)
    rows = zip(*columns.values())
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")


def vco_table(path, frequency_hz, stop=120e-9, extra=None):
    time, ck0 = clock(frequency_hz, stop, delay=3e-9, step=10e-12)
    columns = {"time": time, "v(vdd)": [1.8] * len(time), "v(en)": [0.0 if at < 2e-9 else 1.8 for at in time], "v(ck0)": ck0}
    columns |= extra(time) if extra else {}
    write_table(path, columns)


# edges and frequency

def test_frequency_of_a_known_clock():
    time, values = clock(625e6, 60e-9)
    assert frequency(time, values, 0.9, 30e-9) == pytest.approx(625e6, rel=1e-4)


def test_rising_and_falling_edges_are_told_apart():
    time, values = clock(500e6, 10e-9, duty=0.25)
    rises = crossings(time, values, 0.9, "rise")
    falls = crossings(time, values, 0.9, "fall")
    assert rises[0] == pytest.approx(10e-12, abs=1e-13)
    assert falls[0] == pytest.approx(0.5e-9 + 10e-12, abs=1e-13)


def test_settled_period_waits_for_agreement():
    edges, at = [], 0.0
    for number in range(80):
        edges.append(at)
        at += 1.6e-9 * (1 + 0.5 * math.exp(-number / 4))
    period, _ = settled_period(edges, 0.0)
    assert period == pytest.approx(1.6e-9, rel=1e-3)
    assert period > 1.6e-9


def test_settled_period_fails_when_it_never_settles():
    edges, at, step = [], 0.0, 2e-9
    for _ in range(60):
        edges.append(at)
        at += step
        step *= 0.99
    with pytest.raises(MeasureError, match="never agreed"):
        settled_period(edges, 0.0)


def test_too_few_edges_fail():
    with pytest.raises(MeasureError, match="too few"):
        settled_period([0, 1e-9, 2e-9], 0.0)


def test_average_of_a_ramp():
    assert average([0, 1, 2], [0, 1, 2], 0, 2) == pytest.approx(1.0)
    assert average([0, 1, 2], [0, 1, 2], 1, 2) == pytest.approx(1.5)


# tuning figures

def line(slopes, start=300.0):
    points, value = [(0.7, start)], start
    for number, slope in enumerate(slopes):
        value += slope * 0.1
        points.append((round(0.8 + 0.1 * number, 3), value))
    return points


def test_kvco_ratio_of_a_straight_line_is_one():
    assert figures.kvco_ratios({0: line([300] * 4)})[0] == pytest.approx(1.0)


def test_kvco_ratio_catches_a_factor_of_two():
    assert figures.kvco_ratios({0: line([200, 400, 400, 300])})[0] == pytest.approx(2.0)


def test_kvco_worst_band_in_both_orders():
    mild, steep = line([300, 360, 300, 300]), line([200, 300, 300, 200])
    for first, second in ((mild, steep), (steep, mild)):
        ratios = figures.kvco_ratios({0: first, 1: second})
        assert max(ratios.values()) == pytest.approx(1.5)


def test_kvco_ratio_of_a_falling_curve_is_infinite():
    assert figures.kvco_ratios({0: line([300, -10, 300, 300])})[0] == math.inf


def test_overlap_is_a_share_of_the_wider_span():
    found = figures.overlaps({0: [(0.7, 300), (1.1, 400)], 1: [(0.7, 380), (1.1, 530)]})
    assert found[(0, 1)] == pytest.approx(100 * 20 / 150)


def test_overlap_gap_is_negative_and_least_is_picked():
    points = {0: [(0.7, 300), (1.1, 400)], 1: [(0.7, 410), (1.1, 510)], 2: [(0.7, 450), (1.1, 600)]}
    found = figures.overlaps(points)
    assert found[(0, 1)] == pytest.approx(-10)
    assert min(found.values()) == pytest.approx(-10)


def test_overlap_needs_adjacent_bands():
    with pytest.raises(MeasureError):
        figures.overlaps({0: [(0.7, 300), (1.1, 400)], 2: [(0.7, 380), (1.1, 530)]})


def test_pushing_is_a_magnitude():
    falling = [(1.75, 640e6), (1.8, 625e6), (1.85, 610e6)]
    rising = [(1.75, 610e6), (1.8, 625e6), (1.85, 640e6)]
    assert figures.pushing(falling) == pytest.approx(300e6)
    assert figures.pushing(rising) == pytest.approx(300e6)


def test_pushing_takes_the_larger_step_in_both_orders():
    first = [(1.75, 640e6), (1.8, 625e6), (1.85, 615e6)]
    second = [(1.75, 635e6), (1.8, 625e6), (1.85, 610e6)]
    assert figures.pushing(first) == pytest.approx(300e6)
    assert figures.pushing(second) == pytest.approx(300e6)


def test_pushing_needs_three_supplies():
    with pytest.raises(MeasureError):
        figures.pushing([(1.75, 640e6), (1.8, 625e6)])


# quadrature

def edges_at(degrees, period=1.6e-9, count=8):
    return [period * (number + degrees / 360.0) for number in range(count)]


ORDER = ["ck0", "ck90", "ck180", "ck270"]


def test_quadrature_errors_of_a_known_skew():
    edges = {name: edges_at(phase) for name, phase in zip(ORDER, (0, 95, 180, 270))}
    errors = figures.quadrature_errors(edges, ORDER)
    assert errors[("ck0", "ck90")] == pytest.approx(5)
    assert errors[("ck90", "ck180")] == pytest.approx(-5)
    assert figures.worst_magnitude(errors.values()) == pytest.approx(5)


def test_quadrature_worst_is_the_largest_magnitude_in_both_orders():
    for phases in ((0, 91, 182, 273), (0, 87, 178, 269)):
        edges = {name: edges_at(phase) for name, phase in zip(ORDER, phases)}
        assert figures.worst_magnitude(figures.quadrature_errors(edges, ORDER).values()) == pytest.approx(3)


def test_quadrature_catches_swapped_clocks():
    edges = {name: edges_at(phase) for name, phase in zip(ORDER, (0, 270, 180, 90))}
    assert figures.worst_magnitude(figures.quadrature_errors(edges, ORDER).values()) == pytest.approx(180)


def quad_table(folder, switch, fine_from, stop=125e-9, step=5e-12):
    """quad.txt and quad_fine.txt of a run that oscillates at 600 MHz with CK90 and P3 20 degrees late until
    switch, and at 625 MHz with CK90 3 degrees late and P3 1.5 degrees early after it."""
    phases = {
        "v(ck0)": (0, 0), "v(ck90)": (110, 93), "v(ck180)": (180, 180), "v(ck270)": (270, 270),
        "v(xdut.p1)": (0, 0), "v(xdut.p3)": (110, 88.5), "v(xdut.n1)": (180, 180), "v(xdut.n3)": (270, 270),
    }
    time = [number * step for number in range(int(stop / step) + 1)]
    columns = {"time": time, "v(vdd)": [1.8] * len(time), "v(en)": [0.0 if at < 2e-9 else 1.8 for at in time]}
    for name, (early, late) in phases.items():
        edges = [3e-9 + (number + early / 360) / 600e6 for number in range(200)]
        edges = [edge for edge in edges if edge < switch]
        edges += [switch + (number + late / 360) / 625e6 for number in range(200)]
        values = []
        for at in time:
            last = bisect.bisect_right(edges, at) - 1
            since = at - edges[last] if last >= 0 else 1.0
            # 20 ps ramps, so a crossing is placed exactly between samples on the ramp
            values.append(1.8 * min(since / 20e-12, 1.0) if since < 0.4e-9 else 0.0)
        columns[name] = values
    write_table(folder / "quad.txt", columns)
    (folder / "quad_fine.txt").write_text(f"fine_from = {fine_from:.10e}\n")


@pytest.mark.parametrize("switch, fine_from", [(60e-9, 60e-9), (31e-9, 1e-9)])
def test_quad_reads_only_after_the_fine_start_and_the_wait(tmp_path, capsys, switch, fine_from):
    # the second case starts the fine steps early, and the 30 ns wait after EN must still hold
    quad_table(tmp_path, switch, fine_from)
    assert cli.main(["quad", str(tmp_path)]) == 0
    found = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(found["freq_mhz"]) == pytest.approx(625, rel=1e-6)
    assert float(found["error_deg"]) == pytest.approx(3, abs=1e-3)
    assert float(found["ring_error_deg"]) == pytest.approx(1.5, abs=1e-3)


@pytest.mark.parametrize("text", [None, "", "fine_from = soon\n", "fine_from = -4e-08\n", "start = 4e-08\n"])
def test_quad_without_a_readable_fine_start_fails(tmp_path, text):
    quad_table(tmp_path, 60e-9, 60e-9, stop=100e-9)
    if text is None:
        (tmp_path / "quad_fine.txt").unlink()
    else:
        (tmp_path / "quad_fine.txt").write_text(text)
    assert cli.main(["quad", str(tmp_path)]) == 1


# start-up, noise and count

def test_start_time_of_a_clock_that_settles():
    edges, at = [], 5e-9
    for number in range(40):
        edges.append(at)
        at += 3e-9 if number < 4 else 1.6e-9
    assert figures.start_time(edges, 2e-9) == pytest.approx(edges[4] - 2e-9)


def test_start_time_fails_with_no_oscillation():
    with pytest.raises(MeasureError):
        figures.start_time([5e-9, 6e-9], 0.0)


def test_phase_noise_estimate():
    value = figures.phase_noise(625e6, 4e-23, 50e-12, 500e-6)
    sigma2 = 8 * 4e-23 * 50e-12 / (2 * 500e-6 ** 2)
    assert value == pytest.approx(10 * math.log10(625e6 ** 3 * sigma2 / 1e12))
    assert figures.phase_noise(625e6, 8e-23, 50e-12, 500e-6) == pytest.approx(value + 10 * math.log10(2))


def test_count_error():
    assert figures.count_error(50, 625e6) == pytest.approx(0)
    assert figures.count_error(49, 637.5e6) == pytest.approx(-2)
    with pytest.raises(MeasureError):
        figures.count_error(300, 625e6)


# tables and the command

@pytest.mark.parametrize("name", ["garbled_run.txt", "short_row.txt", "no_time.txt", "absent.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(MeasureError):
        read_table(CASES / name)


def test_run_figures_from_a_table(tmp_path, capsys):
    def outputs(time):
        return {name: clock(625e6, 120e-9, delay=3e-9 + index * 0.4e-9, step=10e-12)[1]
                for index, name in enumerate(("v(ck90)", "v(ck180)", "v(ck270)"), start=1)}

    vco_table(tmp_path / "run.txt", 625e6, extra=outputs)
    assert cli.main(["run", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "freq_mhz = 625" in printed
    assert "swing_pct = 100" in printed


def test_sweep_figures_from_tables(tmp_path, capsys):
    for band in range(8):
        for number, vtune in enumerate((0.7, 0.8, 0.9, 1.0, 1.1)):
            vco_table(tmp_path / f"sweep_b{band}_v{vtune}.txt", (300 + 80 * band + 25 * number) * 1e6)
    assert cli.main(["sweep", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "f_low_mhz = 300" in printed
    assert "f_high_mhz = 960" in printed
    assert "kvco_ratio = 1" in printed
    assert "overlap_pct = 20" in printed
    assert (tmp_path / "sweep_table.csv").read_text().count("\n") == 41


def test_sweep_with_a_missing_point_fails(tmp_path):
    vco_table(tmp_path / "sweep_b0_v0.7.txt", 300e6)
    assert cli.main(["sweep", str(tmp_path)]) == 1


def test_sweep_with_a_dead_point_prints_nan(tmp_path, capsys):
    for band in range(8):
        for number, vtune in enumerate((0.7, 0.8, 0.9, 1.0, 1.1)):
            vco_table(tmp_path / f"sweep_b{band}_v{vtune}.txt", (300 + 80 * band + 25 * number) * 1e6)
    dead = tmp_path / "sweep_b3_v0.9.txt"
    table = read_table(dead)
    table["v(ck0)"] = [0.0] * len(table["time"])
    write_table(dead, table)
    assert cli.main(["sweep", str(tmp_path)]) == 0
    assert "kvco_ratio = nan" in capsys.readouterr().out


def test_garbled_table_fails_the_command(tmp_path):
    (tmp_path / "run.txt").write_text((CASES / "garbled_run.txt").read_text())
    assert cli.main(["run", str(tmp_path)]) == 1


def test_missing_folder_fails():
    assert cli.main(["run", "/nonexistent/folder"]) == 1


def test_rise_time_of_a_known_edge():
    time, values = clock(500e6, 10e-9, rise=100e-12, step=1e-12)
    found = rise_times(time, values, 0.18, 1.62)
    assert found[0] == pytest.approx(80e-12, rel=0.02)


def test_stage_noise_table(tmp_path):
    path = tmp_path / "noise_stage.txt"
    path.write_text("sink 6.3e-4 2.0e-23\nsource 6.1e-4 3.0e-23\n")
    assert cli.stage_noise(path)["source"] == (6.1e-4, 3.0e-23)
    path.write_text("sink 6.3e-4 2.0e-23\n")
    with pytest.raises(MeasureError):
        cli.stage_noise(path)
    path.write_text("sink 6.3e-4 garbled\nsource 6.1e-4 3.0e-23\n")
    with pytest.raises(MeasureError):
        cli.stage_noise(path)


# test mode

def mode_table(path, frequency_hz, count, done_at=900e-9, stop=1000e-9):
    time, ck0 = clock(frequency_hz, stop, delay=3e-9, step=20e-12)
    columns = {"time": time, "v(vdd)": [1.8] * len(time), "v(en)": [0.0 if at < 2e-9 else 1.8 for at in time], "v(ck0)": ck0}
    for bit in range(8):
        high = (count >> bit) & 1
        columns[f"v(count{bit})"] = [1.8 if high and at >= done_at - 20e-9 else 0.0 for at in time]
    columns["v(done)"] = [1.8 if at >= done_at else 0.0 for at in time]
    write_table(path, columns)


def test_testmode_count_error(tmp_path, capsys):
    mode_table(tmp_path / "testmode.txt", 625e6, 49)
    assert cli.main(["testmode", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "count = 49" in printed
    assert "count_error = -1" in printed
    assert "freq_mhz = 625" in printed


def test_testmode_reads_the_bit_order(tmp_path, capsys):
    # 0x40 and 0x02 differ only if the bits are weighted the right way round
    mode_table(tmp_path / "testmode.txt", 800e6, 64)
    assert cli.main(["testmode", str(tmp_path)]) == 0
    figures_printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures_printed["count_error"]) == pytest.approx(0, abs=1e-3)


def test_testmode_without_done_prints_nan(tmp_path, capsys):
    mode_table(tmp_path / "testmode.txt", 625e6, 50, done_at=2e-6)
    assert cli.main(["testmode", str(tmp_path)]) == 0
    assert "count_error = nan" in capsys.readouterr().out


def test_testmode_without_count_pins_fails(tmp_path):
    write_table(tmp_path / "testmode.txt", {"time": [0.0, 1e-9], "v(vdd)": [1.8, 1.8], "v(en)": [1.8, 1.8], "v(ck0)": [0.0, 1.8]})
    assert cli.main(["testmode", str(tmp_path)]) == 1


# prescaler

def prescale_table(path, frequency_hz, divide=2, columns=("time", "v(vdd)", "v(en)", "v(ck0)", "v(ckt)")):
    # CKT rises 150 ps after a CK0 rising edge, as a divider output would
    def divided(time):
        return {"v(ckt)": clock(frequency_hz / divide, 120e-9, delay=3.15e-9, step=10e-12)[1]}

    vco_table(path, frequency_hz, extra=divided)
    table = read_table(path)
    write_table(path, {name: table[name] for name in columns})


def test_prescale_ratio_of_a_divide_by_two(tmp_path, capsys):
    prescale_table(tmp_path / "prescale.txt", 1000e6)
    assert cli.main(["prescale", str(tmp_path)]) == 0
    found = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(found["ratio"]) == pytest.approx(2.0, abs=2e-4)
    assert float(found["freq_mhz"]) == pytest.approx(1000, rel=1e-4)
    assert float(found["ckt_mhz"]) == pytest.approx(500, rel=1e-4)


def test_prescale_ratio_catches_a_wrong_division(tmp_path, capsys):
    for divide in (1, 4):
        prescale_table(tmp_path / "prescale.txt", 800e6, divide=divide)
        assert cli.main(["prescale", str(tmp_path)]) == 0
        found = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(found["ratio"]) == pytest.approx(divide, abs=1e-3)


def test_prescale_ratio_while_ck0_still_drifts(tmp_path, capsys):
    # CK0 speeds up by 0.01 % a period, just inside the settling rule, and CKT toggles 150 ps after each CK0 rise
    rises, at, period = [], 3e-9, 1.0e-9
    while at < 120e-9:
        rises.append(at)
        at += period
        period *= 0.9999
    time = [number * 10e-12 for number in range(12001)]

    def level(edges, at, high_time):
        before = [edge for edge in edges if edge <= at]
        return 1.8 if before and at - before[-1] < high_time else 0.0

    divided = [edge + 150e-12 for edge in rises[::2]]
    write_table(tmp_path / "prescale.txt", {
        "time": time,
        "v(vdd)": [1.8] * len(time),
        "v(en)": [0.0 if at < 2e-9 else 1.8 for at in time],
        "v(ck0)": [level(rises, at, 0.45e-9) for at in time],
        "v(ckt)": [level(divided, at, 0.9e-9) for at in time],
    })
    assert cli.main(["prescale", str(tmp_path)]) == 0
    found = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(found["ratio"]) == pytest.approx(2.0, abs=1e-4)


def test_cycles_between_two_times():
    edges = [1e-9 * number for number in range(10)]
    assert cycles(edges, 0.5e-9, 4.25e-9) == pytest.approx(3.75)
    stretched = [0, 1e-9, 3e-9, 4e-9]
    assert cycles(stretched, 0.5e-9, 2e-9) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        cycles(edges, 0.5e-9, 12e-9)
    with pytest.raises(MeasureError):
        cycles(edges, 4e-9, 2e-9)


def test_prescale_without_ckt_fails(tmp_path):
    prescale_table(tmp_path / "prescale.txt", 1000e6, columns=("time", "v(vdd)", "v(en)", "v(ck0)"))
    assert cli.main(["prescale", str(tmp_path)]) == 1


def test_prescale_with_a_stopped_ckt_fails(tmp_path):
    vco_table(tmp_path / "prescale.txt", 1000e6, extra=lambda time: {"v(ckt)": [0.0] * len(time)})
    assert cli.main(["prescale", str(tmp_path)]) == 1


# stage headroom

def headroom_table(path, source_dip, sink_peak, source_vdsat=-0.25, sink_vdsat=0.2, drop=None):
    def outputs(time):
        _, p2 = clock(625e6, 120e-9, delay=3.4e-9, step=10e-12)
        period = 1 / 625e6
        near_rise = [abs(((at - 3.4e-9 + period / 2) % period) - period / 2) < 100e-12 for at in time]
        near_fall = [abs(((at - 3.4e-9) % period) - period / 2) < 100e-12 for at in time]
        columns = {
            "v(xdut.p2)": p2,
            "v(xdut.xcore.xstage2_rail)": [1.8 - (source_dip if rise else 0.05) for rise in near_rise],
            "v(xdut.xcore.xstage2_sinkp)": [sink_peak if fall else 0.02 for fall in near_fall],
            "@m.xmrepn.msky130_fd_pr__nfet_01v8[vdsat]": [sink_vdsat] * len(time),
            "@m.xmrepp.msky130_fd_pr__pfet_01v8_lvt[vdsat]": [source_vdsat] * len(time),
        }
        columns.pop(drop, None)
        return columns

    vco_table(path, 625e6, extra=outputs)


def printed_figures(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_headroom_reads_each_device_on_its_own_edge(tmp_path, capsys):
    headroom_table(tmp_path / "headroom.txt", 0.2, 0.15)
    assert cli.main(["headroom", str(tmp_path)]) == 0
    found = printed_figures(capsys)
    assert found["source_vsd_mv"] == pytest.approx(200, abs=1)
    assert found["sink_vds_mv"] == pytest.approx(150, abs=1)
    assert found["source_ratio"] == pytest.approx(0.8, abs=0.01)
    assert found["sink_ratio"] == pytest.approx(0.75, abs=0.01)
    assert found["vds_ratio"] == pytest.approx(0.75, abs=0.01)


def test_headroom_takes_the_least_in_both_orders(tmp_path, capsys):
    headroom_table(tmp_path / "headroom.txt", 0.2, 0.3)
    assert cli.main(["headroom", str(tmp_path)]) == 0
    assert printed_figures(capsys)["vds_ratio"] == pytest.approx(0.8, abs=0.01)
    assert figures.saturation_ratios(0.1, 0.2, 0.3, 0.2)[2] == pytest.approx(0.5)
    assert figures.saturation_ratios(0.3, 0.2, 0.1, 0.2)[2] == pytest.approx(0.5)


def test_headroom_without_the_sink_node_fails(tmp_path):
    headroom_table(tmp_path / "headroom.txt", 0.2, 0.15, drop="v(xdut.xcore.xstage2_sinkp)")
    assert cli.main(["headroom", str(tmp_path)]) == 1


def test_headroom_with_no_saturation_voltage_fails():
    with pytest.raises(MeasureError):
        figures.saturation_ratios(0.2, 0.0, 0.2, 0.2)
    with pytest.raises(MeasureError):
        figures.value_at([0.0, 1.0], [0.0, 1.0], 2.0)
    assert figures.value_at([0.0, 1.0, 2.0], [0.0, 1.0, 4.0], 1.5) == pytest.approx(2.5)
