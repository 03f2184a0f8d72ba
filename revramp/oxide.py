#-------------------------------------------------------------------------------
# oxide.py  oxide and drain voltages of the switch devices
#-------------------------------------------------------------------------------
"""The oxide bench: one residue cycle at each end of the input range.

Every MOSFET of both capacitor sets and of the input and preset switches is
followed through the cycle, and the largest |V_GS|, |V_GD| and |V_DS| are
printed with the device that has them, as is the longest time that a device
spends above the rating. With d held at 0 the upper level drives VO to the
supply, as an input beyond the range does. Only nets of cap_set and switches
are probed, so the bench holds with an extracted core.
"""

import os
import re
import sys
from pathlib import Path

import numpy

from . import convert, converter, ngspice, residue

CELLS = {"cap_set": ("xseta", "xsetb"), "switches": ("xsw",)}
LEVELS = {"low": converter.VREFN, "high": converter.VREFP}
ACTIVE = "A"
TRIM_CODE = convert.UNTRIMMED                   # the stress does not follow the trim, so no trim run
RATING = 1.95                                   # V, highest V_GS and V_DS of the 1.8 V models
MOSFET = re.compile(r"\bsky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?\b")
SHOWN = 12
LONGEST_SHOWN = 8


#---------------------------------------- netlist reading
def netlist_text():
    """The cell netlist of the run, with its includes read in."""
    if "SIGNOFF_NETLIST" in os.environ:
        paths = [Path(os.environ["SIGNOFF_NETLIST"])]
    else:
        paths = [ngspice.ROOT / "cells" / f"{leaf}.spice" for leaf in ngspice.LEAVES]
    text, seen = [], set()
    while paths:
        path = paths.pop(0).resolve()
        if path in seen:
            continue
        seen.add(path)
        body = path.read_text()
        text.append(body)
        for card in ngspice.cards(body):
            if card.lower().startswith(".include"):
                paths.append(path.parent / card.split(None, 1)[1].strip("'\""))
    return "\n".join(text)


def subcircuits(text):
    """{name: (ports, cards)} of every subcircuit in a SPICE text, names in lower case."""
    found, current = {}, None
    for card in ngspice.cards(text):
        words = card.lower().split()
        if words[0] == ".subckt":
            current = (words[1], words[2:], [])
        elif words[0] == ".ends" and current:
            found[current[0]] = (current[1], current[2])
            current = None
        elif current:
            current[2].append(words)
    return found


def instance_nodes(words):
    """Nodes and cell of an instance card, with parameters left out."""
    nodes = [word for word in words[1:] if "=" not in word]
    return nodes[:-1], nodes[-1]


#---------------------------------------- devices to follow
def devices(deck, cell_text):
    """{path: (drain, gate, source)} as top-level nets, for every MOSFET of the cells followed."""
    cells = subcircuits(cell_text)
    stage_cells = subcircuits(deck)
    top = next(words for words in (card.lower().split() for card in ngspice.cards(deck)) if words[0] == "xstage")
    top_nodes, stage_name = instance_nodes(top)
    stage_ports, stage_cards = stage_cells[stage_name]
    stage_map = dict(zip(stage_ports, top_nodes))

    found = {}
    for cell, instances in CELLS.items():
        if cell not in cells:
            raise ngspice.SimulationError(f"the netlist has no subcircuit {cell}")
        ports, body = cells[cell]
        for instance in instances:
            words = next((words for words in stage_cards if words[0] == instance), None)
            if words is None:
                raise ngspice.SimulationError(f"revramp_stage has no instance {instance}")
            nodes, _ = instance_nodes(words)
            outer = {port: stage_map.get(node, f"xstage.{node}") for port, node in zip(ports, nodes)}
            for card in body:
                if card[0].startswith("x") and MOSFET.search(" ".join(card)):
                    drain, gate, source = (outer.get(node, f"xstage.{instance}.{node}") for node in card[1:4])
                    found[f"xstage.{instance}.{card[0]}"] = (drain, gate, source)
    if not found:
        raise ngspice.SimulationError("no MOSFETs found in cap_set and switches")
    return found


