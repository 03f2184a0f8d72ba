#-------------------------------------------------------------------------------
# residue.py  residue-stage linearity and ramp timing after trim
#-------------------------------------------------------------------------------
"""The residue bench: production trim, then one residue cycle a point.

Each point is a short run of the stage alone. The bench stands in for the
sequencer with levels through the same kit gates: set X starts on VIN and
samples it at a falling edge, then transfers once with its DAC held at one
level while the other set samples VO. The residue is VO when S opens. The
d = 0 segment is swept across the whole swing, and a few points on the d = -1
and d = +1 segments give the DAC steps against it.
"""

import sys

import numpy

from . import convert, converter, ngspice, trim

PERIOD = 1e9 / 6e6
HALF = PERIOD / 2
POINTS = 11                                     # d = 0, across the swing
SIDE_POINTS = 3                                 # d = -1 and d = +1
SWING = (converter.VREFN, converter.VREFP)      # VO of each segment
DAC = {-1: converter.VREFN, 0: converter.VCM, 1: converter.VREFP}
EDGE = 0.15                                     # ns, sequencer output edges
LOGIC_DELAY = 0.6                               # ns after the clock edge
BOOT = 3.0                                      # ns, bootstrapped switches open at the start
SAMPLE = 40.0                                   # ns, falling edge that samples VIN
RISE = SAMPLE + HALF                            # ns, the transfer cycle's rising edge
START = RISE + HALF                             # ns, its falling edge: the ramps start
STOP = START + HALF - 3.0
SETS = ("A", "B")

# sequencer levels: (before the second rising edge, after it), with X the transferring set
LEVELS = {
    "LRUN": (0, 1), "LINSW": (1, 0), "LCRST": (1, 0),
    "LXSEL_X": (0, 1), "LSUM_X": (1, 0), "LSMP_X": (0, 0), "LTOV_X": (1, 0),
    "LDP_X": (0, 0), "LDZ_X": (0, 1), "LDN_X": (0, 0), "LOS_X": (0, 1),
    "LXSEL_Y": (0, 0), "LSUM_Y": (1, 1), "LSMP_Y": (0, 1), "LTOV_Y": (1, 1),
    "LDP_Y": (0, 0), "LDZ_Y": (0, 0), "LDN_Y": (0, 0), "LOS_Y": (0, 0),
}
# The bootstrapped switches start open for BOOT, because an operating point
# leaves their bootstrap capacitors uncharged and they would not conduct.
OPEN_AT_START = ("LINSW", "LSUM_X", "LSUM_Y", "LTOV_X", "LTOV_Y")
STAGE_PORTS = ["LRUN", "LINSW", "LCRST", "LXSEL_A", "LXSEL_B", "LSUM_A", "LSUM_B", "LSMP_A", "LSMP_B",
               "LTOV_A", "LDP_A", "LDZ_A", "LDN_A", "LTOV_B", "LDP_B", "LDZ_B", "LDN_B", "LOS_A", "LOS_B"]


def segment_levels(segment):
    """The sequencer levels with the DAC of set X on the level of d = segment."""
    levels = dict(LEVELS)
    levels["LDZ_X"] = (0, 0)
    levels[{-1: "LDN_X", 0: "LDZ_X", 1: "LDP_X"}[segment]] = (0, 1)
    return levels


def sequencer_sources(active, segment=0):
    """PWL levels of the sequencer for one transfer on the given set."""
    other = "B" if active == "A" else "A"
    switch = RISE + LOGIC_DELAY
    lines = []
    for name, (before, after) in segment_levels(segment).items():
        node = name.replace("_X", f"_{active}").replace("_Y", f"_{other}")
        first, second = (f"{{vdd * {level}}}" for level in (before, after))
        opening = f"0 0 {BOOT:.3f}n 0 {BOOT + EDGE:.3f}n" if name in OPEN_AT_START else "0"
        lines.append(f"v{node.lower()} {node.lower()} 0 pwl({opening} {first} {switch:.3f}n {first} {switch + EDGE:.3f}n {second})")
    return "\n".join(lines)


