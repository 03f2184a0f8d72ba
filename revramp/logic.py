#-------------------------------------------------------------------------------
# logic.py  sequencer bench and DC ramp through the model
#-------------------------------------------------------------------------------
"""The logic bench, run in Icarus.

The ramp runs the model with an ideal stage and no noise. Its residues are
then those of converter.ideal_transfer up to double-precision rounding, and
the only other error is the rounding of each level to nine decimals in the
levels file (0.5 nV, 0.3 uV after nine doublings). Every level lies at least
MARGIN (98 uV) from each transition of the ideal transfer, so its code must
equal the ideal transfer's exactly: the bound is half an LSB of that transfer.
"""

import os
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import converter, model, ngspice

LOGIC_SOURCES = ["rtl/revramp_logic.sv", "model/revramp_logic_tb.sv"]
RAMP_SOURCES = ["rtl/revramp_logic.sv", "model/revramp_model.sv", "model/revramp_ramp_tb.sv"]
LOGIC_SECTIONS = ("reset", "patterns", "timeouts", "timing", "midreset")
RAMP_SECTIONS = ("ramp",)
DECISIONS = 10                                  # one in cycle 0, one in each residue cycle
PATTERNS = 3 ** DECISIONS
STEPS = 4                                       # ramp levels per LSB
MARGIN = 0.1                                    # LSB, least distance of a level from a transition
ENDS = {0.30: 0, 0.35: 0, 0.38: 0, 0.40: 0, 1.40: 1023, 1.42: 1023, 1.45: 1023, 1.50: 1023}
NOTES = 20

SECTION = re.compile(r"section (\w+)$")
END = re.compile(r"end (\w+) conversions=(\d+) checks=(\d+) failures=(\d+) unknown=(\d+) valid=(\d+)$")
FAIL = re.compile(r"fail (\w+): (.+)$")
UNKNOWN = re.compile(r"unknown (\w+): (\w+ has (\d+) of \d+ bits x or z .+)$")
CODE = re.compile(r"code (\d+) (\d+|x)$")


class BenchError(RuntimeError):
    """A bench run whose output can't be judged."""


@dataclass
class Section:
    name: str
    conversions: int = 0
    checks: int = 0
    failures: int = 0
    unknown: int = 0
    valid: int = 0
    fails: list = field(default_factory=list)
    unknowns: list = field(default_factory=list)
    codes: list = field(default_factory=list)


#---------------------------------------- ramp levels
def ramp_levels():
    """STEPS levels in every code of the ideal transfer, each MARGIN or more from a transition, and the ends.

    The transitions lie a quarter LSB below each whole LSB, so the levels sit
    an eighth of an LSB off the quarter points; the margin is checked here on
    ideal_transfer itself rather than assumed.
    """
    levels = [converter.VREFN + ((index + 0.5) / STEPS - 0.25) * converter.LSB
              for index in range(STEPS * converter.FULL_SCALE)]
    levels += list(ENDS)
    for level in levels:
        code = converter.ideal_transfer(level)
        if any(converter.ideal_transfer(level + sign * MARGIN * converter.LSB) != code for sign in (-1, 1)):
            raise BenchError(f"ramp level {level:.9f} V lies within {MARGIN} LSB of a transition")
    return levels


def ramp_notes(levels, codes):
    """One note for each failed check of the ramp, and the number of checks."""
    if len(codes) != len(levels):
        raise BenchError(f"the ramp read {len(codes)} codes for {len(levels)} levels")
    notes = []
    for level, code in zip(levels, codes):
        ideal = converter.ideal_transfer(level)
        if code is None:
            notes.append(f"ramp: {level:.6f} V reads an unknown code")
        elif code != ideal:
            notes.append(f"ramp: {level:.6f} V reads {code}, the ideal transfer {ideal}")
    for level, expected in ENDS.items():
        code = codes[levels.index(level)]
        if code != expected:
            notes.append(f"ramp: {level:.2f} V, beyond or at an end of the range, reads {code}, not {expected}")
    missing = sorted(set(range(converter.FULL_SCALE)) - set(codes))
    if missing:
        notes.append(f"ramp: {len(missing)} codes never read, the first {missing[0]}")
    return notes, len(levels) + len(ENDS) + 1


