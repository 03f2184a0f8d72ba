#-------------------------------------------------------------------------------
# model.py  real-number model: parameter fit, trim and spectrum
#-------------------------------------------------------------------------------
"""The model bench, and the model's parameters from block simulations.

A dozen single residue cycles of the stage (the residue bench's cycle deck),
one staircase on the sub-ADC and one step on a sampling set give every
parameter of the model at the corner being run. The residue of a cycle is the
charge that the other set holds once its summing switch has opened, read at
the end of the low half, because the sub-ADC's kickback moves VO by tens of
millivolts after S.
"""

import subprocess
import sys

import numpy

from . import convert, converter, ngspice, noise, residue, spectrum, trim

VCM = converter.VCM
FIT_CODE = 8
SETS = ("A", "B")
# (name, d, VIN) of the cycles on each set; the d = -1 and d = +1 points put VO at VCM
SET_POINTS = [("low", 0, 0.66), ("middle", 0, VCM), ("high", 0, 1.14), ("minus", -1, 0.65), ("plus", 1, 1.15)]
STAIRCASE = (0.70, 1.10, 0.004)                 # V, sub-ADC input steps
STROBE = 8.0                                    # ns, one decision a step
SINE_COUNT = 4096
SINE_CYCLES = 1021
SEED = 20261
RTL = ["model/revramp_model.sv", "model/revramp_model_tb.sv", "rtl/revramp_logic.sv"]


#---------------------------------------- block simulations
def held_measures(active, other):
    """Residue at S and the sample that the other set holds, at the end of the low half.

    The sample that the active set took of VIN is read the same way just
    before the transfer, because it is taken from a static VO while every
    later one is taken at the end of a fine ramp.
    """
    def measures(start, half_vdd):
        end = residue.STOP - 0.5
        before = residue.RISE - 1.0
        return f""".option klu
.save v(xstage.vo) v(xstage.xset{other.lower()}.x) v(xstage.xset{active.lower()}.x) v(vcm) v(vin) v(xstage.s) v(q1) v(q2)
.tran 0.5n {residue.STOP:.3f}n 0 2n
.control
run
meas tran vin_track find v(vin) at={before:.3f}n
meas tran vo_track find v(xstage.vo) at={before:.3f}n
meas tran summing_track find v(xstage.xset{active.lower()}.x) at={before:.3f}n
meas tran vcm_track find v(vcm) at={before:.3f}n
meas tran fine_end when v(xstage.s)={half_vdd} fall=1 td={start:.3f}n
meas tran residue find v(xstage.vo) when v(xstage.s)={half_vdd} fall=1 td={start:.3f}n
meas tran vcm_open find v(vcm) when v(xstage.s)={half_vdd} fall=1 td={start:.3f}n
meas tran vo_end find v(xstage.vo) at={end:.3f}n
meas tran summing_end find v(xstage.xset{other.lower()}.x) at={end:.3f}n
meas tran q1_end find v(q1) at={end:.3f}n
meas tran q2_end find v(q2) at={end:.3f}n
.endc
"""
    return measures


CYCLE_VALUES = ["fine_end", "residue", "vcm_open", "vo_end", "summing_end", "q1_end", "q2_end",
                "vin_track", "vo_track", "summing_track", "vcm_track"]


def cycle_points(codes=(4, 12)):
    """(name, set, d, VIN, trim code) of the fit's cycles."""
    points = [(f"fit_{active.lower()}_{name}", active, segment, level, FIT_CODE)
              for active in SETS for name, segment, level in SET_POINTS]
    points += [(f"fit_a_code{code}", "A", 0, VCM, code) for code in codes]
    return points


