import math
import os
import shutil
import signal
import subprocess
import sys
import time
import types
from pathlib import Path

import pytest

from measure.waveform import MeasureError
from model import bench, fit, icarus

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def law(vtune, band=0, supply=0.0):
    return 140.0 + 25.0 * band + 310.0 * vtune - 45.0 * vtune * vtune - 80.0 * supply


def runs(drop=None):
    found = {}
    for band in fit.BANDS:
        for vtune in fit.CHECK_POINTS:
            found[(band, vtune, 0.0)] = law(vtune, band)
        found[(band, fit.SUPPLY_POINT, fit.SUPPLY_STEP)] = law(fit.SUPPLY_POINT, band, fit.SUPPLY_STEP)
    found.pop(drop, None)
    return found


def need_icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed to run the SystemVerilog model")


def square_wave(path, frequency, first_rise, enable=2e-9, stop=200e-9, step=10e-12):
    """CK0 as a square wave with 20 ps edges, first rising through half supply at first_rise, after EN rises
    through half supply at enable + 50 ps."""
    lines = ["time v(vdd) v(en) v(ck0)"]
    period = 1 / frequency
    for index in range(int(stop / step) + 1):
        time = index * step
        en = min(max((time - enable) / 0.1e-9, 0.0), 1.0) * 1.8
        phase = (time - first_rise + 10e-12) % period if time >= first_rise - 10e-12 else None
        if phase is None:
            level = 0.0
        elif phase < 20e-12:
            level = 1.8 * phase / 20e-12
        elif phase < period / 2:
            level = 1.8
        elif phase < period / 2 + 20e-12:
            level = 1.8 * (1 - (phase - period / 2) / 20e-12)
        else:
            level = 0.0
        lines.append(f"{time:.6e} 1.8 {en} {level:.6f}")
    path.write_text("\n".join(lines) + "\n")


# fit

def test_known_quadratic_is_recovered():
    a0, a1, a2 = fit.quadratic([(vtune, law(vtune)) for vtune in fit.FIT_POINTS])
    assert (a0, a1, a2) == pytest.approx((140.0, 310.0, -45.0), rel=1e-9)


def test_points_out_of_order_fail():
    points = [(vtune, law(vtune)) for vtune in fit.FIT_POINTS]
    with pytest.raises(MeasureError, match="rising VTUNE"):
        fit.quadratic([points[1], points[0], points[2]])


def test_swapped_frequencies_fail():
    found = runs()
    found[(3, 0.7, 0.0)], found[(3, 1.1, 0.0)] = found[(3, 1.1, 0.0)], found[(3, 0.7, 0.0)]
    with pytest.raises(MeasureError, match="does not rise"):
        fit.fit(found)


def test_every_band_and_the_supply_coefficient():
    table = fit.fit(runs())
    for band in fit.BANDS:
        assert table[band] == pytest.approx((140.0 + 25.0 * band, 310.0, -45.0, -80.0), rel=1e-9)


def test_supply_coefficient_sign_and_scale():
    assert fit.supply_coefficient(600.0, 604.0) == pytest.approx(80.0)
    assert fit.supply_coefficient(600.0, 596.0) == pytest.approx(-80.0)
    with pytest.raises(MeasureError):
        fit.supply_coefficient(600.0, 0.0)


@pytest.mark.parametrize("missing", [(5, 1.1, 0.0), (2, 0.9, fit.SUPPLY_STEP)])
def test_missing_run_fails(missing):
    with pytest.raises(MeasureError, match="no run"):
        fit.fit(runs(drop=missing))


# worst error

@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_in_both_orders(order):
    transistor = {(0, 0.8): 500.0, (4, 1.0): 700.0, (7, 0.7): 800.0}
    model = {(0, 0.8): 505.0, (4, 1.0): 689.5, (7, 0.7): 800.8}
    keys = list(transistor)[::order]
    error, where = fit.worst_error(model, {key: transistor[key] for key in keys})
    assert error == pytest.approx(1.5)
    assert where == (4, 1.0)


