"""Run folder of the model bench: the netlist, the whole-VCO fixture and the transistor runs."""

import collections
import os
import re
import resource
import subprocess
import time
from pathlib import Path

from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent
HERE = Path(__file__).resolve().parent

# Each band's six runs are one ngspice process of one thread, started slowest band first. A band starts at
# once when no other band of the bench is running, and otherwise only while a core is idle, so the bench
# fills the cores that a sign-off run leaves free (its fault reruns run two corners at a time) and does not
# crowd a machine that is already busy, where every process would take more CPU time for the same runs.
BANDS = (0, 1, 2, 3, 4, 5, 6, 7)
# a started process shows in the kernel's count of runnable processes once it runs
SPAWN_PAUSE_S = 0.5
POLL_S = 0.5

Simulation = collections.namedtuple("Simulation", "seconds most started ended")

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
    for band in BANDS:
        Path(folder, f"runs_{band}.sp").write_text(band_deck(deck_text(), (band,)))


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


def idle_cores(stat="/proc/stat", cores=None):
    """Cores that no runnable process holds at this instant, from the kernel's procs_running count, in which
    the calling process is one."""
    cores = len(os.sched_getaffinity(0)) if cores is None else cores
    for line in Path(stat).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "procs_running" and words[1].isdigit():
            return cores - (int(words[1]) - 1)
    raise MeasureError(f"{stat} gives no procs_running count")


def end(running):
    """Kills the bench's own band processes that are still running, each by its process id, and returns their bands."""
    ended = []
    for band, (_, output, process) in list(running.items()):
        if process.poll() is None:
            process.kill()
            ended.append(band)
        process.wait()
        output.close()
    running.clear()
    return ended


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(folder, idle=None, finished=None):
    """Runs the band decks in folder, one process per band, as the cores allow, and calls finished(band) as each
    band exits cleanly. A false answer starts no further band and ends the bench's own bands still running. A
    non-zero exit or an error in a log fails at once, after the running bands are ended. Returns the CPU seconds
    of the ngspice processes, the most that ran at once, and the bands started and ended."""
    idle = idle_cores if idle is None else idle
    before, checking = children_seconds(), 0.0
    waiting, running, started, ended, most = list(BANDS), {}, [], [], 0
    try:
        while waiting or running:
            stop = False
            for band in [band for band, (_, _, process) in running.items() if process.poll() is not None]:
                log, output, process = running.pop(band)
                output.close()
                check_log(log, process.returncode)
                if finished is None:
                    continue

                # the check runs Icarus, whose CPU time is not the transistors'
                mark = children_seconds()
                stop = not finished(band) or stop
                checking += children_seconds() - mark
            if stop:
                waiting = []
                ended = end(running)

            if waiting and (not running or idle() > 0):
                band = waiting.pop(0)
                log = Path(folder, f"runs_{band}.log")
                output = log.open("w")
                process = subprocess.Popen(["ngspice", "-b", f"runs_{band}.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
                running[band] = (log, output, process)
                started.append(band)
                most = max(most, len(running))
                time.sleep(SPAWN_PAUSE_S)
            elif running:
                time.sleep(POLL_S)
    finally:
        end(running)
    return Simulation(children_seconds() - before - checking, most, started, ended)
