# ---------------------------------------------------------------------------
# post_range.py          figures of the range bench
# ---------------------------------------------------------------------------
from finosc import report, tone, wavefile


def main():
    folder = report.folder()
    try:
        high_wave = wavefile.read(folder / "range_high.dat", ["time", "v(out)"], until=report.HIGH_STOP)
        low_wave = wavefile.read(folder / "range_low.dat", ["time", "v(out)", "v(xdut.vcm)"], until=report.LOW_STOP)
        high = tone.analyse(high_wave["time"], high_wave["v(out)"], report.HIGH_FROM, report.HIGH_STOP)
        low = tone.analyse(low_wave["time"], low_wave["v(out)"], report.LOW_FROM, report.LOW_STOP)
        startup = tone.startup_time(low_wave["time"], low_wave["v(out)"], report.ENABLE, low.amplitude)
    except (wavefile.WaveformError, tone.ToneError) as error:
        report.fail(f"range: {error}")

    # vcm's harmonics at the low-range tone's own frequency
    inside = (low_wave["time"] >= report.LOW_FROM) & (low_wave["time"] <= report.LOW_STOP)
    grid, samples = tone.uniform(low_wave["time"][inside], low_wave["v(xdut.vcm)"][inside],
                                 report.LOW_FROM, report.LOW_STOP, 64, low.frequency)
    _, vcm_harmonics, _ = tone.fit(grid, samples, low.frequency)

    report.emit("ratio",           low.frequency / high.frequency)
    report.emit("freq_high_mhz",   high.frequency * 1e-6)
    report.emit("freq_low_mhz",    low.frequency * 1e-6)
    report.emit("amp_low_mv",      low.amplitude * 1e3)
    report.emit("thd_low_pct",     low.thd * 100)
    report.emit("hd2_low_pct",     low.harmonic_pct(2))
    report.emit("hd3_low_pct",     low.harmonic_pct(3))
    report.emit("startup_low_us",  startup * 1e6)
    report.emit("ripple_low_pct",  low.ripple * 100)
    report.emit("vcm_h1_mv",       vcm_harmonics[0] * 1e3)
    report.emit("vcm_h2_mv",       vcm_harmonics[1] * 1e3)
    report.emit("vcm_h3_mv",       vcm_harmonics[2] * 1e3)
    report.emit("out_h2_mv",       low.harmonics[1] * 1e3)
    report.emit("out_h3_mv",       low.harmonics[2] * 1e3)


if __name__ == "__main__":
    main()