def staircase_deck():
    """The sub-ADC on its ladder, strobed once a step of a rising staircase on VO."""
    low, high, step = STAIRCASE
    levels = numpy.arange(low, high + step / 2, step)
    points = " ".join(f"{index * STROBE:.3f}n {level:.4f} {(index + 1) * STROBE - 0.2:.3f}n {level:.4f}" for index, level in enumerate(levels))
    stop = len(levels) * STROBE
    half = ngspice.corner()[1] / 2
    return f"""* revramp sub-ADC thresholds, staircase on VO
{ngspice.header()}{ngspice.netlist()}{convert.supply_sources(VCM)}
*---------------------------------------- staircase and strobe
vvo    vo_src  0 pwl({points})
rvo    vo_src  vo 100
cvo    vo      0 1.5p
vstb   stb_src 0 pulse(0 {{vdd}} 3n 0.1n 0.1n {STROBE / 2 - 0.2:.3f}n {STROBE:.3f}n)
rstb   stb_src stb 50

*---------------------------------------- sub-ADC on its ladder, loaded as the sequencer loads it
xlad   0 vrefp vcm vrefn vthh vthl vant ladder
xadc   vdd 0 vo vthh vthl stb dh dl ready subadc
xldh   dh 0 0 vdd vdd ldh sky130_fd_sc_hd__buf_1
xldl   dl 0 0 vdd vdd ldl sky130_fd_sc_hd__buf_1

.option klu
.save v(vo) v(xadc.h_above) v(xadc.l_above)
.tran 0.1n {stop:.3f}n 0 0.2n
.control
run
meas tran high_at when v(xadc.h_above)={half} rise=1
meas tran low_at when v(xadc.l_above)={half} rise=1
meas tran threshold_high find v(vo) at=$&high_at
meas tran threshold_low find v(vo) at=$&low_at
.endc
.end
"""


def ratio_deck():
    """A sampling set alone: its summing node follows a step on VO once the switch is open.

    The charge that a set holds is read from its summing node at the end of
    the low half, when the latches' kickback has moved VO by tens of mV since
    the switch opened, so the node's share of a step on VO is measured here
    rather than taken from the capacitor values.
    """
    boot = residue.BOOT
    controls = {"sum": f"pwl(0 0 {boot}n 0 {boot + 0.15}n {{vdd}} 40n {{vdd}} 40.15n 0)",
                "tov": f"pwl(0 0 {boot}n 0 {boot + 0.15}n {{vdd}})",
                "xcon": "0", "dp": "0", "dz": "0", "dn": "0", "os": "0"}
    sources = "\n".join(f"v{name}  {name}_src 0 {value}\nr{name}  {name}_src {name} 50" for name, value in controls.items())
    return f"""* revramp summing-node share of VO on a sampling set
{ngspice.header()}{ngspice.netlist()}{convert.supply_sources(VCM)}
*---------------------------------------- VO step and controls
vvo    vo_src  0 pwl(0 {VCM} 60n {VCM} 70n {VCM + 0.1})
rvo    vo_src  vo 100
cvo    vo      0 1.5p
vvc    vc_src  0 {VCM}
rvc    vc_src  vc 1k
{sources}

*---------------------------------------- set
xset   vdd 0 vo vc vcm vrefp vrefn sum xcon tov dp dz dn os cap_set

.option klu
.save v(vo) v(xset.x)
.tran 0.1n 90n 0 0.2n
.control
run
meas tran vo_before find v(vo) at=55n
meas tran vo_after find v(vo) at=89n
meas tran summing_before find v(xset.x) at=55n
meas tran summing_after find v(xset.x) at=89n
let summing_share = (summing_after - summing_before) / (vo_after - vo_before)
print summing_share
.endc
.end
"""


def fit_jobs(folder, codes=(4, 12)):
    """(deck, folder, name, expect) of every block simulation of the fit."""
    jobs = []
    for name, active, segment, level, code in cycle_points(codes):
        other = "B" if active == "A" else "A"
        deck = residue.cycle_deck(active, level, code, held_measures(active, other), segment=segment)
        jobs.append((deck, folder, name, CYCLE_VALUES))
    jobs.append((staircase_deck(), folder, "fit_subadc", ["threshold_high", "threshold_low"]))
    jobs.append((ratio_deck(), folder, "fit_summing", ["summing_share"]))
    return jobs