def test_worst_error_needs_every_point():
    with pytest.raises(MeasureError, match="no point"):
        fit.worst_error({(0, 0.7): 500.0}, {(0, 0.7): 500.0, (0, 0.8): 520.0})


# transistor runs

def test_run_frequency_and_start(tmp_path):
    path = tmp_path / "model_b0_v0.9_s0.txt"
    square_wave(path, 400e6, first_rise=7.5e-9)
    frequency, start = bench.measure_run(path)
    assert frequency == pytest.approx(400.0, rel=1e-4)
    assert start == pytest.approx(5.45, abs=0.005)


def test_stuck_clock_fails():
    with pytest.raises(MeasureError):
        bench.measure_run(CASES / "model_stuck_ck0.txt")


def test_garbled_run_fails():
    with pytest.raises(MeasureError, match="not a number"):
        bench.measure_run(CASES / "model_garbled_run.txt")


def test_missing_run_table_fails(tmp_path):
    for band, vtune, dvdd in bench.expected_runs():
        tmp_path.joinpath(f"model_b{band}_v{vtune}_s{0 if dvdd == 0 else dvdd}.txt").write_text("")
    assert len(bench.run_tables(tmp_path)) == 48
    tmp_path.joinpath("model_b6_v1.0_s0.txt").unlink()
    with pytest.raises(MeasureError, match="1 runs wrote no table"):
        bench.run_tables(tmp_path)


def test_startup_is_the_latest_start_at_the_corner_supply():
    starts = {(0, 0.7, 0.0): 3.0, (7, 1.1, 0.0): 4.5, (7, 0.9, 0.05): 9.0, (1, 0.8, 0.0): 2.0}
    assert bench.startup(starts) == 4.5


# table and the SystemVerilog model

def test_table_round_trip(tmp_path):
    table = fit.fit(runs())
    path = tmp_path / "round.coef"
    fit.write_table(path, table, 1.62, 4.25, ["a comment"])
    vdd0, start, read = fit.read_table(path)
    assert (vdd0, start) == (1.62, 4.25)
    for band in fit.BANDS:
        assert read[band] == pytest.approx(table[band], rel=1e-8)


@pytest.mark.parametrize("name", ["model_garbled.coef", "model_no_band.coef"])
def test_bad_table_fails_in_python(name):
    with pytest.raises(MeasureError):
        fit.read_table(CASES / name)


@pytest.mark.parametrize("name", ["model_garbled.coef", "model_no_band.coef"])
def test_bad_table_stops_the_systemverilog_model(tmp_path, name):
    need_icarus()
    with pytest.raises(MeasureError, match="model stopped"):
        icarus.frequencies(tmp_path, CASES / name, 1.8, 0.7, 1.1, 5)


@pytest.mark.parametrize("supply", [1.8, 1.9])
def test_systemverilog_model_follows_the_law(tmp_path, supply):
    need_icarus()
    vdd0, _, table = fit.read_table(CASES / "model_known.coef")
    found = icarus.frequencies(tmp_path, CASES / "model_known.coef", supply, 0.7, 1.1, 5)
    assert len(found) == 40
    for (band, vtune), value in found.items():
        assert value == pytest.approx(fit.frequency(table[band], vtune, supply, vdd0), rel=1e-5)
    # the supply term moves every band by 12 MHz at 1.9 V
    assert found[(4, 0.9)] == pytest.approx(500.0 + (12.0 if supply > vdd0 else 0.0), rel=1e-5)


def test_model_output_with_a_stray_line_fails():
    with pytest.raises(MeasureError, match="unexpected"):
        icarus.parse("point 0 0.7 5.0\nrise 8.0\nwarning: something\ndone\n")


def test_model_output_without_its_end_fails():
    with pytest.raises(MeasureError, match="did not finish"):
        icarus.parse("point 0 0.7 5.0\nrise 8.0\n")


# sweep

