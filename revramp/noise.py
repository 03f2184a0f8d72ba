#-------------------------------------------------------------------------------
# noise.py  input-referred noise estimate from .noise and one transient
#-------------------------------------------------------------------------------
"""The noise bench. ngspice has no periodic noise analysis and its devices are
silent in a transient, so this is an estimate.

A residue cycle at mid-scale gives the comparator's decision time t_i (VC
crossing VCM to the detector's output) and the feedback factor f_o (the slope
of VC against VO on the fine ramp). .noise at the crossing bias gives the
comparator's input-referred density at VC. The thermal part is counted over the
noise bandwidth 1/(2 t_i) and the flicker part folded as in the thesis, section
6.4.2, sigma^2 = K_f ln(T_s / t_i). Referred to the input, the residue noise of
each cycle weighs one third and the flicker, common to all cycles, weighs one.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy

from . import converter, ngspice, residue

BOLTZMANN = 1.380649e-23
C1 = 500e-15
CAP_FACTOR = {"typ": 1.0, "high": 1.115, "low": 0.89}     # MIM area capacitance of the kit's corners
PERIOD = residue.PERIOD * 1e-9
ANALYSIS = "dec 20 1e3 1e10 1"


def timing_measures(start, half_vdd):
    """Decision time of the comparator and the divider slope on the fine ramp."""
    return f""".save v(xstage.vo) v(xstage.vc) v(vcm) v(xstage.xcore.e1) v(xstage.xcore.cmp)
.tran 0.5n {residue.STOP:.3f}n
.control
run
meas tran coarse_end when v(xstage.xcore.e1)={half_vdd} fall=1 td={start:.3f}n
let above_vcm = v(xstage.vc) - v(vcm)
meas tran crossing when above_vcm=0 fall=1 td=$&coarse_end
meas tran decision when v(xstage.xcore.cmp)={half_vdd} fall=1 td=$&coarse_end
let early = coarse_end + 4n
let late = crossing - 1n
meas tran vc_early find v(xstage.vc) at=$&early
meas tran vc_late find v(xstage.vc) at=$&late
meas tran vo_early find v(xstage.vo) at=$&early
meas tran vo_late find v(xstage.vo) at=$&late
let t_i = decision - crossing
let feedback = (vc_early - vc_late) / (vo_early - vo_late)
print t_i feedback
.endc
"""


def core_net(path):
    """A net inside revramp_core from its top, for the schematic or a flat extraction.

    A flat extraction keeps the schematic's names with the hierarchy joined by
    underscores (xcmp.xthr.hold becomes xcmp_xthr_hold).
    """
    flat = path.replace(".", "_")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist and re.search(rf"\b{flat}\b", Path(netlist).read_text(errors="replace"), re.I):
        return f"xcore.{flat}"
    return f"xcore.{path}"


def noise_deck():
    """The core at the crossing: input reset and offset held, both inputs at VCM."""
    hold, detector = core_net("xcmp.xthr.hold"), core_net("xcmp.xthr.det")
    return f"""* revramp comparator noise at the crossing bias
{ngspice.header()}{ngspice.netlist()}
vdd    vdd  0 {{vdd}}
vcm    vcm  0 {converter.VCM}
vant   vant 0 0.85
vvc    vc   0 dc {converter.VCM} ac 1
vvo    vo   0 {converter.VCM}
vclk   clk  0 {{vdd}}
vpr    pr   0 {{vdd}}
vrun   run  0 0
vcrst  crst 0 {{vdd}}
xbias  vdd 0 ibpre ibthr ibfin ibcrs bias
xcore  vdd 0 vc vo vcm vant crst clk pr run 0 0 0 vdd ibpre ibthr ibcrs ibfin s stb q1 q2 revramp_core
* The offset hold node keeps its reset value once CRST opens; the teraohm only
* sets its operating point.
vhold  hold_src 0 {converter.VCM}
rhold  hold_src {hold} 1e15
.control
op
let held = v({hold})
set held_value = $&held
alter vhold dc = $held_value
alter vcrst dc = 0
noise v({detector}) vvc {ANALYSIS}
setplot noise1
wrdata density.txt inoise_spectrum
.endc
.end
"""


def main():
    folder = ngspice.work_folder("noise")
    name, _, temp = ngspice.corner()
    kelvin = temp + 273.15
    kt = BOLTZMANN * kelvin

    # decision time and feedback factor from a mid-scale residue cycle
    deck = residue.cycle_deck("A", converter.VCM, 8, timing_measures)
    (timing, cpu), (_, noise_cpu) = ngspice.run_many([(deck, folder, "timing", ["t_i", "feedback"]),
                                                     (noise_deck(), folder, "density", [])])
    t_i, feedback = timing["t_i"], timing["feedback"]
    if not 0.2e-9 < t_i < 20e-9 or not 0.2 < feedback < 0.6:
        raise ngspice.SimulationError(f"t_i of {t_i * 1e9:.2f} ns or feedback factor {feedback:.3f} is not credible")

    # input-referred density at VC
    table = numpy.loadtxt(folder / "density.txt")
    if table.ndim != 2 or len(table) < 100:
        raise ngspice.SimulationError("the .noise run wrote no density")
    frequency, density = table[:, 0], table[:, 1] ** 2
    band = (frequency > 1e6) & (frequency < 1e8)
    white = numpy.min(density[band])
    low = (frequency >= 1e3) & (frequency <= 1e4)
    flicker_k = numpy.mean((density[low] - white) * frequency[low])
    if white <= 0 or flicker_k < 0:
        raise ngspice.SimulationError("the noise density has no white floor or a negative flicker part")

    # the terms, at VC and at the input
    thermal = math.sqrt(white / (2 * t_i))
    flicker = math.sqrt(flicker_k * math.log(PERIOD / t_i))
    c1 = C1 * CAP_FACTOR[os.environ.get("SIGNOFF_CAP", "typ")]
    summing = c1 / feedback
    sample = math.sqrt(kt * summing) / (2 * c1)
    residue_sample = math.sqrt(kt * summing) / c1
    total = math.sqrt(sample ** 2 + ((residue_sample ** 2 + (thermal / feedback) ** 2) / 3) + (flicker / feedback) ** 2)

    print("note: input_noise_uv is an estimate from .noise at the crossing bias, not a transient noise run")
    print(f"t_i_ns = {t_i * 1e9:.3f}")
    print(f"feedback_factor = {feedback:.4f}")
    print(f"white_nv_rthz = {math.sqrt(white) * 1e9:.2f}")
    print(f"thermal_vc_uv = {thermal * 1e6:.1f}")
    print(f"flicker_vc_uv = {flicker * 1e6:.1f}")
    print(f"comparator_vc_uv = {math.hypot(thermal, flicker) * 1e6:.1f}")
    print(f"sampling_ktc_uv = {sample * 1e6:.1f}")
    print(f"residue_ktc_uv = {residue_sample * 1e6:.1f}")
    print(f"input_noise_uv = {total * 1e6:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