#---------------------------------------- parameters
def held_sample(values, share):
    """The VO that the sampling set's charge stands for, from the end of the low half."""
    if min(values["q1_end"], values["q2_end"]) < 0.5:
        raise ngspice.SimulationError("a fit cycle timed out before its fine decision")
    return values["vo_end"] - (values["summing_end"] - values["vcm_open"]) / share


def tracked_sample(values, share):
    """The VO that the active set's charge of VIN stands for, just before the transfer."""
    return values["vo_track"] - (values["summing_track"] - values["vcm_track"]) / share


def fit(results, codes=(4, 12)):
    """Model parameters from the results of fit_jobs, in the same order."""
    points = cycle_points(codes)
    if len(results) != len(points) + 2:
        raise ValueError(f"{len(results)} fit results for {len(points) + 2} simulations")
    share = results[-1]["summing_share"]
    if not 0.8 < share < 1.0:
        raise ngspice.SimulationError(f"the summing node follows VO by {share:.4f}, not a set's share")
    held = {name: held_sample(values, share) for (name, *_), values in zip(points, results)}
    level = {name: tracked_sample(values, share) for (name, *_), values in zip(points, results)}
    tracking = [level[name] - values["vin_track"] for (name, active, *_), values in zip(points, results) if active == "A"]
    params = {"track_offset": sum(tracking) / len(tracking)}
    for active in SETS:
        tag = active.lower()
        middle = [(level[f"fit_{tag}_{name}"] - VCM, held[f"fit_{tag}_{name}"]) for name in ("low", "middle", "high")]
        bend, slope, constant = numpy.polyfit(*zip(*middle), 2)
        gain, offset = slope, constant - VCM
        bow = bend / slope ** 2
        params[f"gain_{tag}"] = gain
        params[f"offset_{tag}"] = offset
        params[f"bow_{tag}"] = bow
        params[f"dac_mid_{tag}"] = VCM
        for name, key in (("minus", "low"), ("plus", "high")):
            output = held[f"fit_{tag}_{name}"]
            linear = output - bow * (output - VCM) ** 2
            params[f"dac_{key}_{tag}"] = VCM + (VCM + gain * (level[f"fit_{tag}_{name}"] - VCM) + offset - linear) / (gain - 1)
    measured = {FIT_CODE: 0.0}
    measured.update({code: shift_of(results[index], share, params, held["fit_a_middle"], level["fit_a_middle"])
                     for index, (name, *_, code) in enumerate(points) if code != FIT_CODE})
    params.update(held_middle=held["fit_a_middle"], level_middle=level["fit_a_middle"], measured=measured)
    params.update(shift_table(measured))
    thresholds = results[-2]
    params.update(threshold_high=thresholds["threshold_high"] - STAIRCASE[2] / 2,
                  threshold_low=thresholds["threshold_low"] - STAIRCASE[2] / 2)
    # Only inputs beyond the range reach the supply, and they decide +1 either way.
    params["reach"] = ngspice.corner()[1]
    params.update(noise_sample=0.0, noise_cycle=0.0, noise_flicker=0.0, seed=SEED, summing_share=share)
    return params


def shift_of(values, share, params, held_middle, level_middle):
    """The residue offset of a set A cycle at VCM against the fit's code, in volts."""
    return held_sample(values, share) - held_middle - params["gain_a"] * (tracked_sample(values, share) - level_middle)


def shift_table(measured):
    """shift_0 to shift_15: the measured codes as they are, the others on the parabola through codes 4, 8 and 12.

    The trim DAC's steps are not even (at ff_hot the offset moves 8.5 LSB from
    code 6 to 8 and 5.5 from 4 to 6), so a code that a cycle measured keeps
    its own figure, and what it leaves off the parabola is spread linearly to
    the measured codes either side.
    """
    outer = [code for code in (4, FIT_CODE, 12) if code in measured]
    if outer != [4, FIT_CODE, 12]:
        raise ValueError(f"the overshoot needs cycles at codes 4, 8 and 12, not {sorted(measured)}")

    def parabola(code):
        total = 0.0
        for known in outer:
            weight = 1.0
            for other in outer:
                if other != known:
                    weight *= (code - other) / (known - other)
            total += weight * measured[known]
        return total

    known = sorted(measured)
    rest = {code: measured[code] - parabola(code) for code in known}
    table = {}
    for code in range(trim.TRIM_CODES):
        below = max((at for at in known if at <= code), default=known[0])
        above = min((at for at in known if at >= code), default=known[-1])
        share = 0.0 if above == below else (code - below) / (above - below)
        table[f"shift_{code}"] = parabola(code) + rest[below] + share * (rest[above] - rest[below])
    return table