#---------------------------------------- output of the benches
def parse(text, names):
    """{name: Section} of a bench's output, which must hold each of names once and end in 'done'."""
    sections, current, done = {}, None, False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if done:
            raise BenchError(f"line {number} follows 'done': {line!r}")
        if match := SECTION.match(line):
            name = match.group(1)
            if current is not None:
                raise BenchError(f"line {number}: section {name} opens inside {current.name}")
            if name not in names or name in sections:
                raise BenchError(f"line {number}: section {name} is unexpected or repeated")
            current = sections[name] = Section(name)
        elif line == "done":
            if current is not None:
                raise BenchError(f"line {number}: 'done' inside section {current.name}")
            done = True
        elif current is None:
            raise BenchError(f"line {number} lies outside any section: {line!r}")
        elif match := FAIL.match(line):
            _own(match, current, number)
            current.fails.append(match.group(2))
        elif match := UNKNOWN.match(line):
            _own(match, current, number)
            current.unknowns.append((match.group(2), int(match.group(3))))
        elif match := CODE.match(line):
            if int(match.group(1)) != len(current.codes):
                raise BenchError(f"line {number}: code {match.group(1)} out of order")
            current.codes.append(None if match.group(2) == "x" else int(match.group(2)))
        elif match := END.match(line):
            _own(match, current, number)
            current.conversions, current.checks, current.failures, current.unknown, current.valid = map(int, match.groups()[1:])
            _consistent(current)
            current = None
        else:
            raise BenchError(f"line {number} is not bench output: {line!r}")
    if current is not None:
        raise BenchError(f"section {current.name} has no end line")
    if missing := [name for name in names if name not in sections]:
        raise BenchError(f"no section {', '.join(missing)} in the bench's output")
    if not done:
        raise BenchError("the bench stopped before 'done'")
    return sections


def _own(match, current, number):
    if match.group(1) != current.name:
        raise BenchError(f"line {number} names section {match.group(1)} inside {current.name}")


def _consistent(section):
    if len(section.fails) != section.failures:
        raise BenchError(f"section {section.name} counts {section.failures} failures and printed {len(section.fails)}")
    if sum(count for _, count in section.unknowns) != section.unknown:
        raise BenchError(f"section {section.name} counts {section.unknown} unknown bits and printed "
                         f"{sum(count for _, count in section.unknowns)}")
    if section.checks == 0:
        raise BenchError(f"section {section.name} ran no checks")


#---------------------------------------- Icarus runs
def work_folder():
    """$SIGNOFF_DIR under the sign-off tool, else build/logic_bench."""
    folder = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ngspice.ROOT / "build" / "logic_bench"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def compile_bench(folder, sources, top):
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image), *(str(ngspice.ROOT / path) for path in sources)]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.exists():
        raise BenchError(f"iverilog failed on {top}: {result.stderr.strip() or result.stdout.strip()}")
    return image


def run_benches(folder, runs):
    """{name: stdout} of (name, image, plusargs) runs, two at a time."""
    processes = {}
    for name, image, plusargs in runs:
        with open(folder / f"{name}.log", "w") as out, open(folder / f"{name}.err", "w") as err:
            processes[name] = subprocess.Popen(["vvp", "-n", str(image), *plusargs], stdout=out, stderr=err, cwd=folder)
    for name, process in processes.items():
        if process.wait() != 0:
            raise BenchError(f"vvp {name} exited with {process.returncode}; see {folder / name}.log and .err")
    return {name: (folder / f"{name}.log").read_text() for name in processes}


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the PATH")
    folder = work_folder()
    start = resource.getrusage(resource.RUSAGE_CHILDREN)

    # ramp inputs on an ideal stage
    levels = ramp_levels()
    (folder / "ramp.levels").write_text("".join(f"{level:.9f}\n" for level in levels))
    params = model.ideal_params()
    (folder / "ramp.params").write_text("".join(f"{key} {value:.9g}\n" for key, value in params.items()))

    logic_image = compile_bench(folder, LOGIC_SOURCES, "revramp_logic_tb")
    ramp_image = compile_bench(folder, RAMP_SOURCES, "revramp_ramp_tb")
    outputs = run_benches(folder, [
        ("logic", logic_image, []),
        ("ramp", ramp_image, [f"+levels={folder / 'ramp.levels'}", f"+params={folder / 'ramp.params'}"]),
    ])
    sections = parse(outputs["logic"], LOGIC_SECTIONS)
    sections.update(parse(outputs["ramp"], RAMP_SECTIONS))

    # every section ran in full
    if sections["patterns"].conversions != PATTERNS:
        raise BenchError(f"{sections['patterns'].conversions} pattern conversions, not {PATTERNS}")
    if sections["ramp"].conversions != len(levels):
        raise BenchError(f"{sections['ramp'].conversions} ramp conversions for {len(levels)} levels")

    notes, ramp_checks = ramp_notes(levels, sections["ramp"].codes)
    failed = [f"{name}: {message}" for name, section in sections.items() for message in section.fails] + notes
    unknown = [f"{name}: {message}" for name, section in sections.items() for message, _ in section.unknowns]
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime - start.ru_utime - start.ru_stime

    print(f"ramp_levels = {len(levels)}")
    print(f"conversions = {sum(section.conversions for section in sections.values())}")
    print(f"checks = {sum(section.checks for section in sections.values()) + ramp_checks}")
    print(f"failures = {len(failed)}")
    print(f"unknown_outputs = {sum(section.unknown for section in sections.values())}")
    for line in unknown[:NOTES]:
        print(f"note: unknown under reset, {line}")
    for line in failed[:NOTES]:
        print(f"note: failed, {line}")
    (folder / "failures.txt").write_text("".join(f"{line}\n" for line in failed))
    if len(failed) > NOTES:
        print(f"note: {len(failed) - NOTES} more failed checks are listed in {folder / 'failures.txt'}")
    print(f"cpu_min = {cpu / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
