#-------------------------------------------------------------------------------
# powerup.py  first conversion after a held reset, bootstraps empty
#-------------------------------------------------------------------------------
"""The powerup bench: the first sample after power-up.

Every bootstrap capacitor of the macro starts empty, as after power-up or after
a reset long enough for its charge to leak away. RST_N is then held low with
the clock stopped, and the first conversion of an input near the top of the
range starts. The run ends just after the sampling edge, because the sample
decides the code, and VO against VIN there is the figure. The deck is the
convert bench's own, with its reset and everything after it moved later.
"""

import sys

from . import convert, converter, ngspice

# A sample taken high at VREFP still reads 1023, only 1 LSB from its ideal code,
# so the input lies about 10 LSB below VREFP.
LEVEL = 1.39
HOLD = 3000.0                                               # ns, RST_N low
FIRST_EDGE = convert.FIRST_EDGE + HOLD
SAMPLE = FIRST_EDGE + 1.5 * convert.PERIOD                  # falling edge of cycle 0
STOP = SAMPLE + 2.0

# bootstrap capacitors: (instance path, prefix of its nodes, node its bottom plate follows)
BOOTSTRAPS = [("xadc.xstage.xsw", "in", "vin")]
BOOTSTRAPS += [(f"xadc.xstage.{cap_set}", prefix, source)
               for cap_set in ("xseta", "xsetb")
               for prefix, source in (("sum", "vrefn"), ("sumd", "vrefn"), ("xcon", "vrefn"),
                                      ("xconb", "vrefn"), ("dz", "vcm"), ("tov", "vcm"))]
SOURCE_LEVELS = {"vin": LEVEL, "vrefn": converter.VREFN, "vcm": converter.VCM}

INPUT_SWITCH = "xadc.xstage.xsw"
VO = "xadc.xstage.vo"
FIGURES = ["boot_top", "boot_bottom", "vo_sample", "vin_sample"]


def empty_bootstraps():
    """Initial conditions: both plates and the gate of every bootstrap at one level.

    INSW is set to its reset level for the operating point as well. The
    sequencer's outputs still stay unknown for the first nanosecond, until RST_N
    reaches it, and the input bootstrap takes up part of a charge then, which
    boot_v shows at the sample.
    """
    lines = ["*---------------------------------------- bootstraps empty, INSW at reset"]
    for path, prefix, source in BOOTSTRAPS:
        level = SOURCE_LEVELS[source]
        nodes = " ".join(f"v({path}.{prefix}_{node})={level:.4f}" for node in ("top", "bot", "gate"))
        lines.append(f".ic {nodes}")
    lines.append(f".ic v(xadc.xstage.insw)={ngspice.corner()[1]} v(xadc.xstage.xsw.insw_bar)=0")
    return "\n".join(lines) + "\n"


def sample_measures():
    """Input-switch bootstrap and stage output at the sampling instant."""
    top, bottom = f"{INPUT_SWITCH}.in_top", f"{INPUT_SWITCH}.in_bot"
    at = f"at={SAMPLE - 1:.3f}n"
    return f"""*---------------------------------------- sample
.save v({top}) v({bottom}) v({VO}) v(vin)
.meas tran boot_top find v({top}) {at}
.meas tran boot_bottom find v({bottom}) {at}
.meas tran vo_sample find v({VO}) {at}
.meas tran vin_sample find v(vin) {at}
"""


def moved(deck, old, new, count=1):
    """deck with old replaced by new, where old occurs exactly count times."""
    if deck.count(old) != count:
        raise ngspice.SimulationError(f"the conversion deck holds '{old}' {deck.count(old)} times, not {count}")
    return deck.replace(old, new)


def powerup_deck(trim_code):
    """The conversion deck with RST_N held low for HOLD before the first clock edge, up to the sample."""
    deck = convert.conversion_deck(LEVEL, trim_code, extra=empty_bootstraps() + sample_measures())
    deck = "\n".join(line for line in deck.splitlines()
                     if not line.startswith((".meas tran valid_rise", ".meas tran code"))) + "\n"

    # RST_N falls at once, because the sequencer's outputs stay unknown until it does
    deck = moved(deck, "pwl(0 {vdd} 2n {vdd} 2.2n 0 12n 0 12.2n {vdd})",
                 f"pwl(0 {{vdd}} 0.2n {{vdd}} 0.4n 0 {HOLD + 12:.1f}n 0 {HOLD + 12.2:.1f}n {{vdd}})")
    deck = moved(deck, f"pulse(0 {{vdd}} {convert.FIRST_EDGE}n", f"pulse(0 {{vdd}} {FIRST_EDGE}n")
    deck = moved(deck, f".tran 0.5n {convert.STOP:.3f}n", f".tran 0.5n {STOP:.3f}n")
    return deck


def main():
    folder = ngspice.work_folder("powerup")

    # the trim code does not reach the sample, so the untrimmed code serves
    values, seconds = ngspice.run(powerup_deck(convert.UNTRIMMED), folder, "powerup", ["vdd_level", *FIGURES])
    error = values["vo_sample"] - values["vin_sample"]

    print(f"boot_v = {values['boot_top'] - values['boot_bottom']:.4f}")
    print(f"sample_offset_mv = {error * 1e3:.3f}")
    print(f"sample_error_mv = {abs(error) * 1e3:.3f}")
    print(f"cpu_s_powerup = {seconds:.1f}")
    print(f"cpu_min = {seconds / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ngspice.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