def more_shifts(params, results, codes):
    """params with the cycles at codes, run by extra_jobs, in its overshoot table."""
    measured = dict(params["measured"])
    for values, code in zip(results, codes):
        measured[code] = shift_of(values, params["summing_share"], params, params["held_middle"], params["level_middle"])
    return dict(params, measured=measured, **shift_table(measured))


def extra_jobs(folder, codes):
    """Cycles of set A at VCM at more trim codes, for the overshoot table."""
    return [(residue.cycle_deck("A", VCM, code, held_measures("A", "B")), folder, f"fit_a_code{code}", CYCLE_VALUES)
            for code in codes]


def ideal_params():
    """An ideal 1.5-bit stage: a 10-bit quantizer through the same sequencer."""
    params = {}
    for tag in ("a", "b"):
        params.update({f"gain_{tag}": 2.0, f"offset_{tag}": 0.0, f"bow_{tag}": 0.0, f"dac_low_{tag}": converter.VREFN,
                       f"dac_mid_{tag}": VCM, f"dac_high_{tag}": converter.VREFP})
    params.update({f"shift_{code}": 0.0 for code in range(trim.TRIM_CODES)})
    params.update(track_offset=0.0,
                  threshold_high=1.025, threshold_low=0.775, reach=1.8,
                  noise_sample=0.0, noise_cycle=0.0, noise_flicker=0.0, seed=SEED)
    return params


def print_params(params, prefix="model_"):
    """The fitted parameters, in mV or as ratios."""
    for tag in ("a", "b"):
        print(f"{prefix}gain_{tag} = {params[f'gain_{tag}']:.5f}")
        print(f"{prefix}offset_{tag}_mv = {params[f'offset_{tag}'] * 1e3:.3f}")
        print(f"{prefix}bow_{tag}_mv = {params[f'bow_{tag}'] * 0.25 * 1e3:.3f}")
        print(f"{prefix}dac_step_low_{tag}_mv = {(VCM - params[f'dac_low_{tag}'] - 0.5) * 1e3:.3f}")
        print(f"{prefix}dac_step_high_{tag}_mv = {(params[f'dac_high_{tag}'] - VCM - 0.5) * 1e3:.3f}")
    for code, value in sorted(params["measured"].items()):
        if code != FIT_CODE:
            print(f"{prefix}shift_code{code}_mv = {value * 1e3:.3f}")
    print(f"{prefix}threshold_high_v = {params['threshold_high']:.4f}")
    print(f"{prefix}threshold_low_v = {params['threshold_low']:.4f}")
    print(f"{prefix}summing_share = {params['summing_share']:.4f}")
    print(f"{prefix}track_offset_mv = {params['track_offset'] * 1e3:.3f}")


#---------------------------------------- Icarus runs
def compile_model(folder):
    """The model and its testbench, compiled once into folder."""
    image = folder / "revramp_model.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), *(str(ngspice.ROOT / path) for path in RTL)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not image.exists():
        raise ngspice.SimulationError(f"iverilog failed: {result.stderr.strip() or result.stdout.strip()}")
    return image


