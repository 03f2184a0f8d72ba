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
6.4.2, sigma^2 = K_f ln(T_s / t_i).

The offset loop adds a third term. While CRST is high the detector drives the
hold capacitor, and the noise of that closed loop is frozen on HOLD when CRST
opens; it then acts as an offset for the whole cycle. A .noise run of the
closed loop gives its density at HOLD, and the DC gains from HOLD and from VC to
the preamplifier's differential output refer it to VC.

Referred to the input, the noise of each cycle (residue kT/C, thermal and the
held offset) weighs one third in power and the flicker, common to all cycles,
weighs one. estimate() runs the simulations and returns the terms; main()
prints them.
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
ANALYSIS = "dec 20 1e3 1e10 1"
TOP = 1e10                      # Hz, the last point of ANALYSIS
ROLL_OFF = 0.02                 # largest share of the held power allowed in the top decade
HOLD_SHIFT = 1e-3               # V, largest move of HOLD when it is forced to its held value
CYCLE_WEIGHT = 1 / 3            # power weight at the input of a term drawn anew each cycle


def period():
    """The cycle period T_s in seconds, the residue bench's clock period.

    Read when called, because revramp.residue may still be loading when model
    loads this module.
    """
    return residue.PERIOD * 1e-9


def hold_band():
    """The band (Hz) of the noise that HOLD freezes as an offset.

    The decision comes at most half a period after CRST opens, so a component at
    f reaches it as the difference of two samples Delta t apart, weighted
    4 sin^2(pi f Delta t). For Delta t = T_s / 2 that weight reaches 2, the sum of
    two independent samples, at 1 / (2 T_s). Below that the held noise is mostly
    the loop's copy of the comparator's own slow noise, which the auto-zero
    cancels and the flicker term already counts. CRST opens in a fraction of a
    nanosecond, so the loop's own roll-off is the upper edge, and the band runs
    to the top of the analysis, where estimate() checks that roll-off.
    """
    return 1 / (2 * period()), TOP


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


def core_bench(title):
    """The core with both inputs at VCM and CRST high, so the offset loop is closed.

    HOLD also hangs from a source through a teraohm, which leaves the loop's
    operating point alone; force_hold() later makes it a forcing source.
    """
    hold = core_net("xcmp.xthr.hold")
    return f"""* {title}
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
vhold  hold_src 0 {converter.VCM}
rhold  hold_src {hold} 1e15
"""


def force_hold():
    """Control lines that hold HOLD at the loop's own value and open CRST.

    The teraohm alone would not hold it: the leakage of the open hold switches
    moves HOLD by tens of millivolts at DC. One ohm to a source at the value
    that the closed loop settled on holds it, and shorts it for .noise.
    hold_shift is how far HOLD then is from that value.
    """
    hold = core_net("xcmp.xthr.hold")
    return f"""op
let held = v({hold})
set held_value = $&held
alter vhold dc = $held_value
alter rhold = 1
alter vcrst dc = 0
op
let hold_shift = v({hold}) - $held_value
print hold_shift
"""


def noise_deck():
    """The core at the crossing: input reset and offset held, both inputs at VCM.

    noise leaves its totals' plot current and the spectrum is the plot before
    it; its name (noise1, noise3, ...) depends on the runs before it.
    """
    detector = core_net("xcmp.xthr.det")
    return f"""{core_bench("revramp comparator noise at the crossing bias")}.control
{force_hold()}noise v({detector}) vvc {ANALYSIS}
setplot previous
wrdata density.txt inoise_spectrum
.endc
.end
"""


def hold_deck():
    """The closed offset loop's density at HOLD, then the DC gains with HOLD forced.

    VC is a source at VCM while CRST is high, as in noise_deck(). gain_vc and
    gain_hold are the DC gains from VC and from HOLD to the preamplifier's
    differential output, OUTP - OUTN, at the held operating point.
    """
    hold = core_net("xcmp.xthr.hold")
    output = f"v({core_net('xcmp.outp')}, {core_net('xcmp.outn')})"
    return f"""{core_bench("revramp offset hold noise with the offset loop closed")}.control
noise v({hold}) vvc {ANALYSIS}
setplot previous
wrdata hold_density.txt onoise_spectrum
{force_hold()}tf {output} vvc
let gain_vc = transfer_function
print gain_vc
tf {output} vhold
let gain_hold = transfer_function
print gain_hold
.endc
.end
"""


