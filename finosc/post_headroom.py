# ---------------------------------------------------------------------------
# post_headroom.py       least transconductor tail voltage
# ---------------------------------------------------------------------------
from finosc import report, tone, wavefile

GM1_TAILS = ["v(xdut.xdiba1.xgm.sp)", "v(xdut.xdiba1.xgm.sn)"]
SEGMENTS  = [f"v(xdut.t{k})" for k in range(16)]


def tails(rng):
    """Tails that carry current: every segment on the high range, segment 0 on the low."""
    return GM1_TAILS + (SEGMENTS if rng == 1 else SEGMENTS[:1])


def rest(folder):
    least = {}
    for code in (0, 55, 127):
        for rng in (1, 0):
            names = tails(rng)
            values = wavefile.point(folder / f"op_code{code}_range{rng}.dat", names)
            least[code, rng] = min(values.values())
    return least


def trough(folder, rng, stop, start):
    names = tails(rng)
    table = wavefile.read(folder / f"tone_range{rng}.dat", ["time", "v(out)"] + names, until=stop)
    tone.analyse(table["time"], table["v(out)"], start, stop)
    inside = (table["time"] >= start) & (table["time"] <= stop)
    return min(float(table[name][inside].min()) for name in names)


def main():
    folder = report.folder()
    try:
        at_rest = rest(folder)
        high = trough(folder, 1, report.HIGH_STOP, report.HIGH_FROM)
        low = trough(folder, 0, report.LOW_STOP, report.LOW_FROM)
    except (wavefile.WaveformError, tone.ToneError) as error:
        report.fail(f"headroom: {error}")

    report.emit("rest_min_mv",        min(at_rest.values()) * 1e3)
    report.emit("trough_high_mv",     high * 1e3)
    report.emit("trough_low_mv",      low * 1e3)
    report.emit("tail_min_mv",        min(min(at_rest.values()), high, low) * 1e3)


if __name__ == "__main__":
    main()
