#-------------------------------------------------------------------------------
# plots.py  datasheet curves from the outputs of named runs
#-------------------------------------------------------------------------------
"""Writes the datasheet's curves as small PNG files under doc/.

    python3 doc/plots.py --run "CI run at commit abc1234" \\
        --sweep build/studies/sweep_tt/spec/sweep/tt ... \\
        --residue RUN/spec/residue/tt --spectrum RUN/spec/model/ff_hot

Every plot names the run given with --run in its title.
"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot
import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from revramp import converter, model, spectrum  # noqa: E402

DOC = Path(__file__).resolve().parent
SIZE = (6.0, 3.4)
DPI = 100
VALUE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


class PlotError(Exception):
    pass


def printed(path):
    """{name: value} of the 'name = number' lines of a bench's log."""
    text = Path(path).read_text(errors="replace")
    found = {name.lower(): float(value) for name, value in VALUE.findall(text)}
    if not found:
        raise PlotError(f"{path}: no printed figures")
    return found


def save(figure, name, run):
    figure.axes[0].set_title(f"{figure.axes[0].get_title()} ({run})", fontsize=8)
    figure.tight_layout()
    path = DOC / name
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)
    print(f"wrote {path.relative_to(DOC.parent)}")


#---------------------------------------- code error against input
def sweep_curve(folder):
    """Corner name, levels and errors of one sweep run folder."""
    values = printed(Path(folder) / "command.log")
    count = len([name for name in values if re.fullmatch(r"level\d+_v", name)])
    if count < 2:
        raise PlotError(f"{folder}: fewer than two swept levels")
    levels = numpy.array([values[f"level{index:03d}_v"] for index in range(count)])
    errors = numpy.array([values[f"level{index:03d}_error_lsb"] for index in range(count)])
    return Path(folder).name, levels, errors, int(values["trim_code"])


def plot_sweep(folders, run):
    figure, axes = pyplot.subplots(figsize=SIZE)
    for folder in folders:
        corner, levels, errors, code = sweep_curve(folder)
        axes.plot(levels, errors, marker="o", markersize=3, label=f"{corner}, trim code {code}")
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("VIN (V)")
    axes.set_ylabel("code error (LSB)")
    axes.set_title("Code error after trim")
    axes.legend(fontsize=7)
    save(figure, "code_error.png", run)


#---------------------------------------- residue and its line
def residue_points(folder):
    """VIN and residue of every d = 0 cycle of set A in a residue run folder."""
    points = []
    for deck in sorted(Path(folder).glob("setA_d+0_*.sp")):
        title = deck.read_text(errors="replace").splitlines()[0]
        match = re.search(r"VIN ([-0-9.]+) V", title)
        if not match:
            raise PlotError(f"{deck}: no VIN in the title line")
        points.append((float(match.group(1)), printed(deck.with_suffix(".log"))["residue"]))
    if len(points) < 3:
        raise PlotError(f"{folder}: fewer than three d = 0 cycles of set A")
    return numpy.array(sorted(points))


def plot_residue(folder, run):
    points = residue_points(folder)
    slope, intercept = numpy.polyfit(points[:, 0], points[:, 1], 1)
    deviation = points[:, 1] - (slope * points[:, 0] + intercept)
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.3), sharex=True,
                                             gridspec_kw={"height_ratios": [2, 1]})
    upper.plot(points[:, 0], points[:, 1], "o", markersize=4, label="VO at S, set A, d = 0")
    upper.plot(points[:, 0], slope * points[:, 0] + intercept, linewidth=0.8,
               label=f"best-fit line, gain {slope:.4f}")
    upper.set_ylabel("VO (V)")
    upper.set_title(f"Residue, {Path(folder).name}")
    upper.legend(fontsize=7)
    lower.plot(points[:, 0], deviation * 1e3, marker="o", markersize=3)
    lower.axhline(0, color="grey", linewidth=0.5)
    lower.set_xlabel("VIN (V)")
    lower.set_ylabel("from line (mV)")
    save(figure, "residue.png", run)


#---------------------------------------- model spectrum
def plot_spectrum(folder, run):
    path = Path(folder) / "sine.codes"
    codes = numpy.asarray(spectrum.read_codes(path.read_text(), model.SINE_COUNT), dtype=float)
    figures = spectrum.measure(codes, model.SINE_CYCLES)
    power = numpy.abs(numpy.fft.rfft(codes - codes.mean())) ** 2
    power /= power.max()
    bins = numpy.arange(len(power)) / len(codes) * 500.0
    figure, axes = pyplot.subplots(figsize=SIZE)
    axes.plot(bins, 10 * numpy.log10(numpy.maximum(power, 1e-16)), linewidth=0.6)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dB below the tone)")
    axes.set_ylim(-130, 5)
    axes.set_title(f"Model spectrum, {Path(folder).name}, SNDR {figures.sndr_db:.2f} dB, "
                   f"SFDR {figures.sfdr_db:.2f} dB")
    save(figure, "spectrum.png", run)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/plots.py")
    parser.add_argument("--run", required=True, help="the run that made the outputs, named in every title")
    parser.add_argument("--sweep", nargs="+", help="sweep run folders, one a corner")
    parser.add_argument("--residue", help="a residue run folder")
    parser.add_argument("--spectrum", help="a model run folder")
    args = parser.parse_args(argv)
    if not (args.sweep or args.residue or args.spectrum):
        parser.error("name at least one run folder")
    if args.sweep:
        plot_sweep(args.sweep, args.run)
    if args.residue:
        plot_residue(args.residue, args.run)
    if args.spectrum:
        plot_spectrum(args.spectrum, args.run)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, KeyError, PlotError, spectrum.RecordError, spectrum.SpectrumError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