def test_sweep_slopes_of_a_known_curve():
    from model.sweep import slopes

    curve = [(0.7 + 0.1 * index, law(0.7 + 0.1 * index)) for index in range(5)]
    found = slopes(curve)
    for (vtune, _), slope in list(zip(curve, found))[1:-1]:
        assert slope == pytest.approx(310.0 - 90.0 * vtune, rel=1e-9)
    assert found[0] == pytest.approx(310.0 - 90.0 * 0.75, rel=1e-9)
    assert found[-1] == pytest.approx(310.0 - 90.0 * 1.05, rel=1e-9)


def test_band_decks_split_the_loop():
    from model import spice
    text = spice.deck_text()
    decks = [spice.band_deck(text, (band,)) for band in spice.BANDS]
    loops = [next(line for line in deck.splitlines() if line.startswith("foreach band")) for deck in decks]
    assert loops == [f"foreach band {band}" for band in range(8)]
    assert list(spice.BANDS) == list(range(8))


def test_idle_cores_from_the_running_count(tmp_path):
    from model import spice
    stat = tmp_path / "stat"
    stat.write_text("cpu  1 2 3\nprocs_running 3\nprocs_blocked 0\n")
    # the caller is one of the three runnable processes
    assert spice.idle_cores(stat, cores=8) == 6
    stat.write_text("procs_running 11\n")
    assert spice.idle_cores(stat, cores=8) == -2


@pytest.mark.parametrize("text", ["cpu  1 2 3\n", "procs_running many\n", ""])
def test_idle_cores_without_a_count_fails(tmp_path, text):
    from model import spice
    stat = tmp_path / "stat"
    stat.write_text(text)
    with pytest.raises(MeasureError):
        spice.idle_cores(stat, cores=8)


def fake_ngspice(tmp_path, monkeypatch, body, interpreter="/bin/sh"):
    from model import spice
    tool = tmp_path / "bin"
    tool.mkdir()
    script = tool / "ngspice"
    script.write_text(f"#!{interpreter}\n" + body + "\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool}:{os.environ['PATH']}")
    monkeypatch.setattr(spice, "SPAWN_PAUSE_S", 0.01)
    monkeypatch.setattr(spice, "POLL_S", 0.01)
    folder = tmp_path / "run"
    folder.mkdir()
    return spice, folder


def test_bands_run_one_at_a_time_on_a_busy_machine(tmp_path, monkeypatch):
    spice, folder = fake_ngspice(tmp_path, monkeypatch, 'sleep 0.05; echo "ran $2"')
    simulation = spice.simulate(folder, idle=lambda: 0)
    assert simulation.most == 1
    assert [Path(folder, f"runs_{band}.log").read_text() for band in range(8)] == [f"ran runs_{band}.sp\n" for band in range(8)]


def test_bands_fill_idle_cores(tmp_path, monkeypatch):
    spice, folder = fake_ngspice(tmp_path, monkeypatch, "sleep 0.5")
    simulation = spice.simulate(folder, idle=lambda: 8)
    assert simulation.most == 8
    assert simulation.started == list(range(8)) and simulation.ended == []


def test_no_band_starts_after_one_has_failed(tmp_path, monkeypatch):
    spice, folder = fake_ngspice(tmp_path, monkeypatch, 'if [ "$2" = runs_1.sp ]; then exit 2; fi')
    with pytest.raises(MeasureError, match="exited with 2"):
        spice.simulate(folder, idle=lambda: 0)
    assert sorted(path.name for path in folder.glob("runs_*.log")) == ["runs_0.log", "runs_1.log"]


def test_a_failed_band_fails_the_bench(tmp_path, monkeypatch):
    spice, folder = fake_ngspice(tmp_path, monkeypatch, 'if [ "$2" = runs_5.sp ]; then exit 1; fi')
    with pytest.raises(MeasureError, match="exited with 1"):
        spice.simulate(folder, idle=lambda: 8)


def test_deck_without_band_loop_fails():
    from model import spice
    with pytest.raises(MeasureError):
        spice.band_deck("title\n.control\nforeach point 0.7 0.9\n.endc\n", (0, 4))


