# ---------------------------------------------------------------------------
# post_pushing.py        supply pushing from the pushing bench
# ---------------------------------------------------------------------------
from finosc import report, tone, wavefile

SUPPLY_LOW  = 1.62
SUPPLY_HIGH = 1.98


def frequency(name):
    wave = wavefile.read(report.folder() / name, ["time", "v(out)"], until=report.HIGH_STOP)
    return tone.analyse(wave["time"], wave["v(out)"], report.HIGH_FROM, report.HIGH_STOP).frequency


def pushing(low, high):
    """Frequency change per volt, in percent of the mean of both ends."""
    return (high - low) / ((high + low) / 2) / (SUPPLY_HIGH - SUPPLY_LOW) * 100


def main():
    try:
        low, high = frequency("pushing_low.dat"), frequency("pushing_high.dat")
    except (wavefile.WaveformError, tone.ToneError) as error:
        report.fail(f"pushing: {error}")

    report.emit("freq_low_mhz",      low * 1e-6)
    report.emit("freq_high_mhz",     high * 1e-6)
    report.emit("pushing_pct_per_v", pushing(low, high))


if __name__ == "__main__":
    main()
