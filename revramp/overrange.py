#-------------------------------------------------------------------------------
# overrange.py  late coarse decisions above the range
#-------------------------------------------------------------------------------
"""The overrange bench: residue cycles whose coarse decision comes late.

Above the coarse ramp's headroom the coarse decision moves from about 55 ns
into the low half to never, over a few millivolts of target. Each point is one
residue cycle of set A with d = 0 at trim code 8, run past the next rising
edge, where the stage's outputs are read as the sequencer reads them. Every
cycle here has VO far above VREFP, so the right decision is +1.

The first wave brackets the last target that still decides, about 0.1 V
above the supply in nominal terms 2 VIN - VCM, and the second fills the
bracket, so that several coarse decisions land in the last 15 ns.
"""

import os
import sys

import numpy

from . import convert, converter, ngspice, residue

ACTIVE = "A"
TRIM_CODE = 8
WINDOW = 15.0                                   # ns before the rising edge
EDGE = residue.START + residue.HALF + 0.1       # ns, rising clock edge at VDD/2
STOP = EDGE + 1.0
EDGE_TARGET = 0.106                             # V above VDD, the last target that decides
FIRST_STEPS = (-0.030, -0.012, -0.004, 0.004, 0.014, 0.040)  # V of target about it
SECOND_POINTS = 6
LEAST_IN_WINDOW = 3
FLAGS = ("q1", "q2", "dh", "dl", "early", "ready")


def measures(start, half_vdd):
    """Decision times, the outputs at the rising edge, and the tap that samples EARLY."""
    flags = "\n".join(f"meas tran {flag}_edge find v({flag}) at={EDGE:.3f}n" for flag in FLAGS)
    return f""".option klu
.save v(xstage.vo) v(xstage.s) v(xstage.xcore.e1) v(xstage.xdrv.a2) {" ".join(f"v({flag})" for flag in FLAGS)}
.tran 0.5n {STOP:.3f}n 0 0.5n
.control
run
{flags}
meas tran early_tap when v(xstage.xdrv.a2)={half_vdd} fall=1 td={start:.3f}n
meas tran e1_edge find v(xstage.xcore.e1) at={EDGE:.3f}n
meas tran s_edge find v(xstage.s) at={EDGE:.3f}n
if e1_edge < {half_vdd}
  meas tran coarse_end when v(xstage.xcore.e1)={half_vdd} fall=1 td={start:.3f}n
end
if s_edge < {half_vdd}
  meas tran fine_end when v(xstage.s)={half_vdd} fall=1 td={start:.3f}n
end
if ready_edge > {half_vdd}
  meas tran ready_rise when v(ready)={half_vdd} rise=1 td={start:.3f}n
end
.endc
"""


def level_of(target):
    """VIN whose nominal d = 0 target, 2 VIN - VCM, is target."""
    return (target + converter.VCM) / 2


def decision(bits):
    """d that the sequencer takes from the stage's outputs at the edge."""
    if not bits["ready"]:
        return -1 if bits["early"] else 1
    if bits["dh"]:
        return 1
    return 0 if bits["dl"] else -1


def former_decision(bits):
    """d under the former rule, which read Q1 and Q2 in place of EARLY and READY."""
    if not (bits["q1"] and bits["q2"]):
        return -1 if bits["q1"] else 1
    if bits["dh"]:
        return 1
    return 0 if bits["dl"] else -1


def read(values, half_vdd):
    """Logic levels and decision times (ns after the falling edge, None if none)."""
    bits = {flag: values[f"{flag}_edge"] > half_vdd for flag in FLAGS}
    start = residue.START * 1e-9
    times = {name: (values[name] - start) * 1e9 if name in values else None
             for name in ("coarse_end", "fine_end", "ready_rise", "early_tap")}
    if (times["coarse_end"] is None) == bits["q1"]:
        raise ngspice.SimulationError(f"Q1 is {int(bits['q1'])} at the edge, but E1 says otherwise")
    return bits, times


def in_window(times):
    """The coarse decision came in the last WINDOW ns of the low half."""
    return times["coarse_end"] is not None and times["coarse_end"] > residue.HALF - WINDOW


def fill(first):
    """Levels evenly inside the bracket between the last level that decides before the window and the first that never does."""
    before = [level for level, _, times, _ in first
              if times["coarse_end"] is not None and times["coarse_end"] < residue.HALF - WINDOW]
    never = [level for level, _, times, _ in first if times["coarse_end"] is None]
    if not before or not never or max(before) > min(never):
        raise ngspice.SimulationError("the first wave did not bracket the late coarse decisions")
    low, high = max(before), min(never)
    return list(numpy.linspace(low, high, SECOND_POINTS + 2)[1:-1])


