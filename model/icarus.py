"""The SystemVerilog model in Icarus, at a list of VTUNE points in every band."""

import re
import subprocess
from pathlib import Path

from measure.waveform import MeasureError, settled_period

HERE = Path(__file__).resolve().parent
SOURCES = (HERE / "diaring_vco.sv", HERE / "diaring_vco_points.sv")
SETTLE_NS = 30.0


def compile_model(folder):
    binary = Path(folder, "diaring_vco_points.vvp")
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES)], capture_output=True, text=True)
    if done.returncode != 0 or not binary.is_file():
        raise MeasureError(f"iverilog failed: {(done.stderr or done.stdout).strip()}")
    return binary


def parse(text):
    """{(band, vtune): MHz} from the testbench's lines, each point's frequency by the project's averaging rule."""
    edges, order, finished = {}, [], False
    current = None
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if re.fullmatch(r"point \d \S+ \S+", line):
            band, vtune, enabled = int(words[1]), float(words[2]), float(words[3])
            current = (band, round(vtune, 6))
            if current in edges:
                raise MeasureError(f"model output, line {number}: point {current} twice")
            edges[current] = []
            order.append((current, enabled))
        elif re.fullmatch(r"rise \S+", line) and current is not None:
            edges[current].append(float(words[1]))
        elif line == "done":
            finished = True
        elif "$finish called" in line or not line.strip():
            continue
        else:
            raise MeasureError(f"model output, line {number}: unexpected {line!r}")
    if not finished:
        raise MeasureError("the model run did not finish")
    found = {}
    for key, enabled in order:
        try:
            period, _ = settled_period(edges[key], enabled + SETTLE_NS)
        except MeasureError as error:
            raise MeasureError(f"model at band {key[0]}, VTUNE {key[1]} V: {error}") from None
        found[key] = 1e3 / period
    return found


def frequencies(folder, table, vdd, first, last, points, binary=None, log="model_points.log"):
    """{(band, vtune): MHz} of the model with the given coefficient table, compiled afresh unless binary is given."""
    binary = compile_model(folder) if binary is None else binary
    arguments = [f"+diaring_coefficients={table}", f"+vdd={vdd}", f"+first={first}", f"+last={last}", f"+points={points}"]
    done = subprocess.run(["vvp", "-n", str(binary), *arguments], cwd=folder, capture_output=True, text=True)
    Path(folder, log).write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise MeasureError(f"the model stopped (exit {done.returncode}): {(done.stdout + done.stderr).strip().splitlines()[:2]}")
    found = parse(done.stdout)
    if len(found) != 8 * points:
        raise MeasureError(f"the model gave {len(found)} points, and {8 * points} were asked for")
    return found
