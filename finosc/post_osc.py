# ---------------------------------------------------------------------------
# post_osc.py            figures of the osc bench
# ---------------------------------------------------------------------------
from finosc import report, tone, wavefile


def main():
    try:
        wave = wavefile.read(report.folder() / "osc.dat", ["time", "v(out)"], until=report.HIGH_STOP)
        settled = tone.analyse(wave["time"], wave["v(out)"], report.HIGH_FROM, report.HIGH_STOP)
        startup = tone.startup_time(wave["time"], wave["v(out)"], report.ENABLE, settled.amplitude)
    except (wavefile.WaveformError, tone.ToneError) as error:
        report.fail(f"osc: {error}")

    report.emit("freq_mhz",       settled.frequency * 1e-6)
    report.emit("amp_mv",         settled.amplitude * 1e3)
    report.emit("thd_pct",        settled.thd * 100)
    report.emit("hd2_pct",        settled.harmonic_pct(2))
    report.emit("hd3_pct",        settled.harmonic_pct(3))
    report.emit("startup_us",     startup * 1e6)
    report.emit("env_ripple_pct", settled.ripple * 100)
    report.emit("out_dc_mv",      settled.offset * 1e3)


if __name__ == "__main__":
    main()
