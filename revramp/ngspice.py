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
import threading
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
MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.I)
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


def cards(text):
    """Lines of a SPICE text with comments dropped and continuations joined."""
    lines = []
    for line in text.splitlines():
        line = line.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def spice_number(word):
    """The value of a SPICE number with its scale suffix (1.5k, 2.3meg, 0.4u)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", word.lower())
    if not match:
        raise SimulationError(f"'{word}' is not a number")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def merge_parallel(text, folder=Path(".")):
    """The netlist with each group of identical MOSFETs in parallel written as one device.

    An extracted layout gives every finger and unit its own instance, and
    ngspice then evaluates the model for each of them. Devices with the same
    model, W, L, gate, bulk and pair of source/drain nets become one device with
    m = mult = their count: the currents and charges add as before, ngspice
    scales the junctions by m, so each keeps the group's mean area and perimeter
    (a finger turned round has its drain and source sides swapped first), and
    the kit's mismatch scales with 1/sqrt(w mult) as for separate units. Devices
    that already carry m or mult, and single devices, are left as written.
    Relative includes are made absolute to folder, the netlist's own.
    """
    out, groups = [], {}
    for card in cards(text):
        words = card.split()
        if words[0].lower().startswith(".ends"):
            out += [group["card"]() for group in groups.values()]
            groups = {}
            out.append(card)
            continue
        if words[0].lower() in (".include", ".lib") and not Path(words[1].strip("'\"")).is_absolute():
            card = " ".join([words[0], f'"{folder / words[1].strip(chr(39) + chr(34))}"', *words[2:]])
        if not (words[0][0] in "xX" and len(words) > 5 and MOSFET.fullmatch(words[5])
                and all("=" in word for word in words[6:])):
            out.append(card)
            continue
        drain, gate, source, bulk, model = words[1:6]
        params = dict(word.lower().split("=", 1) for word in words[6:])
        if "m" in params or "mult" in params or set(params) - {"w", "l", "ad", "as", "pd", "ps"}:
            out.append(card)
            continue
        if source < drain:                   # one orientation for every finger
            drain, source = source, drain
            params["ad"], params["as"] = params.get("as", "0"), params.get("ad", "0")
            params["pd"], params["ps"] = params.get("ps", "0"), params.get("pd", "0")
        key = (model.lower(), params.get("w"), params.get("l"), gate, bulk, drain, source)
        group = groups.setdefault(key, {"name": words[0], "first": card, "count": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
        group["count"] += 1
        for side in ("ad", "as", "pd", "ps"):
            group[side] += spice_number(params.get(side, "0"))

        def written(group=group, key=key):
            model, w, l, gate, bulk, drain, source = key
            count = group["count"]
            if count == 1:
                return group["first"]
            sides = " ".join(f"{side}={group[side] / count:.6g}" for side in ("ad", "pd", "as", "ps"))
            size = " ".join(f"{name}={value}" for name, value in (("w", w), ("l", l)) if value is not None)
            return f"{group['name']} {drain} {gate} {source} {bulk} {model} {sides} {size} m={count} mult={count}"
        group["card"] = written
    out += [group["card"]() for group in groups.values()]
    return "\n".join(out) + "\n"


def netlist():
    """The leaf cells, then the kit's logic cells that the sequencer views use.

    Under the sign-off tool the cell netlist is read through merge_parallel and
    the merged copy is written to the bench's folder.
    """
    if "SIGNOFF_NETLIST" in os.environ:
        source = Path(os.environ["SIGNOFF_NETLIST"])
        merged = work_folder("cells") / "cells_merged.spice"
        if not merged.exists():
            merged.parent.mkdir(parents=True, exist_ok=True)
            scratch = merged.with_suffix(f".{os.getpid()}.{threading.get_ident()}.tmp")
            scratch.write_text(f"* {source.name} with parallel devices merged (revramp.ngspice.merge_parallel)\n"
                               + merge_parallel(source.read_text(), source.parent))
            scratch.replace(merged)
        lines = [f'.include "{merged}"']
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
