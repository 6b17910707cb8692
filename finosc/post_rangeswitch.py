# ---------------------------------------------------------------------------
# post_rangeswitch.py    settling after a live range change
# ---------------------------------------------------------------------------
import numpy

from finosc import report, tone, wavefile

TIMES     = report.timing()
DOWN_STOP = TIMES["down_stop"]
UP_STOP   = TIMES["up_stop"]
SETTLED   = 50e-6


def release(wave):
    """Times at which HOLD rises and falls through mid-supply, once each."""
    high = wave["v(hold)"] > 0.5 * wave["v(hold)"].max()
    edges = numpy.nonzero(numpy.diff(high.astype(int)))[0]
    if len(edges) != 2 or not high[edges[0] + 1]:
        raise tone.ToneError(f"HOLD should pulse once, but changes {len(edges)} times")
    return wave["time"][edges[0] + 1], wave["time"][edges[1] + 1]


def direction(name, stop):
    wave = wavefile.read(report.folder() / name, ["time", "v(out)", "v(hold)"], until=stop)
    _, freed = release(wave)
    settled = tone.analyse(wave["time"], wave["v(out)"], stop - SETTLED, stop)
    settle = tone.startup_time(wave["time"], wave["v(out)"], freed, settled.amplitude)
    late_hold = (wave["time"] > freed - 0.5e-6) & (wave["time"] < freed)
    parked = numpy.abs(wave["v(out)"][late_hold] - settled.offset).max()
    return settle, parked, settled


def main():
    try:
        down_settle, down_parked, low = direction("switch_down.dat", DOWN_STOP)
        up_settle, up_parked, high = direction("switch_up.dat", UP_STOP)
    except (wavefile.WaveformError, tone.ToneError) as error:
        report.fail(f"rangeswitch: {error}")

    report.emit("settle_down_us",   down_settle * 1e6)
    report.emit("settle_up_us",     up_settle * 1e6)
    report.emit("amp_down_mv",      low.amplitude * 1e3)
    report.emit("amp_up_mv",        high.amplitude * 1e3)
    report.emit("hold_out_dev_mv",  max(down_parked, up_parked) * 1e3)


if __name__ == "__main__":
    main()
