import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def test_test_logic_counts_within_one(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the test logic bench")
    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl/diaring_test.sv"), str(ROOT / "tests/rtl/diaring_test_tb.sv")],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300, cwd=tmp_path)
    summary = re.search(r"(\d+) passed, (\d+) failed", run.stdout)
    assert summary, run.stdout[-2000:]
    assert int(summary[1]) > 0 and int(summary[2]) == 0, summary[0]
    assert "PASS" in run.stdout.splitlines()