def read_spectrum(path):
    """Frequencies and density (V^2/Hz) of a spectrum in V/sqrt(Hz) that wrdata wrote."""
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ngspice.SimulationError(f"{path} is not a table of numbers ({error})") from None
    if table.shape[0] < 100 or table.shape[1] != 2:
        raise ngspice.SimulationError(f"{path} holds {table.shape[0]} rows of {table.shape[1]} columns, not a .noise spectrum")
    frequency, amplitude = table[:, 0], table[:, 1]
    if not numpy.all(numpy.isfinite(table)) or numpy.any(amplitude < 0) or numpy.any(numpy.diff(frequency) <= 0):
        raise ngspice.SimulationError(f"{path} has a value that is not a number, a negative density or frequencies out of order")
    return frequency, amplitude ** 2


def band_power(frequency, density, low, high):
    """Integral of a density (V^2/Hz) from low to high, by trapezoids between the table's points.

    The table must cover the band; the density at its edges is interpolated.
    """
    frequency, density = numpy.asarray(frequency, dtype=float), numpy.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise ngspice.SimulationError("a density needs one value for each of two or more frequencies")
    if not (numpy.all(numpy.isfinite(frequency)) and numpy.all(numpy.isfinite(density))):
        raise ngspice.SimulationError("a density or frequency is not a number")
    if numpy.any(numpy.diff(frequency) <= 0) or numpy.any(density < 0):
        raise ngspice.SimulationError("the frequencies are out of order or the density is negative")
    if not frequency[0] <= low < high <= frequency[-1]:
        raise ngspice.SimulationError(f"the band {low:.3g} to {high:.3g} Hz is not inside the table's "
                                      f"{frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    inside = (frequency > low) & (frequency < high)
    points = numpy.concatenate(([low], frequency[inside], [high]))
    values = numpy.interp(points, frequency, density)
    return float(numpy.sum((values[1:] + values[:-1]) / 2 * numpy.diff(points)))


def hold_to_vc(hold, gain_hold, gain_vc):
    """The noise frozen on HOLD (V rms) as the offset at VC that gives the same output.

    Both gains are DC gains to the preamplifier's differential output. The one
    from VC is positive. The correction pair pulls on OUTP, so the one from HOLD
    is negative, which the loop's negative feedback needs; and the pair is the
    weaker input by far.
    """
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (hold, gain_hold, gain_vc)):
        raise ngspice.SimulationError(f"the held noise {hold!r} or a gain ({gain_hold!r} from HOLD, "
                                      f"{gain_vc!r} from VC) is not a number")
    if hold < 0:
        raise ngspice.SimulationError(f"the held noise of {hold:.3g} V rms is negative")
    if not gain_vc > 0 > gain_hold or -gain_hold >= gain_vc:
        raise ngspice.SimulationError(f"gains of {gain_hold:.4g} from HOLD and {gain_vc:.4g} from VC are not a "
                                      "correction pair against the input")
    return hold * -gain_hold / gain_vc


def terms(kt, c1, feedback, t_i, thermal, flicker, offset_hold):
    """The estimate's terms in V rms from kT, C1 and the comparator's terms at VC.

    sampling: kT/C of the input sample, at the input, once a conversion.
    cycle: at VO, drawn anew each cycle: the residue kT/C, and the thermal and
    held-offset terms over the feedback factor. flicker: at VO, common to every
    cycle. total: the input-referred estimate, with the cycle term weighed
    CYCLE_WEIGHT in power.
    """
    given = {"kT": kt, "C1": c1, "feedback": feedback, "t_i": t_i, "thermal": thermal, "flicker": flicker,
             "offset_hold": offset_hold}
    if bad := [name for name, value in given.items()
               if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0)]:
        raise ngspice.SimulationError(f"{', '.join(bad)} is not a number of zero or more")
    if not (kt > 0 and c1 > 0 and t_i > 0 and 0 < feedback < 1):
        raise ngspice.SimulationError(f"kT {kt:.3g}, C1 {c1:.3g}, t_i {t_i:.3g} or feedback {feedback:.3g} is out of range")
    summing = c1 / feedback
    sampling = math.sqrt(kt * summing) / (2 * c1)
    residue_ktc = math.sqrt(kt * summing) / c1
    cycle = math.sqrt(residue_ktc ** 2 + (thermal / feedback) ** 2 + (offset_hold / feedback) ** 2)
    flicker_vo = flicker / feedback
    total = math.sqrt(sampling ** 2 + CYCLE_WEIGHT * cycle ** 2 + flicker_vo ** 2)
    return {"sampling": sampling, "cycle": cycle, "flicker": flicker_vo, "total": total, "t_i": t_i, "feedback": feedback,
            "residue_ktc": residue_ktc, "thermal_vc": thermal, "flicker_vc": flicker, "offset_hold_vc": offset_hold}