def cycle_measures(start, half_vdd):
    """Residue, ramp ends and handover margin of the transfer that starts at start (ns)."""
    return f""".option klu
.save v(xstage.vo) v(xstage.vc) v(vcm) v(xstage.s) v(xstage.xcore.e1) v(q1) v(q2)
.tran 0.5n {STOP:.3f}n 0 2n
.control
run
meas tran coarse_end when v(xstage.xcore.e1)={half_vdd} fall=1 td={start:.3f}n
meas tran fine_end when v(xstage.s)={half_vdd} fall=1 td={start:.3f}n
meas tran residue find v(xstage.vo) when v(xstage.s)={half_vdd} fall=1 td={start:.3f}n
let above_vcm = v(xstage.vc) - v(vcm)
meas tran handover max above_vcm from=$&coarse_end to=$&fine_end
meas tran q1_end find v(q1) at={STOP - 1:.3f}n
meas tran q2_end find v(q2) at={STOP - 1:.3f}n
.endc
"""


def cycle_deck(active, level, trim_code, measures=cycle_measures, segment=0, edge_after=False):
    """One sample of VIN on the active set and one transfer with d = segment.

    With edge_after the clock rises again at the end of the transfer's low half,
    where the sequencer reads the decision.
    """
    trims = "\n".join(f"vtrim{bit} trim{bit} 0 {{vdd * {trim_code >> bit & 1}}}" for bit in range(4))
    stage = (ngspice.ROOT / "cells/revramp_stage.spice").read_text()
    after = f" {START + HALF:.3f}n 0 {START + HALF + 0.2:.3f}n {{vdd}}" if edge_after else ""
    clock = (f"pwl(0 {{vdd}} {SAMPLE:.3f}n {{vdd}} {SAMPLE + 0.2:.3f}n 0 {RISE:.3f}n 0 {RISE + 0.2:.3f}n {{vdd}} "
             f"{START:.3f}n {{vdd}} {START + 0.2:.3f}n 0{after})")
    measures = measures(START, ngspice.corner()[1] / 2)
    return f"""* revramp residue cycle on set {active}, VIN {level:.5f} V, d = {segment}, trim code {trim_code}
{ngspice.header()}{ngspice.netlist()}{stage}{convert.supply_sources(level)}
*---------------------------------------- clock and trim
vclk   clk_src   0 {clock}
rclk   clk_src   clk 50
{trims}

*---------------------------------------- sequencer levels
{sequencer_sources(active, segment)}

*---------------------------------------- stage, loaded as the sequencer loads it
xstage vdd 0 vin vrefp vcm vrefn clk trim0 trim1 trim2 trim3
+ {" ".join(port.lower() for port in STAGE_PORTS)}
+ dh dl q1 q2 early ready revramp_stage
xldh dh 0 0 vdd vdd ldh sky130_fd_sc_hd__buf_1
xldl dl 0 0 vdd vdd ldl sky130_fd_sc_hd__buf_1
xlea early 0 0 vdd vdd lea sky130_fd_sc_hd__buf_1
xlrd ready 0 0 vdd vdd lrd sky130_fd_sc_hd__buf_1

{measures}.end
"""


def fit(levels, residues):
    """Slope, intercept, and the largest deviation from the best-fit line, of VO against VIN."""
    if len(levels) != len(residues) or len(levels) < 3 or not numpy.all(numpy.isfinite(residues)):
        raise ValueError("a line fit needs three or more finite residues, one a level")
    slope, intercept = numpy.polyfit(levels, residues, 1)
    deviation = numpy.max(numpy.abs(numpy.asarray(residues) - (slope * numpy.asarray(levels) + intercept)))
    return slope, intercept, deviation


