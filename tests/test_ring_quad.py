import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "ring_quad.sp"
PERIOD = 2e-9


def control_block():
    text = DECK.read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def run(tmp_path, delays, nodes=("p1", "p3", "n1", "n3")):
    """The bench's measurement on ideal 500 MHz clocks, each node delayed by its own time."""
    sources = ["Vdd vdd 0 1.8"]
    for node, delay in zip(nodes, delays):
        sources.append(f"V{node} {node} 0 pulse(0 1.8 {delay} 50p 50p {PERIOD / 2 - 50e-12} {PERIOD})")
    deck = "\n".join(["ring_quad measurement on ideal clocks", *sources, ".tran 5p 64n", control_block(), ".end", ""])
    path = tmp_path / "quad.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    figures = dict(re.findall(r"^(error_deg|freq_mhz) = (\S+)$", result.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}


def quarter(k, shift=0.0):
    return 1e-9 + k * PERIOD / 4 + shift


def test_exact_quadrature_reads_zero_and_the_frequency(tmp_path):
    figures = run(tmp_path, [quarter(0), quarter(1), quarter(2), quarter(3)])
    assert figures["error_deg"] == pytest.approx(0, abs=0.05)
    assert figures["freq_mhz"] == pytest.approx(500, rel=1e-3)


def test_a_late_p3_edge_reads_its_angle(tmp_path):
    # 10 ps of 2 ns is 1.8 degrees, so the P1 to P3 interval is 1.8 degrees long and P3 to N1 as short
    figures = run(tmp_path, [quarter(0), quarter(1, 10e-12), quarter(2), quarter(3)])
    assert figures["error_deg"] == pytest.approx(1.8, abs=0.05)


@pytest.mark.parametrize("shifts", [(-10e-12, 20e-12), (20e-12, -10e-12)])
def test_the_worst_interval_wins_in_both_orders(tmp_path, shifts):
    early, late = shifts
    figures = run(tmp_path, [quarter(0), quarter(1, early), quarter(2), quarter(3, late)])
    assert figures["error_deg"] == pytest.approx(3.6, abs=0.05)


def test_a_missing_node_gives_no_figure(tmp_path):
    figures = run(tmp_path, [quarter(0), quarter(1), quarter(2)], nodes=("p1", "p3", "n1"))
    assert "error_deg" not in figures


def test_a_node_that_never_switches_gives_no_figure(tmp_path):
    figures = run(tmp_path, [quarter(0), quarter(1), quarter(2), 1.0], nodes=("p1", "p3", "n1", "n3"))
    assert "error_deg" not in figures
