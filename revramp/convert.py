#-------------------------------------------------------------------------------
# convert.py  DC conversions on transistors with production trim
#-------------------------------------------------------------------------------
"""The convert bench: production trim on transistors, then DC levels.

Every conversion is its own single-threaded ngspice run of the same netlist, so a
mismatch sample is the same chip in all of them. The trim reads its tester
record from the first wave of runs; the second wave converts the levels at the
code that it returns. The first wave also converts one input beyond each end of
the range, each at the end of the trim range that pulls it furthest into the
range (I2 lowest below it, highest above it), so that the two waves fill the
cores. At a corner (not in a mismatch sample) the first wave also runs the
model's block simulations, and the model converts the same levels at the same
trim code once the second wave is done.
"""

import argparse
import concurrent.futures
import os
import sys

from . import converter, model, ngspice, trim

PERIOD = 1e9 / 6e6                        # ns
FIRST_EDGE = 20.0                         # ns, first rising clock edge
VALID_EDGE = FIRST_EDGE + 11 * PERIOD     # twelfth rising edge
STOP = VALID_EDGE + 16.0
LEVELS = [converter.VREFN + step / 7 * (converter.VREFP - converter.VREFN) for step in range(8)]
TESTER_LEVELS = (0.65, 1.15)
UNTRIMMED = 8
# side: (level, code it must read, trim code that pulls the level furthest into the range)
BEYOND = {"below": (0.35, 0, 0), "above": (1.45, converter.FULL_SCALE - 1, 15)}
CODE_BITS = [f"code{bit}" for bit in range(converter.BITS)]


def supply_sources(level):
    """Supply, references and input, each through a real source impedance."""
    return f"""
*---------------------------------------- supply, references, input
vdd    vdd_src   0 {{vdd}}
rdd    vdd_src   vdd 1
vrefp  vrefp_src 0 {converter.VREFP}
rrefp  vrefp_src vrefp 50
vcm    vcm_src   0 {converter.VCM}
rcm    vcm_src   vcm 50
vrefn  vrefn_src 0 {converter.VREFN}
rrefn  vrefn_src vrefn 50
vin    vin_src   0 {level:.6f}
rin    vin_src   vin 100
"""


def bench_sources(level, trim_code):
    """Supply, references, input, clock, reset and trim."""
    trims = "\n".join(f"vtrim{bit} trim{bit}_src 0 {{vdd * {trim_code >> bit & 1}}}\nrtrim{bit} trim{bit}_src trim{bit} 1k"
                      for bit in range(4))
    return supply_sources(level) + f"""
*---------------------------------------- clock, reset, trim
vclk   clk_src   0 pulse(0 {{vdd}} {FIRST_EDGE}n 0.2n 0.2n {PERIOD / 2 - 0.2:.4f}n {PERIOD:.4f}n)
rclk   clk_src   clk 50
vrst   rst_src   0 pwl(0 {{vdd}} 2n {{vdd}} 2.2n 0 12n 0 12.2n {{vdd}})
rrst   rst_src   rst_n 1k
{trims}
"""


def offset_stage(text, offset):
    """The macro with a DC source of offset volts in series with the comparator input.

    The source lies outside the comparator's input reset, so its own offset
    cancellation does not see it, as with an offset that it cannot null.
    """
    core = "xcore VDD VSS vc vo "
    if text.count(core) != 1:
        raise ngspice.SimulationError("the stage's comparator instance was not found")
    return text.replace(core, "voffset vc_offset vc dc " + f"{offset:.6f}\n" + core.replace(" vc ", " vc_offset "))


def conversion_deck(level, trim_code, extra="", options=ngspice.TRANSIENT_OPTIONS, offset=0.0, temperature=None):
    """One conversion from reset; prints the code bits at the first VALID.

    offset (V) adds a comparator input offset, and temperature (C) overrides
    the corner's, for the studies outside the sign-off run.
    """
    pins = " ".join(CODE_BITS)
    loads = "\n".join(f"cl{bit} code{bit} 0 20f" for bit in range(converter.BITS))
    reads = "\n".join(f".meas tran {bit} find v({bit}) at={VALID_EDGE + 12:.3f}n" for bit in CODE_BITS)
    return f"""* revramp conversion of {level:.4f} V at trim code {trim_code}
{ngspice.header()}{"" if temperature is None else f".temp {temperature}"}
{ngspice.netlist()}{offset_stage(ngspice.top(), offset) if offset else ngspice.top()}
{bench_sources(level, trim_code)}
*---------------------------------------- macro
xadc vdd 0 vin vrefp vcm vrefn clk rst_n trim0 trim1 trim2 trim3 {pins} valid revramp
{loads}
clv valid 0 20f
{extra}
.save v(valid) {" ".join(f"v({bit})" for bit in CODE_BITS)}
{options}
.tran 0.5n {STOP:.3f}n 0 2n
.meas tran valid_rise when v(valid)={{vdd/2}} rise=1
{reads}
.meas tran vdd_level find v(vdd) at=1n
.end
"""