def estimate(folder):
    """Run the three simulations in folder and return the terms (V rms, t_i in s).

    Beyond the keys of terms(): white (V^2/Hz at VC), hold (V rms on HOLD over
    hold_band()), gain_vc, gain_hold, and cpu: ngspice's CPU seconds for each run
    (timing, density, hold).
    """
    folder = Path(folder)
    _, _, temp = ngspice.corner()
    kt = BOLTZMANN * (temp + 273.15)

    # decision time and feedback factor from a mid-scale residue cycle, the
    # open-loop density at VC and the closed loop's density at HOLD
    deck = residue.cycle_deck("A", converter.VCM, 8, timing_measures)
    (timing, cpu), (density_run, density_cpu), (hold_run, hold_cpu) = ngspice.run_many([
        (deck, folder, "timing", ["t_i", "feedback"]),
        (noise_deck(), folder, "density", ["hold_shift"]),
        (hold_deck(), folder, "hold", ["hold_shift", "gain_vc", "gain_hold"])])
    t_i, feedback = timing["t_i"], timing["feedback"]
    if not 0.2e-9 < t_i < 20e-9 or not 0.2 < feedback < 0.6:
        raise ngspice.SimulationError(f"t_i of {t_i * 1e9:.2f} ns or feedback factor {feedback:.3f} is not credible")
    for run in (density_run, hold_run):
        if abs(run["hold_shift"]) > HOLD_SHIFT:
            raise ngspice.SimulationError(f"HOLD moved {run['hold_shift'] * 1e3:.2f} mV from its held value when forced")

    # input-referred density at VC
    frequency, density = read_spectrum(folder / "density.txt")
    band = (frequency > 1e6) & (frequency < 1e8)
    white = numpy.min(density[band])
    low = (frequency >= 1e3) & (frequency <= 1e4)
    flicker_k = numpy.mean((density[low] - white) * frequency[low])
    if white <= 0 or flicker_k < 0:
        raise ngspice.SimulationError("the noise density has no white floor or a negative flicker part")

    # the closed loop's noise on HOLD over the band it holds, referred to VC
    frequency, density = read_spectrum(folder / "hold_density.txt")
    low, high = hold_band()
    held = band_power(frequency, density, low, high)
    top = band_power(frequency, density, high / 10, high)
    if not held > 0 or top > ROLL_OFF * held:
        raise ngspice.SimulationError(f"the density at HOLD has not rolled off by {high:.3g} Hz "
                                      f"({top:.3g} of {held:.3g} V^2 in the top decade)")
    hold = math.sqrt(held)
    offset_hold = hold_to_vc(hold, hold_run["gain_hold"], hold_run["gain_vc"])

    thermal = math.sqrt(white / (2 * t_i))
    flicker = math.sqrt(flicker_k * math.log(period() / t_i))
    c1 = C1 * CAP_FACTOR[os.environ.get("SIGNOFF_CAP", "typ")]
    found = terms(kt, c1, feedback, t_i, thermal, flicker, offset_hold)
    found.update(white=float(white), hold=hold, gain_vc=hold_run["gain_vc"], gain_hold=hold_run["gain_hold"],
                 cpu={"timing": cpu, "density": density_cpu, "hold": hold_cpu})
    return found


def main():
    found = estimate(ngspice.work_folder("noise"))
    print("note: input_noise_uv is an estimate from .noise at the crossing bias and of the closed offset loop, "
          "not a transient noise run")
    low, high = hold_band()
    print(f"note: the held offset is the density at HOLD from {low / 1e6:.1f} MHz to {high / 1e9:.0f} GHz; "
          f"ngspice took {sum(found['cpu'].values()):.1f} s of CPU "
          f"({', '.join(f'{name} {seconds:.1f}' for name, seconds in found['cpu'].items())})")
    print(f"t_i_ns = {found['t_i'] * 1e9:.3f}")
    print(f"feedback_factor = {found['feedback']:.4f}")
    print(f"white_nv_rthz = {math.sqrt(found['white']) * 1e9:.2f}")
    print(f"thermal_vc_uv = {found['thermal_vc'] * 1e6:.1f}")
    print(f"flicker_vc_uv = {found['flicker_vc'] * 1e6:.1f}")
    print(f"comparator_vc_uv = {math.hypot(found['thermal_vc'], found['flicker_vc']) * 1e6:.1f}")
    print(f"hold_noise_mv = {found['hold'] * 1e3:.3f}")
    print(f"gain_vc = {found['gain_vc']:.4f}")
    print(f"gain_hold = {found['gain_hold']:.5f}")
    print(f"offset_hold_vc_uv = {found['offset_hold_vc'] * 1e6:.1f}")
    print(f"sampling_ktc_uv = {found['sampling'] * 1e6:.1f}")
    print(f"residue_ktc_uv = {found['residue_ktc'] * 1e6:.1f}")
    print(f"cpu_min = {sum(found['cpu'].values()) / 60:.2f}")
    print(f"input_noise_uv = {found['total'] * 1e6:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
