import pytest

from measure.datasheet import ResultError, margin, read_values, worst

HIGH = {"name": "band_high", "min": 750}
LOW = {"name": "band_low", "max": 500}
RANGE = {"name": "push_frequency", "min": 615, "max": 635}


def test_margin_known_values():
    assert margin(LOW, 450) == pytest.approx(0.1)
    assert margin(LOW, 550) == pytest.approx(-0.1)
    assert margin(HIGH, 825) == pytest.approx(0.1)
    assert margin(HIGH, 675) == pytest.approx(-0.1)
    assert margin(RANGE, 630) == pytest.approx(5 / 635)
    assert margin(RANGE, 617) == pytest.approx(2 / 615)


def test_margin_needs_a_limit():
    with pytest.raises(ResultError):
        margin({"name": "bare"}, 1.0)


def test_worst_in_both_orders():
    for entries in ([("tt", 420.0), ("ff_hot", 470.0)], [("ff_hot", 470.0), ("tt", 420.0)]):
        assert worst(LOW, entries) == ("ff_hot", 470.0)
    for entries in ([("tt", 1000.0), ("ss_cold", 760.0)], [("ss_cold", 760.0), ("tt", 1000.0)]):
        assert worst(HIGH, entries) == ("ss_cold", 760.0)


def test_missing_values_table_fails(tmp_path):
    with pytest.raises(ResultError):
        read_values(tmp_path / "values.csv")


def test_garbled_value_fails(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text("row,where,value,unit,netlist\nband_low,tt,fast,MHz,schematic\n")
    with pytest.raises(ResultError):
        read_values(table)


def test_missing_columns_fail(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text("name,value\nband_low,301\n")
    with pytest.raises(ResultError):
        read_values(table)


def test_sample_statistics(tmp_path):
    from measure.datasheet import sample_figures, statistics
    for index, value in enumerate((1.0, 3.0, 2.0), start=1):
        run = tmp_path / f"tt_sample_{index}"
        run.mkdir()
        (run / "post.log").write_text(f"error_deg = {value}\nfreq_mhz = {600 + value}\n")
    figures = sample_figures(tmp_path)
    assert statistics(figures["error_deg"]) == pytest.approx((3, 2.0, 1.0))
    assert max(figures["freq_mhz"]) == 603.0


def test_sample_without_log_fails(tmp_path):
    from measure.datasheet import sample_figures
    (tmp_path / "tt_sample_1").mkdir()
    with pytest.raises(ResultError):
        sample_figures(tmp_path)
    with pytest.raises(ResultError):
        sample_figures(tmp_path / "absent")


def test_reported_cpu_wins_over_file_times(tmp_path):
    from measure.datasheet import run_seconds
    (tmp_path / "header.spice").write_text("* corner\n")
    (tmp_path / "command.log").write_text("transistor runs: 412 CPU seconds in 4 ngspice processes\nerror_pct = 0.3\n")
    assert run_seconds(tmp_path) == 412.0


def test_run_without_log_fails(tmp_path):
    from measure.datasheet import run_seconds
    (tmp_path / "run.sp").write_text("title\n")
    with pytest.raises(ResultError):
        run_seconds(tmp_path)


def test_zero_limit_margin_is_absolute():
    from measure.datasheet import margin_text
    slack = {"name": "flow_setup", "min": 0, "unit": "ns"}
    assert margin(slack, 0.16) == pytest.approx(0.16)
    assert margin(slack, -0.02) == pytest.approx(-0.02)
    assert margin_text({"name": "logic_bench", "max": 0}, 0) == "0 (+0)"
