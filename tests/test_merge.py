import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "merge_extracted.spice"


def devices(lines):
    return [line.split() for line in lines if line and line.startswith("XM")]


def test_parallel_fingers_merge_with_their_sides():
    merged, (fingers, written) = merge_fingers.merge(CASE.read_text().splitlines(True))
    assert (fingers, written) == (4, 3)
    pair = [fields for fields in devices(merged) if fields[2] == "G" and "nfet" in fields[5]]
    assert len(pair) == 1
    fields = pair[0]
    values = dict(item.split("=") for item in fields[6:])
    assert (fields[1], fields[3]) == ("A", "B")
    assert values["W"] == "2" and values["nf"] == "2"
    assert float(values["ad"]) == pytest.approx(0.3 + 0.4)
    assert float(values["as"]) == pytest.approx(0.2 + 0.1)
    assert float(values["pd"]) == pytest.approx(2.6 + 3.6)


def test_other_gate_width_or_model_stays_apart():
    merged, _ = merge_fingers.merge(CASE.read_text().splitlines(True))
    keys = sorted((fields[2], fields[5]) for fields in devices(merged))
    assert keys == [("B", "sky130_fd_pr__nfet_01v8"), ("G", "sky130_fd_pr__nfet_01v8"), ("G", "sky130_fd_pr__pfet_01v8")]


def test_capacitors_and_other_devices_are_kept():
    merged, _ = merge_fingers.merge(CASE.read_text().splitlines(True))
    text = "\n".join(merged)
    assert "C0 A VSS 1.5f" in text and "C1 A B 0.25f" in text
    assert "X4 bot A sky130_fd_pr__cap_mim_m3_1 l=4 w=4" in text
    assert merged[-1] == ".ends"


def test_a_finger_without_its_sizes_fails():
    lines = CASE.read_text().replace("ad=0.3 pd=2.6 as=0.2 ps=2.2 w=1", "pd=2.6 as=0.2 ps=2.2 w=1").splitlines(True)
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(lines)


def test_a_garbled_number_fails():
    lines = CASE.read_text().replace("w=2 l=0.15", "w=2x l=0.15").splitlines(True)
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(lines)


def test_missing_or_empty_input_fails(tmp_path):
    script = ROOT / "layout" / "merge_fingers.py"
    missing = subprocess.run([sys.executable, script, tmp_path / "none.spice", tmp_path / "out.spice"])
    assert missing.returncode != 0
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt cell A VSS\nC0 A VSS 1f\n.ends\n")
    assert subprocess.run([sys.executable, script, empty, tmp_path / "out.spice"]).returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_a_netlist_without_its_ends_fails():
    lines = [line for line in CASE.read_text().splitlines(True) if not line.startswith(".ends")]
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(lines)
