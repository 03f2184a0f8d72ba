#-------------------------------------------------------------------------------
# ngspice.py  deck assembly and single-threaded ngspice runs
#-------------------------------------------------------------------------------
"""Runs decks of the macro, one single-threaded ngspice process each.

Under the sign-off tool the model header and the cell netlist come from
$SIGNOFF_HEADER and $SIGNOFF_NETLIST. Run by hand, the typical corner's models
and the project's own cell files stand in.
"""

import concurrent.futures
import contextlib
import fcntl
import math
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
KIT_CELLS = PDK / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LEAVES = ["revramp_core", "cap_set", "subadc", "ladder", "bias", "switches", "driver"]
OPTIONS = "reltol=1e-4"
# KLU factors the transient matrices about four times faster; .noise needs the default solver.
# The residue cycles and the power bench use KLU too (residues within 0.01 mV of the default solver).
TRANSIENT_OPTIONS = ".option klu\n.option xtrtol=7"

# The Icarus bridge of d_cosim can lose a wake-up between its two threads, and
# the run then sleeps for ever with both threads waiting. A run that gets no CPU
# time for STALL seconds is stopped and started again, at most RESTARTS times.
STALL = 60
RESTARTS = 2

# ngspice reports these and still goes on
FATAL = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|Timestep too small|"
                   r"unknown subckt|could not find a valid modelname|no such vector|"
                   r"Too (few|many) parameters for subcircuit|Unable to open", re.I | re.M)
FAILED_MEASURE = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\w+).*failed!", re.I | re.M)
VALUE = re.compile(r"^[ \t]*([A-Za-z_]\w*)[ \t]*=[ \t]*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:[ \t].*)?$", re.M)


class SimulationError(RuntimeError):
    """An ngspice run that did not give what was asked of it."""


def corner():
    """Name, supply and temperature of the corner being run."""
    return (os.environ.get("SIGNOFF_CORNER", "tt"), float(os.environ.get("SIGNOFF_VDD", 1.8)),
            float(os.environ.get("SIGNOFF_TEMP", 27)))


def header():
    """Models, temperature and vdd."""
    if "SIGNOFF_HEADER" in os.environ:
        return f'.include "{os.environ["SIGNOFF_HEADER"]}"\n'
    name, vdd, temp = corner()
    if name != "tt":
        raise SimulationError(f"corner {name} needs the sign-off tool's model header; only tt runs by hand")
    lib = PDK / "libs.tech/combined/sky130.lib.spice"
    return f".lib {lib} tt\n.option seed=1 {OPTIONS}\n.temp {temp}\n.param vdd={vdd}\n"


def netlist():
    """The leaf cells, then the kit's logic cells that the sequencer views use."""
    if "SIGNOFF_NETLIST" in os.environ:
        lines = [f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    else:
        lines = [f'.include "{ROOT / "cells" / leaf}.spice"' for leaf in LEAVES]
    return "\n".join(lines + [f'.include "{KIT_CELLS}"']) + "\n"


def top(logic="cosim"):
    """The macro above its leaves, with one view of the sequencer."""
    view = {"cosim": ROOT / "cells/logic_cosim.spice", "gates": ROOT / "build/logic/revramp_logic.spice"}[logic]
    if not view.exists():
        raise SimulationError(f"{view} is missing; run make first")
    text = "".join(path.read_text() for path in (view, ROOT / "cells/revramp_stage.spice"))
    text += (ROOT / "cells/revramp.spice").read_text().replace(".include revramp_stage.spice", "")
    return text


def init_folder(folder):
    """A start-up file for runs made without the sign-off tool."""
    if "SPICE_USERINIT_DIR" in os.environ:
        return os.environ["SPICE_USERINIT_DIR"]
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n")
    return str(folder)


@contextlib.contextmanager
def core_slot():
    """One of as many lock files as the machine has cores, held for one ngspice run.

    The sign-off tool starts the corners and mismatch samples of a bench side by
    side, and each of them runs its decks in parallel, so the slots keep the
    machine to one ngspice run a core and its memory within bounds.
    """
    slots = ROOT / "build" / "ngspice_slots"
    slots.mkdir(parents=True, exist_ok=True)
    while True:
        for number in range(os.cpu_count() or 1):
            handle = open(slots / f"slot{number}", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(0.5)


def cpu_ticks(pid):
    """User and system clock ticks of a running process, all its threads included."""
    with open(f"/proc/{pid}/stat") as stat:
        fields = stat.read().rsplit(")", 1)[1].split()
    return int(fields[11]) + int(fields[12])


def wait_running(process):
    """Wait for a run; returns (status, usage), or None if it stalled and was stopped."""
    ticks, still = cpu_ticks(process.pid), 0.0
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            return status, usage
        time.sleep(1.0)
        try:
            now = cpu_ticks(process.pid)
        except OSError:
            continue
        still = still + 1.0 if now == ticks else 0.0
        ticks = now
        if still >= STALL:
            process.kill()
            os.wait4(process.pid, 0)
            return None


def run(deck, folder, name, expect=()):
    """Run one deck in folder. Returns (values, cpu seconds); every name in expect must be printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path, log = folder / f"{name}.sp", folder / f"{name}.log"
    path.write_text(deck)
    # ngspice lowers the case of the sequencer's path in its model line, so the
    # sequencer view is copied beside the deck and named without a folder
    view = ROOT / "build/rtl/revramp_cosim.vvp"
    if view.exists():
        shutil.copyfile(view, folder / view.name)
    environment = dict(os.environ, SPICE_USERINIT_DIR=init_folder(folder), OMP_NUM_THREADS="1")
    for attempt in range(RESTARTS + 1):
        with core_slot(), open(log, "w") as out:
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT, env=environment)
            finished = wait_running(process)
        if finished:
            break
        if attempt < RESTARTS:
            print(f"note: {name} got no CPU time for {STALL} s and was started again ({attempt + 1} of {RESTARTS})", flush=True)
    else:
        raise SimulationError(f"{name}: ngspice stalled {RESTARTS + 1} times; see {log}")
    status, usage = finished
    if (code := os.waitstatus_to_exitcode(status)) != 0:
        raise SimulationError(f"{name}: ngspice exited with {code}; see {log}")
    return values(log.read_text(errors="replace"), expect, f"{name}: see {log}"), usage.ru_utime + usage.ru_stime


def values(text, expect=(), where=""):
    """{name: value} of the 'name = number' lines of a log; every name in expect must be there."""
    if match := FATAL.search(text):
        line = text[text.rfind("\n", 0, match.start()) + 1:].split("\n", 1)[0]
        raise SimulationError(f"'{line.strip()}' ({where})")
    if failed := FAILED_MEASURE.findall(text):
        raise SimulationError(f"the measure {failed[0]} failed ({where})")
    found = {key.lower(): float(value) for key, value in VALUE.findall(text)}
    if missing := [key for key in expect if key.lower() not in found or math.isnan(found[key.lower()])]:
        raise SimulationError(f"no value for {', '.join(missing)} ({where})")
    return found


def run_many(jobs, workers=None):
    """Run (deck, folder, name, expect) jobs in parallel, one core each; results in order."""
    workers = workers or min(len(jobs), os.cpu_count() or 1)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, *job) for job in jobs]
        return [future.result() for future in futures]


def work_folder(bench):
    """$SIGNOFF_DIR under the sign-off tool, else a folder of build/."""
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"])
    name, _, _ = corner()
    return ROOT / "build" / bench / name