def code_of(values):
    """The code from its printed bits; the conversion must have ended at the twelfth edge."""
    if not VALID_EDGE < values["valid_rise"] * 1e9 < VALID_EDGE + 5:
        raise ngspice.SimulationError(f"VALID rose at {values['valid_rise'] * 1e9:.1f} ns, not after the edge at {VALID_EDGE:.1f} ns")
    half = values["vdd_level"] / 2
    return sum((values[bit] > half) << index for index, bit in enumerate(CODE_BITS))


def convert(points, folder, workers=None, **deck):
    """Codes and CPU seconds for (label, level, trim code) points, run in parallel."""
    if not points:
        return [], []
    jobs = [(conversion_deck(level, code, **deck), folder, label, ["valid_rise", "vdd_level", *CODE_BITS]) for label, level, code in points]
    results = ngspice.run_many(jobs, workers=workers and min(workers, len(jobs)))
    return [code_of(values) for values, _ in results], [cpu for _, cpu in results]


def tester_points(codes=trim.FIRST_CODES):
    """(label, level, trim code) of tester conversions at the given trim codes."""
    return [(f"tester_{level:.2f}V_code{code}", level, code) for code in codes for level in TESTER_LEVELS]


def production_trim(folder, side_points=(), **deck):
    """The tester's two steps on transistors.

    The first wave converts the tester levels at the first codes, with any side
    points beside them; the second converts them at the two codes around the
    zero that the first gives, where not converted yet. Returns (trim code,
    offset per code, offsets by code, record rows, side codes, cpu seconds).
    """
    side_codes, cpu = [], []

    def tested(codes):
        points = tester_points(codes)
        extra = list(side_points) if codes == trim.FIRST_CODES else []
        codes_read, seconds = convert(points + extra, folder, **deck)
        side_codes.extend(codes_read[len(points):])
        cpu.extend(seconds)
        return [(level, code, result) for (_, level, code), result in zip(points, codes_read)]

    rows = trim.take(tested, folder / "tester_record.txt")
    code, slope, offsets = trim.solve(rows)
    return code, slope, offsets, rows, side_codes, cpu