#---------------------------------------- conversions above the range
SWEEP = numpy.round(numpy.arange(1.400, 1.4601, 0.005), 4)
DECISION_FLAGS = ("dh", "dl", "early", "ready")
CYCLES = range(1, 10)
AIMED_WINDOWS = 3
FULL = converter.FULL_SCALE - 1


def low_half(cycle):
    """Start of the low half of residue cycle k of a conversion from reset (ns)."""
    return convert.FIRST_EDGE + (cycle + 1) * convert.PERIOD + convert.PERIOD / 2


def cycle_reads():
    """Coarse decision, held residue and the sequencer's inputs at the edge of every residue cycle."""
    flags = " ".join(f"v(xadc.{flag})" for flag in DECISION_FLAGS)
    lines = [f".save v(xadc.xstage.vo) v(xadc.xstage.s) v(xadc.xstage.xcore.e1) {flags}"]
    for cycle in CYCLES:
        start = low_half(cycle)
        edge = start + convert.PERIOD / 2 - 0.05
        lines.append(f".meas tran coarse{cycle} when v(xadc.xstage.xcore.e1)={{vdd/2}} fall=1 td={start:.3f}n")
        lines.append(f".meas tran held{cycle} find v(xadc.xstage.vo) when v(xadc.xstage.s)={{vdd/2}} fall=1 td={start:.3f}n")
        lines += [f".meas tran {flag}{cycle} find v(xadc.{flag}) at={edge:.3f}n" for flag in DECISION_FLAGS]
    return "\n".join(lines)


def decisions(values, half):
    """d that the sequencer takes at the end of each residue cycle, from its inputs there."""
    return {cycle: decision({flag: values[f"{flag}{cycle}"] > half for flag in DECISION_FLAGS}) for cycle in CYCLES}


def conversions(levels, trim_code, folder, tag):
    """(level, code, {cycle: coarse decision in ns or None}, {cycle: held residue}, cpu s, {cycle: d}) of each level."""
    expect = ["valid_rise", "vdd_level", *convert.CODE_BITS] + [f"{name}{cycle}" for cycle in CYCLES
                                                              for name in ("coarse", "held", *DECISION_FLAGS)]
    jobs = [(convert.conversion_deck(level, trim_code, extra=cycle_reads()), folder, f"{tag}_{index}", expect)
            for index, level in enumerate(levels)]
    rows = []
    for level, (values, seconds) in zip(levels, ngspice.run_many(jobs)):
        coarse = {cycle: (values[f"coarse{cycle}"] * 1e9 - low_half(cycle)) for cycle in CYCLES}
        coarse = {cycle: at if at < residue.HALF else None for cycle, at in coarse.items()}
        held = {cycle: values[f"held{cycle}"] for cycle in CYCLES}
        rows.append((level, convert.code_of(values), coarse, held, seconds,
                     decisions(values, values["vdd_level"] / 2)))
    return rows


def window_bracket(rows):
    """Held residues between which the next cycle's coarse decision turns late, per set (1 for A, 0 for B)."""
    brackets = {}
    for parity in (1, 0):
        early, never = [], []
        for level, _, coarse, held, _, _ in rows:
            for cycle in CYCLES:
                if cycle % 2 != parity:
                    continue
                before = level if cycle == 1 else held[cycle - 1]
                if coarse[cycle] is None:
                    never.append(before)
                elif coarse[cycle] < residue.HALF - WINDOW:
                    early.append(before)
        if early and never:
            brackets[parity] = (max(value for value in early if value < min(never)), min(never))
    return brackets


def aimed_levels(rows, brackets):
    """Two levels inside the window of each of the first cycles whose window lies in the sweep."""
    levels = []
    ordered = sorted(rows, key=lambda row: row[0])
    for cycle in range(2, 10):
        parity = cycle % 2
        if parity not in brackets or len(levels) >= 2 * AIMED_WINDOWS:
            continue
        held = numpy.array([row[3][cycle - 1] for row in ordered])
        inputs = numpy.array([row[0] for row in ordered])
        low, high = brackets[parity]
        for goal in (low + (high - low) / 3, low + 2 * (high - low) / 3):
            above = numpy.nonzero(held >= goal)[0]
            if not len(above) or above[0] == 0:
                continue
            index = above[0]
            level = numpy.interp(goal, held[index - 1:index + 1], inputs[index - 1:index + 1])
            levels.append(round(float(level), 7))
    return levels


