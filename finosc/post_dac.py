# ---------------------------------------------------------------------------
# post_dac.py            trim span and step from the gm2 transfer curves
# ---------------------------------------------------------------------------
import numpy

from finosc import report, wavefile

CODES     = 128
CENTRE    = 1.0
AMPLITUDE = 0.1
SAMPLES   = 4096


class TransferError(Exception):
    """A transfer curve that does not cover the sine or does not rise."""


def describing_gm(drive, current, centre=CENTRE, amplitude=AMPLITUDE):
    """Fundamental of the current under a sine drive, divided by its amplitude.

    The drive must cover the whole sine and rise through it, because the curve
    is read back by interpolation.
    """
    drive = numpy.asarray(drive, dtype=float)
    current = numpy.asarray(current, dtype=float)
    if drive.size < 16 or drive.size != current.size:
        raise TransferError("transfer curve has too few points")
    if numpy.any(numpy.diff(drive) <= 0):
        raise TransferError("drive does not rise through the curve")
    if drive[0] > centre - amplitude or drive[-1] < centre + amplitude:
        raise TransferError(f"drive {drive[0]:.4g} to {drive[-1]:.4g} V does not cover the sine")

    phase = numpy.linspace(0, 2 * numpy.pi, SAMPLES, endpoint=False)
    response = numpy.interp(centre + amplitude * numpy.sin(phase), drive, current)
    in_phase = 2 * numpy.mean(response * numpy.sin(phase))
    quadrature = 2 * numpy.mean(response * numpy.cos(phase))
    return numpy.hypot(in_phase, quadrature) / amplitude


def frequency_steps(gm):
    """Relative frequency at each code and the step to the next, with f following sqrt(gm2)."""
    gm = numpy.asarray(gm, dtype=float)
    if gm.size < 2 or numpy.any(~numpy.isfinite(gm)) or numpy.any(gm <= 0):
        raise TransferError("gm2 is missing or not positive at some code")
    frequency = numpy.sqrt(gm)
    return frequency, 100 * (frequency[1:] / frequency[:-1] - 1)


def largest_step(steps):
    """Code at which the largest step in size starts, and that step."""
    steps = numpy.asarray(steps, dtype=float)
    code = int(numpy.argmax(numpy.abs(steps)))
    return code, float(abs(steps[code]))


def main():
    gm = []
    for code in range(CODES):
        path = report.folder() / f"dac_code_{code}.dat"
        try:
            wave = wavefile.read(path, ["time", "v(inp)", "i(vz)"])
            gm.append(describing_gm(wave["v(inp)"], wave["i(vz)"]))
        except (wavefile.WaveformError, TransferError) as error:
            report.fail(f"dac: code {code}: {error}")

    try:
        frequency, steps = frequency_steps(gm)
    except TransferError as error:
        report.fail(f"dac: {error}")

    code, largest = largest_step(steps)
    report.emit("span_ratio",     frequency[-1] / frequency[0])
    report.emit("step_max_pct",   largest)
    report.emit("step_max_code",  code)
    report.emit("step_min_pct",   numpy.min(steps))
    report.emit("step_min_code",  int(numpy.argmin(steps)))
    report.emit("gm2_code0_us",   gm[0] * 1e6)
    report.emit("gm2_code55_us",  gm[55] * 1e6)
    report.emit("gm2_code127_us", gm[-1] * 1e6)


if __name__ == "__main__":
    main()