def simulate(image, params, conversions, folder, name):
    """Codes of (level, trim code) conversions on the model with the given parameters."""
    folder = folder.resolve()
    params_path, inputs_path, codes_path = (folder / f"{name}.{suffix}" for suffix in ("params", "inputs", "codes"))
    params_path.write_text("".join(f"{key} {value:.9g}\n" for key, value in params.items() if isinstance(value, (int, float))))
    inputs_path.write_text("".join(f"{level:.9f} {code}\n" for level, code in conversions))
    codes_path.unlink(missing_ok=True)
    command = ["vvp", "-n", str(image.resolve()), f"+params={params_path}", f"+inputs={inputs_path}", f"+codes={codes_path}"]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ngspice.SimulationError(f"the model run {name} failed; see {folder / name}.log")
    if not codes_path.exists():
        raise ngspice.SimulationError(f"the model run {name} wrote no codes")
    try:
        return spectrum.read_codes(codes_path.read_text(), len(conversions))
    except spectrum.RecordError as error:
        raise ngspice.SimulationError(f"the model run {name}: {error}") from None


def tester_record(image, params, folder, name, measure=None):
    """The model's own tester record, taken in the tester's two steps, and the parameters it ends with.

    measure, given the codes of the second step, returns the parameters with
    those codes' overshoot measured; without it the table's figures serve.
    """
    state = {"params": params, "runs": 0}

    def tested(codes):
        points = [(level, code) for code in codes for level in convert.TESTER_LEVELS]
        results = simulate(image, state["params"], points, folder, f"{name}_{state['runs']}")
        state["runs"] += len(points)
        return [(level, code, result) for (level, code), result in zip(points, results)]

    def between(more):
        if measure:
            state["params"] = measure([code for code in more if code not in state["params"]["measured"]])

    rows = trim.take(tested, folder / f"{name}.txt", between)
    return rows, state["params"]


#---------------------------------------- the model bench
def main():
    folder = ngspice.work_folder("model")
    image = compile_model(folder)

    # block simulations and the noise estimate side by side
    results = ngspice.run_many(fit_jobs(folder))
    params = fit([values for values, _ in results])
    terms = noise.estimate(folder)
    params.update(noise_sample=terms["sampling"], noise_cycle=terms["cycle"], noise_flicker=terms["flicker"])

    # the same sine on an ideal stage first
    levels = spectrum.sine_levels(SINE_COUNT, SINE_CYCLES, spectrum.TEST_LEVEL_DBFS)
    ideal = simulate(image, ideal_params(), [(level, FIT_CODE) for level in levels], folder, "ideal_sine")
    ideal_sndr = spectrum.measure(ideal, SINE_CYCLES).sndr_db
    spectrum.check_ideal(ideal_sndr)

    # production trim on the model's own tester conversions, with the overshoot
    # of the second step's codes measured
    def measure(codes):
        if not codes:
            return params
        results = ngspice.run_many(extra_jobs(folder, codes))
        cycles.extend(results)
        return more_shifts(params, [values for values, _ in results], codes)

    cycles = []
    rows, params = tester_record(image, params, folder, "tester", measure)
    code, slope, offsets = trim.solve(rows)

    measured = spectrum.measure(simulate(image, params, [(level, code) for level in levels], folder, "sine"), SINE_CYCLES)
    print("note: the model's noise is sized from the noise bench's .noise estimate, not from a transient noise run")
    print_params(params)
    print(f"noise_sample_uv = {terms['sampling'] * 1e6:.1f}")
    print(f"noise_cycle_uv = {terms['cycle'] * 1e6:.1f}")
    print(f"noise_flicker_uv = {terms['flicker'] * 1e6:.1f}")
    print(f"ideal_sndr_db = {ideal_sndr:.2f}")
    print(f"trim_code = {code}")
    print(f"offset_per_code_lsb = {slope:.3f}")
    print(f"sndr_db = {measured.sndr_db:.2f}")
    print(f"sfdr_db = {measured.sfdr_db:.2f}")
    print(f"enob = {measured.enob:.2f}")
    print(f"cpu_s_per_cycle = {sum(cpu for _, cpu in results) / len(results):.1f}")
    print(f"cpu_min = {(sum(cpu for _, cpu in results + cycles) + sum(terms['cpu'].values())) / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, trim.RecordError, spectrum.SpectrumError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