def sweep():
    folder = ngspice.work_folder("overrange_sweep")
    trim_code = int(os.environ.get("OVERRANGE_TRIM", "8"))
    if "OVERRANGE_LEVELS" in os.environ:
        rows = conversions([float(level) for level in os.environ["OVERRANGE_LEVELS"].split()], trim_code, folder, "given")
    else:
        rows = conversions(list(SWEEP), trim_code, folder, "grid")
        brackets = window_bracket(rows)
        for parity, (low, high) in sorted(brackets.items()):
            print(f"note: set {'A' if parity else 'B'} decides late from a held {low:.5f} V and never from {high:.5f} V")
        rows += conversions(aimed_levels(rows, brackets), trim_code, folder, "aimed")

    falls, short, cpu = 0, 0, 0.0
    previous = None
    for level, code, coarse, _, seconds, taken in sorted(rows, key=lambda row: row[0]):
        cpu += seconds
        late = " ".join(f"{cycle}:{'none' if at is None else f'{at:.1f}'}" for cycle, at in coarse.items()
                        if at is None or at > residue.HALF - WINDOW)
        shown = " ".join(f"{d:+d}" for d in taken.values())
        print(f"note: {level:.7f} V reads {code}, d of cycles 1 to 9 {shown}, "
              f"late or missing coarse decisions (cycle:ns) {late or 'none'}")
        falls += previous is not None and code < previous
        short += level >= 1.41 and code != FULL
        previous = code
    print(f"trim_code = {trim_code}")
    print(f"conversions = {len(rows)}")
    print(f"falling_codes = {falls}")
    print(f"short_of_full_scale = {short}")
    print(f"cpu_min = {cpu / 60:.2f}")
    return 0


def main():
    if "--conversions" in sys.argv[1:]:
        return sweep()
    folder = ngspice.work_folder("overrange")
    half_vdd = ngspice.corner()[1] / 2

    def wave(levels, tag):
        jobs = [(residue.cycle_deck(ACTIVE, level, TRIM_CODE, measures=measures, edge_after=True), folder,
                 f"{tag}_{index}", [f"{flag}_edge" for flag in FLAGS] + ["early_tap"])
                for index, level in enumerate(levels)]
        results = ngspice.run_many(jobs)
        return [(level, *read(values, half_vdd), seconds) for level, (values, seconds) in zip(levels, results)]

    vdd = ngspice.corner()[1]
    rows = wave([level_of(vdd + EDGE_TARGET + step) for step in FIRST_STEPS], "first")
    rows += wave(fill(rows), "second")
    if sum(in_window(times) for _, _, times, _ in rows) < LEAST_IN_WINDOW:
        rows += wave(fill(rows), "third")

    wrong, late_count, cpu = 0, 0, 0.0
    for level, bits, times, seconds in sorted(rows, key=lambda row: row[0]):
        cpu += seconds
        late_count += in_window(times)
        taken = decision(bits)
        wrong += taken != 1
        shown = " ".join(f"{flag}={int(bits[flag])}" for flag in FLAGS)
        coarse = "none" if times["coarse_end"] is None else f"{times['coarse_end']:.2f}"
        fine = "none" if times["fine_end"] is None else f"{times['fine_end']:.2f}"
        ready = "none" if times["ready_rise"] is None else f"{times['ready_rise']:.2f}"
        print(f"note: VIN {level:.6f} V coarse {coarse} ns fine {fine} ns ready {ready} ns, {shown}, "
              f"d = {taken:+d} (read through Q1 and Q2 in place of EARLY and READY: {former_decision(bits):+d})")
    taps = [times["early_tap"] for _, _, times, _ in rows]
    print(f"note: EARLY samples Q1 {min(taps):.2f} to {max(taps):.2f} ns into the low half")
    if late_count < LEAST_IN_WINDOW:
        raise ngspice.SimulationError(f"only {late_count} coarse decisions fell in the last {WINDOW:.0f} ns, "
                                      f"{LEAST_IN_WINDOW} needed")
    print(f"cycles_in_window = {late_count}")
    print(f"wrong_decisions = {wrong}")
    print(f"cpu_min = {cpu / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ngspice.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
