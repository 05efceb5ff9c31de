"""Run folder of the model bench: the netlist, the whole-VCO fixture and the transistor runs."""

import os
import re
import resource
import subprocess
from pathlib import Path

from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent
HERE = Path(__file__).resolve().parent

# The runs go to four ngspice processes of one thread each, with a slow and a fast band in each, so that the
# bench at one corner is not the long pole of a sign-off run and its fault reruns finish in a few minutes.
BAND_GROUPS = ((0, 4), (1, 5), (2, 6), (3, 7))

# the settings of signoff's own start-up file, which a command bench does not get
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise MeasureError(f"{name} is not set, so this is not a signoff command bench")
    return value


def without_includes(text):
    return "".join(line for line in text.splitlines(keepends=True) if not line.lower().startswith(".include"))


def local_fixture(text):
    """The fixture with its include of the analog top pointed at the copy in the run folder."""
    lines = text.splitlines(keepends=True)
    found = [number for number, line in enumerate(lines) if re.match(r"\.include\s+\S*diaring_vco\.spice\s*$", line, re.I)]
    if len(found) != 1:
        raise MeasureError(f"the fixture has {len(found)} includes of diaring_vco.spice, and one is expected")
    lines[found[0]] = ".include diaring_vco.spice\n"
    return "".join(lines)


def prepare(folder, header, netlist, vdd, root=ROOT):
    """Writes the deck and everything that it includes into folder."""
    folder = Path(folder)
    for path in (Path(header), Path(netlist)):
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
    top = Path(root, "circuits", "diaring_vco.spice")
    fixture = Path(root, "benches", "diaring_fixture.spice")
    for path in (top, fixture):
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")

    Path(folder, ".spiceinit").write_text(SPICEINIT)
    Path(folder, "diaring_vco.spice").write_text(without_includes(top.read_text()))
    Path(folder, "diaring_fixture.spice").write_text(local_fixture(fixture.read_text()))
    Path(folder, "model_setup.spice").write_text(
        f"* corner models and the blocks, ring_core extracted\n.include {Path(header).resolve()}\n.include {Path(netlist).resolve()}\n"
        ".include diaring_fixture.spice\n"
        "* the corner's supply, after the fixture's own default\n"
        f".param vdd={float(vdd)}\n"
    )
    for index, group in enumerate(BAND_GROUPS):
        Path(folder, f"runs_{index}.sp").write_text(band_deck(deck_text(), group))


def deck_text():
    return Path(HERE, "runs.sp").read_text()


def band_deck(text, bands):
    """The deck with its band loop cut down to the given bands."""
    loop = re.compile(r"^foreach band [0-7 ]+$", re.M)
    if len(loop.findall(text)) != 1:
        raise MeasureError("the model deck has no single band loop")
    return loop.sub("foreach band " + " ".join(str(band) for band in bands), text)


def check_log(log, returncode):
    text = log.read_text(errors="replace")
    if returncode != 0:
        raise MeasureError(f"ngspice exited with {returncode}; see {log}")
    errors = [line for line in text.splitlines() if re.search(r"\berror\b|timestep too small|simulation\(s\) aborted", line, re.I)]
    if errors:
        raise MeasureError(f"ngspice reported {len(errors)} errors in {log.name}, the first: {errors[0].strip()}")


def simulate(folder):
    """Runs the band decks in folder side by side, fails on any non-zero exit or error, and returns their CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    runs = []
    for index in range(len(BAND_GROUPS)):
        log = Path(folder, f"runs_{index}.log")
        output = log.open("w")
        runs.append((log, output, subprocess.Popen(["ngspice", "-b", f"runs_{index}.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)))
    for log, output, process in runs:
        process.wait()
        output.close()
    for log, output, process in runs:
        check_log(log, process.returncode)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