def compare_model(params, trim_code, pairs, offsets, folder):
    """The model's codes of the same levels at the same trim code, and its offsets at the tester's codes."""
    image = model.compile_model(folder)
    (rows, _) = model.tester_record(image, params, folder, "model_tester")
    _, _, model_offsets = trim.solve(rows)
    codes = model.simulate(image, params, [(level, trim_code) for level, _ in pairs], folder, "model_levels")
    print("note: the model runs without noise here, as the transistor benches do")
    model.print_params(params)
    for code in sorted(set(offsets) | set(model_offsets)):
        if code in model_offsets:
            print(f"model_offset_code{code}_lsb = {model_offsets[code]:.3f}")
        if code in offsets:
            print(f"tester_offset_code{code}_lsb = {offsets[code]:.3f}")
    for index, code in enumerate(codes):
        print(f"model_level{index}_code = {code}")
    print(f"model_diff_lsb = {max(abs(int(code) - result) for code, (_, result) in zip(codes, pairs))}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m revramp.convert")
    parser.add_argument("--level", type=float, help="run the production trim, then convert this one DC level at its code")
    parser.add_argument("--workers", type=int, default=int(os.environ.get("CONVERT_WORKERS", 0)) or None,
                        help="at most this many ngspice runs at once with --level (default: one a core)")
    parser.add_argument("--offset-mv", type=float, default=0.0, help="comparator input offset added in series, for studies")
    parser.add_argument("--tester-temp", type=float, help="take the tester conversions at this temperature (C), for studies")
    parser.add_argument("--tester-codes", type=int, nargs="+", help="only convert the tester levels at these codes, for studies")
    args = parser.parse_args(argv)
    if args.workers is not None and args.workers < 1:
        parser.error("--workers needs at least one run")
    offset = args.offset_mv * 1e-3
    folder = ngspice.work_folder("convert")

    # one level at the production trim code
    if args.level is not None:
        trim_code, _, _, _, _, cpu = production_trim(folder, offset=offset, workers=args.workers)
        (code,), more = convert([("level", args.level, trim_code)], folder, offset=offset, workers=args.workers)
        ideal = converter.ideal_transfer(args.level)
        print(f"trim_code = {trim_code}")
        if note := trim.end_note(trim_code):
            print(note)
        print(f"level_v = {args.level:.4f}")
        print(f"code = {code}")
        print(f"ideal_code = {ideal}")
        print(f"error_lsb = {code - ideal}")
        print(f"conversions = {len(cpu) + len(more)}")
        print(f"cpu_min = {(sum(cpu) + sum(more)) / 60:.2f}")
        return 0

    if args.tester_codes:
        points = tester_points(args.tester_codes)
        codes, cpu = convert(points, folder, offset=offset, temperature=args.tester_temp)
        for (_, level, code), result in zip(points, codes):
            print(f"tester_{level * 100:.0f}cv_code{code} = {result}")
        print(f"cpu_s_per_conversion = {sum(cpu) / len(cpu):.1f}")
        return 0

    # production trim, and at a corner the inputs beyond the range and the
    # model's fit; the rows of both hold at the corners and not in the samples
    sampled = bool(os.environ.get("SIGNOFF_SEED"))
    beyond = [] if sampled else [(f"beyond_{side}_code{code}", level, code) for side, (level, _, code) in BEYOND.items()]
    fitting = not sampled and not offset and args.tester_temp is None
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        fit_runs = pool.submit(ngspice.run_many, model.fit_jobs(folder)) if fitting else None
        if args.tester_temp is None:
            trim_code, slope, offsets, rows, beyond_codes, cpu = production_trim(folder, beyond, offset=offset)
        else:
            trim_code, slope, offsets, rows, _, cpu = production_trim(folder, offset=offset, temperature=args.tester_temp)
            beyond_codes, more = convert(beyond, folder, offset=offset)
            cpu += more
        fit_results = fit_runs.result() if fit_runs else []
    untrimmed = converter.worst_error([(level, result) for level, code, result in rows if code == UNTRIMMED])

    # levels at the trimmed code, and the model's overshoot there beside them
    points = [(f"level{index}", level, trim_code) for index, level in enumerate(LEVELS)]
    params = model.fit([values for values, _ in fit_results]) if fit_results else None
    extra = [trim_code] if params and trim_code not in params["measured"] else []
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        extra_runs = pool.submit(ngspice.run_many, model.extra_jobs(folder, extra)) if extra else None
        results, more = convert(points, folder, offset=offset)
        extra_results = extra_runs.result() if extra_runs else []
    cpu += more
    if extra_results:
        params = model.more_shifts(params, [values for values, _ in extra_results], extra)
    pairs = list(zip(LEVELS, results))
    for index, (level, code) in enumerate(pairs):
        print(f"level{index}_v = {level:.4f}")
        print(f"level{index}_code = {code}")
    for (side, (_, end, _)), code in zip(BEYOND.items(), beyond_codes):
        print(f"beyond_{side}_distance = {abs(code - end)}")

    for trim_level, value in sorted(offsets.items()):
        print(f"offset_code{trim_level}_lsb = {value:.3f}")
    print(f"offset_per_code_lsb = {slope:.3f}")
    print(f"trim_code = {trim_code}")
    if note := trim.end_note(trim_code):
        print(note)
    print(f"code_error_untrimmed_lsb = {abs(untrimmed):.3f}")
    print(f"residual_offset_lsb = {converter.residual_offset(pairs):.3f}")
    print(f"code_error_lsb = {abs(converter.worst_error(pairs)):.3f}")
    if params:
        compare_model(params, trim_code, pairs, offsets, folder)
    print(f"conversions = {len(cpu)}")
    print(f"cpu_s_per_conversion = {sum(cpu) / len(cpu):.1f}")
    print(f"cpu_min = {(sum(cpu) + sum(seconds for _, seconds in fit_results + extra_results)) / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, trim.RecordError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