def test_a_failed_check_ends_the_running_bands(tmp_path, monkeypatch):
    spice, folder = fake_ngspice(tmp_path, monkeypatch, 'if [ "$2" != runs_0.sp ]; then exec sleep 30; fi')
    processes = recorded_processes(monkeypatch, spice)

    def finished(band):
        raise MeasureError(f"band {band} garbled")

    with pytest.raises(MeasureError, match="band 0 garbled"):
        spice.simulate(folder, idle=lambda: 8, finished=finished)
    assert processes[0].returncode == 0
    assert [process.returncode for process in processes[1:]] == [-signal.SIGKILL] * (len(processes) - 1)


# limit of the model error

def test_limit_is_read_from_its_own_row():
    assert bench.agreement_limit(CASES / "model_limits_known.toml") == 1.5
    assert bench.agreement_limit() > 0


@pytest.mark.parametrize("name", ["model_limits_no_row.toml", "model_limits_garbled.toml", "model_limits_text_max.toml", "model_limits_no_max.toml", "no_such_limits.toml"])
def test_missing_or_garbled_limit_fails(name):
    with pytest.raises(MeasureError):
        bench.agreement_limit(CASES / name)


def test_a_limit_row_given_twice_fails(tmp_path):
    text = (CASES / "model_limits_known.toml").read_text()
    path = tmp_path / "twice.toml"
    path.write_text(text + text[text.index("[[spec]]\nname = \"model_agreement\""):])
    with pytest.raises(MeasureError, match="2 rows"):
        bench.agreement_limit(path)


def test_error_is_judged_as_printed():
    assert not bench.over(2.00004, 2.0)
    assert bench.over(2.0005, 2.0)
    assert not bench.over(1.9, 2.0)


# the bench on stand-in processes and stand-in Icarus answers

STAND_IN = """import os, sys, time
from pathlib import Path
band = int(sys.argv[2][len("runs_"):-len(".sp")])
time.sleep({delays}.get(band, 0.0))
for vtune in ("0.7", "0.8", "0.9", "1.0", "1.1"):
    Path(f"model_b{{band}}_v{{vtune}}_s0.txt").touch()
Path(f"model_b{{band}}_v0.9_s0.05.txt").touch()
print("ran", sys.argv[2])
"""


def recorded_processes(monkeypatch, spice):
    processes, popen = [], subprocess.Popen

    def recording(*arguments, **options):
        processes.append(popen(*arguments, **options))
        return processes[-1]

    monkeypatch.setattr(spice.subprocess, "Popen", recording)
    return processes


def stand_in_bench(tmp_path, monkeypatch, capsys, errors, delays=None, idle=8):
    """Runs the bench on stand-in ngspice processes whose runs follow law, and on a stand-in model that is off by
    errors {(band, vtune): percent}."""
    spice, folder = fake_ngspice(tmp_path, monkeypatch, STAND_IN.format(delays=dict(delays or {})), sys.executable)
    for name in ("header.spice", "netlist.spice"):
        (tmp_path / name).write_text("* stand-in\n")
    settings = {"SIGNOFF_DIR": folder, "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
                "SIGNOFF_HEADER": tmp_path / "header.spice", "SIGNOFF_NETLIST": tmp_path / "netlist.spice"}
    for name, value in settings.items():
        monkeypatch.setenv(name, str(value))

    def measure_run(path):
        band, vtune, dvdd = bench.RUN_NAME.fullmatch(path.name).groups()
        return law(float(vtune), int(band), float(dvdd)), 4.0 + int(band) / 10

    def frequencies(folder, table, vdd, first, last, points, binary=None, log=None):
        vdd0, _, rows = fit.read_table(Path(table))
        found = {}
        for band in fit.BANDS:
            for index in range(points):
                vtune = round(first + (last - first) * index / (points - 1), 6)
                found[(band, vtune)] = fit.frequency(rows[band], vtune, vdd, vdd0) * (1 + errors.get((band, vtune), 0.0) / 100)
        return found

    monkeypatch.setattr(bench, "measure_run", measure_run)
    monkeypatch.setattr(icarus, "compile_model", lambda folder: Path(folder, "stand_in.vvp"))
    monkeypatch.setattr(icarus, "frequencies", frequencies)

    code = bench.main(idle=lambda: idle)
    printed = capsys.readouterr()
    lines = printed.out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    return types.SimpleNamespace(code=code, lines=lines, figures=figures, folder=folder, errors=printed.err)


