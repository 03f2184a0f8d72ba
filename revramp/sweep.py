#-------------------------------------------------------------------------------
# sweep.py  long DC sweep at the production trim code
#-------------------------------------------------------------------------------
"""The long sweep: production trim as in the convert bench, then many levels.

The levels are spread evenly from VREFN to VREFP and converted at the code
that the trim solves from the four tester conversions. It runs outside CI.
"""

import argparse
import os
import sys

import numpy

from . import convert, converter, ngspice, trim

LEVELS = 64


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m revramp.sweep")
    parser.add_argument("--levels", type=int, default=int(os.environ.get("SWEEP_LEVELS", LEVELS)))
    parser.add_argument("--workers", type=int, default=int(os.environ.get("SWEEP_WORKERS", os.cpu_count() or 1)))
    args = parser.parse_args(argv)
    if args.levels < 2 or args.workers < 1:
        parser.error("the sweep needs at least two levels and one worker")
    folder = ngspice.work_folder("sweep")

    # production trim
    trim_code, slope, _, _, _, cpu = convert.production_trim(folder, workers=args.workers)
    print(f"offset_per_code_lsb = {slope:.3f}")
    print(f"trim_code = {trim_code}")
    if note := trim.end_note(trim_code):
        print(note)

    # levels at the trimmed code
    levels = numpy.linspace(converter.VREFN, converter.VREFP, args.levels)
    points = [(f"level{index:03d}", level, trim_code) for index, level in enumerate(levels)]
    results, more = convert.convert(points, folder, workers=args.workers)
    cpu += more
    errors = []
    for index, (level, code) in enumerate(zip(levels, results)):
        error = converter.code_error(level, code)
        errors.append(error)
        print(f"level{index:03d}_v = {level:.5f}")
        print(f"level{index:03d}_code = {code}")
        print(f"level{index:03d}_error_lsb = {error:.3f}")

    worst = max(range(len(errors)), key=lambda index: abs(errors[index]))
    print(f"worst_level_v = {levels[worst]:.5f}")
    print(f"code_error_lsb = {abs(errors[worst]):.3f}")
    print(f"cpu_s_per_conversion = {sum(cpu) / len(cpu):.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, trim.RecordError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