def step_errors(lines):
    """Error of each DAC step against its reference difference, in volts, from {segment: (slope, intercept)}.

    The step is the distance between neighbouring segment lines at VIN = VCM.
    """
    if sorted(lines) != sorted(DAC):
        raise ValueError(f"segments {sorted(lines)} given, {sorted(DAC)} needed")
    at = {segment: slope * converter.VCM + intercept for segment, (slope, intercept) in lines.items()}
    return {segment: (at[segment - 1] - at[segment]) - (DAC[segment] - DAC[segment - 1]) for segment in (0, 1)}


def sweep_points():
    """(segment, VIN) of every cycle of one set."""
    points = []
    for segment, count in ((0, POINTS), (-1, SIDE_POINTS), (1, SIDE_POINTS)):
        outputs = numpy.linspace(*SWING, count)
        points += [(segment, (output + DAC[segment]) / 2) for output in outputs]
    return points


def main():
    folder = ngspice.work_folder("residue")

    # production trim, as the convert bench does it
    trim_code, _, _, _, _, cpu = convert.production_trim(folder)

    # one transfer a point; VO = 2 VIN - VDAC across the swing on each segment
    sweep = sweep_points()
    jobs = [(cycle_deck(active, level, trim_code, segment=segment), folder, f"set{active}_d{segment:+d}_{index:02d}",
             ["coarse_end", "fine_end", "residue", "handover", "q1_end", "q2_end"])
            for active in SETS for index, (segment, level) in enumerate(sweep)]
    results = ngspice.run_many(jobs)
    cycle_cpu = [seconds for _, seconds in results]

    slopes, deviations, steps, ends, margins = {}, [], [], [], []
    for number, active in enumerate(SETS):
        values = [values for values, _ in results[number * len(sweep):(number + 1) * len(sweep)]]
        start = START * 1e-9
        for value in values:
            if min(value["q1_end"], value["q2_end"]) < 0.5:
                raise ngspice.SimulationError(f"set {active}: a cycle timed out before its fine decision")
        lines = {}
        for segment in DAC:
            chosen = [(level, value["residue"]) for (at, level), value in zip(sweep, values) if at == segment]
            slope, intercept, deviation = fit(*zip(*chosen))
            lines[segment] = (slope, intercept)
            deviations.append(deviation)
            print(f"deviation_{active.lower()}_d{segment:+d}_mv = {deviation * 1e3:.4f}")
        slopes[active] = lines[0][0]
        for segment, error in step_errors(lines).items():
            steps.append(error)
            print(f"step_error_{active.lower()}_{'upper' if segment else 'lower'}_mv = {error * 1e3:.3f}")
        ends += [(value["fine_end"] - start) * 1e9 for value in values]
        margins += [value["handover"] * 1e3 for value in values]
        print(f"gain_{active.lower()} = {slopes[active]:.5f}")

    print(f"trim_code = {trim_code}")
    if note := trim.end_note(trim_code):
        print(note)
    print(f"fine_end_ns = {max(ends):.2f}")
    print(f"fine_margin_pct = {100 * (HALF - max(ends)) / HALF:.2f}")
    print(f"handover_margin_mv = {min(margins):.2f}")
    print(f"deviation_mv = {max(deviations) * 1e3:.4f}")
    print(f"dac_step_error_mv = {max(steps, key=abs) * 1e3:.3f}")
    gap = abs(slopes["A"] - slopes["B"]) * (SWING[1] - converter.VCM) / 2 / converter.LSB
    print(f"gain_difference_lsb = {gap:.3f}")
    print(f"cpu_s_per_conversion = {sum(cpu) / len(cpu):.1f}")
    print(f"cpu_s_per_cycle = {sum(cycle_cpu) / len(cycle_cpu):.1f}")
    print(f"cpu_min = {(sum(cpu) + sum(cycle_cpu)) / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, trim.RecordError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