def test_bench_known_answer(tmp_path, monkeypatch, capsys):
    result = stand_in_bench(tmp_path, monkeypatch, capsys, {(3, 0.8): 1.5})
    assert result.code == 0
    assert float(result.figures["error_pct"]) == pytest.approx(1.5)
    assert (result.figures["error_band"], result.figures["error_vtune_v"]) == ("3", "0.80")
    assert float(result.figures["startup_ns"]) == pytest.approx(4.7)
    assert "checked all 8 bands" in result.lines
    assert sum(line.startswith("point band") for line in result.lines) == 40
    vdd0, _, table = fit.read_table(result.folder / "model_tt.coef")
    assert vdd0 == 1.8
    for band in fit.BANDS:
        assert table[band] == pytest.approx((140.0 + 25.0 * band, 310.0, -45.0, -80.0), rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_bench_worst_band_in_both_orders(tmp_path, monkeypatch, capsys, order):
    # band 6 finishes first, and the larger error is in band 2, then in band 6
    errors = dict(zip([(2, 1.0), (6, 0.7)], [-1.7, 1.2][::order]))
    delays = {2: 0.3, 6: 0.0}
    result = stand_in_bench(tmp_path, monkeypatch, capsys, errors, delays)
    assert result.code == 0
    assert float(result.figures["error_pct"]) == pytest.approx(1.7)
    assert (result.figures["error_band"], result.figures["error_vtune_v"]) == (("2", "1.00") if order == 1 else ("6", "0.70"))


def test_band_over_the_limit_stops_further_starts(tmp_path, monkeypatch, capsys):
    result = stand_in_bench(tmp_path, monkeypatch, capsys, {(2, 0.9): 2.5, (5, 0.8): 9.0}, idle=0)
    assert result.code == 0
    assert float(result.figures["error_pct"]) == pytest.approx(2.5)
    assert result.figures["error_band"] == "2"
    assert "startup_ns" not in result.figures
    assert any(line.startswith("checked 3 of 8 bands and stopped early") for line in result.lines)
    assert sorted(path.name for path in result.folder.glob("runs_*.log")) == ["runs_0.log", "runs_1.log", "runs_2.log"]
    assert not (result.folder / "model_tt.coef").exists()


def test_error_printed_as_the_limit_does_not_stop(tmp_path, monkeypatch, capsys):
    result = stand_in_bench(tmp_path, monkeypatch, capsys, {(0, 0.8): 2.00004}, idle=0)
    assert result.code == 0
    assert result.figures["error_pct"] == "2"
    assert "checked all 8 bands" in result.lines


def test_band_over_the_limit_ends_the_running_bands(tmp_path, monkeypatch, capsys):
    from model import spice

    processes = recorded_processes(monkeypatch, spice)
    began = time.monotonic()
    result = stand_in_bench(tmp_path, monkeypatch, capsys, {(0, 1.1): 4.0}, {band: 30.0 for band in range(1, 8)} | {0: 0.5})
    assert result.code == 0
    assert time.monotonic() - began < 20
    assert float(result.figures["error_pct"]) == pytest.approx(4.0)
    assert len(processes) == 8
    assert [process.returncode for process in processes] == [0] + [-signal.SIGKILL] * 7
    assert any("(7 ended while running, 0 never started)" in line for line in result.lines)


@pytest.mark.parametrize("name", ["model_limits_no_row.toml", "model_limits_garbled.toml", "no_such_limits.toml"])
def test_bench_without_a_limit_fails_before_any_run(tmp_path, monkeypatch, capsys, name):
    monkeypatch.setattr(bench, "LIMITS", CASES / name)
    result = stand_in_bench(tmp_path, monkeypatch, capsys, {})
    assert result.code == 1
    assert "error_pct" not in result.figures
    assert "model_agreement" in result.errors or "cannot be read" in result.errors
    assert list(result.folder.glob("runs_*.log")) == []