#---------------------------------------- deck and reading
def measures_for(nets, table):
    """Transient of the residue cycle that writes every net followed to table."""
    saved = " ".join(f"v({net})" for net in sorted(nets))

    def measures(start, half_vdd):
        return f""".option klu
.save {saved}
.tran 0.5n {residue.STOP:.3f}n
.control
set wr_singlescale
set wr_vecnames
run
wrdata {table} all
meas tran vo_peak max v(xstage.vo)
.endc
"""
    return measures


def read_table(path):
    """{net: samples} of a wrdata table, time included."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ngspice.SimulationError(f"{path} can't be read: {error}") from error
    names = lines[0].lower().split() if lines else []
    rows = [line for line in lines[1:] if line.strip()]
    if not names or names[0] != "time":
        raise ngspice.SimulationError(f"{path} has no header of time and nets")
    if len(rows) < 2:
        raise ngspice.SimulationError(f"{path} holds {len(rows)} samples")

    try:
        data = numpy.loadtxt(rows, ndmin=2)
    except ValueError as error:
        raise ngspice.SimulationError(f"{path} can't be read: {error}") from error
    if data.shape[1] != len(names):
        raise ngspice.SimulationError(f"{path} holds {data.shape[1]} columns under {len(names)} names")
    if not numpy.isfinite(data).all():
        raise ngspice.SimulationError(f"{path} holds samples that are not numbers")
    table = {re.sub(r"^v\((.*)\)$", r"\1", name): data[:, column] for column, name in enumerate(names)}
    return table


def differences(terminals, table):
    """{quantity: samples} of V_GS, V_GD and V_DS of one device."""
    zero = numpy.zeros_like(table["time"])
    drain, gate, source = (zero if net == "0" else table[net] for net in terminals)
    return {"vgs": gate - source, "vgd": gate - drain, "vds": drain - source}


def stress(found, table):
    """(quantity, volts, device, time in ns) for every device and each of V_GS, V_GD and V_DS."""
    time = table["time"]
    rows = []
    for device, terminals in found.items():
        for quantity, difference in differences(terminals, table).items():
            index = int(numpy.argmax(numpy.abs(difference)))
            rows.append((quantity, abs(difference[index]), device, time[index] * 1e9))
    return rows


#---------------------------------------- time above the rating
def excursions(time, volts, limit=RATING):
    """(start, end) of every stretch of volts above limit, in the unit of time."""
    time, volts = numpy.asarray(time, dtype=float), numpy.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 2:
        raise ngspice.SimulationError(f"a waveform needs two or more samples of time and voltage, "
                                      f"not {time.shape} and {volts.shape}")
    if not (numpy.isfinite(time).all() and numpy.isfinite(volts).all()):
        raise ngspice.SimulationError("the waveform holds samples that are not numbers")
    if (numpy.diff(time) < 0).any():
        raise ngspice.SimulationError("the waveform's time runs backwards")

    # crossings
    above = volts > limit
    edges = numpy.flatnonzero(above[1:] != above[:-1])
    share = (limit - volts[edges]) / (volts[edges + 1] - volts[edges])
    crossings = time[edges] + share * (time[edges + 1] - time[edges])

    # A stretch already above the limit at either end of the run is cut there.
    starts = ([time[0]] if above[0] else []) + list(crossings[above[edges + 1]])
    ends = list(crossings[above[edges]]) + ([time[-1]] if above[-1] else [])
    return [(float(start), float(end)) for start, end in zip(starts, ends)]


def stretches(found, table):
    """(device, start, end, peak volts, quantity, peak time) of every stretch above the rating, in ns.

    A device is above the rating while any of its three voltages is, so the
    stretches are taken on the largest of the three at each sample.
    """
    time = table["time"] * 1e9
    rows = []
    for device, terminals in found.items():
        quantities = differences(terminals, table)
        magnitudes = numpy.abs(numpy.array(list(quantities.values())))
        envelope = magnitudes.max(axis=0)
        indices = numpy.flatnonzero(envelope > RATING)
        runs = numpy.split(indices, numpy.flatnonzero(numpy.diff(indices) > 1) + 1) if indices.size else []
        for (start, end), run in zip(excursions(time, envelope), runs):
            peak = run[int(numpy.argmax(envelope[run]))]
            quantity = list(quantities)[int(numpy.argmax(magnitudes[:, peak]))]
            rows.append((device, start, end, float(envelope[peak]), quantity, float(time[peak])))
    return rows


def duration(row):
    """Length in ns of a stretch row."""
    return row[2] - row[1]


def stretch_text(row):
    """One stretch row (device, start, end, volts, quantity, at, level) in words."""
    device, start, end, volts, quantity, at, level = row
    return (f"{end - start:.3f} ns on {device}, VIN {level:.2f} V, {start:.2f} to {end:.2f} ns, "
            f"|{quantity.upper()}| up to {volts:.3f} V at {at:.2f} ns")


def longest_lines(rows):
    """Printed lines of the longest stretch of rows."""
    if not rows:
        return [f"note: no device goes above {RATING} V, so the longest time above it is zero",
                "oxide_over_ns = 0.000"]
    row = max(rows, key=duration)
    return [f"note: longest above {RATING} V: {stretch_text(row)}", f"oxide_over_ns = {duration(row):.3f}"]


def main():
    folder = ngspice.work_folder("oxide")
    probe = residue.cycle_deck(ACTIVE, LEVELS["low"], TRIM_CODE, measures=lambda start, half: "")
    found = devices(probe, netlist_text())
    nets = {net for terminals in found.values() for net in terminals if net != "0"}

    jobs = [(residue.cycle_deck(ACTIVE, level, TRIM_CODE, measures=measures_for(nets, f"cycle_{side}.txt")),
             folder, f"cycle_{side}", ["vo_peak"]) for side, level in LEVELS.items()]
    results = ngspice.run_many(jobs, workers=len(jobs))

    rows, above = [], []
    for (side, level), (values, _) in zip(LEVELS.items(), results):
        table = read_table(Path(folder) / f"cycle_{side}.txt")
        if missing := sorted(nets - table.keys()):
            raise ngspice.SimulationError(f"cycle_{side}: no samples of {', '.join(missing[:3])}")
        rows += [(quantity, volts, device, at, level) for quantity, volts, device, at in stress(found, table)]
        above += [row + (level,) for row in stretches(found, table)]
        print(f"vo_peak_{side}_v = {values['vo_peak']:.4f}")

    # worst of each quantity
    for quantity in ("vgs", "vgd", "vds"):
        volts, device, at, level = max((volts, device, at, level) for kind, volts, device, at, level in rows if kind == quantity)
        print(f"{quantity}_max_v = {volts:.4f}")
        print(f"note: largest |{quantity.upper()}| {volts:.3f} V on {device}, VIN {level:.2f} V, {at:.1f} ns")

    # devices over the rating, worst first
    over = {}
    for quantity, volts, device, at, level in rows:
        if volts > RATING and volts > over.get(device, (0,))[0]:
            over[device] = (volts, quantity, at, level)
    for device, (volts, quantity, at, level) in sorted(over.items(), key=lambda item: -item[1][0])[:SHOWN]:
        own = [row for row in above if row[0] == device]
        longest = [max((row for row in own if row[6] == each), key=duration, default=None) for each in LEVELS.values()]
        times = ", ".join(f"{duration(row):.3f} ns from {row[1]:.2f} ns at VIN {row[6]:.2f} V" for row in longest if row)
        print(f"note: over {RATING} V: {device} |{quantity.upper()}| {volts:.3f} V, VIN {level:.2f} V, {at:.2f} ns, "
              f"longest above {times} ({len(own)} {'stretch' if len(own) == 1 else 'stretches'}, "
              f"{sum(map(duration, own)):.3f} ns in all)")

    # devices longest above the rating
    shown = set()
    for row in sorted(above, key=duration, reverse=True):
        if row[0] not in shown and len(shown) < LONGEST_SHOWN:
            shown.add(row[0])
            print(f"note: long above {RATING} V: {stretch_text(row)}")
    print(f"devices_over_rating = {len(over)}")
    print(f"devices_followed = {len(found)}")
    print(f"oxide_max_v = {max(volts for _, volts, _, _, _ in rows):.4f}")
    for line in longest_lines(above):
        print(line)
    print(f"cpu_min = {sum(seconds for _, seconds in results) / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
