# ---------------------------------------------------------------------------
# trim.py                trim search on the transistor circuit
# ---------------------------------------------------------------------------
import dataclasses
import os
import pathlib
import re
import subprocess
import sys

from finosc import report, tone, wavefile

TARGET    = 1.0e6
FIRST     = 0
LAST      = 127
TRIM_TEMP = 27
EXTREMES  = (-40, 85)

SEARCH_STOP = report.HIGH_STOP
SEARCH_FROM = report.HIGH_FROM


class TrimRangeError(Exception):
    """The target frequency lies beyond the first or the last code."""


@dataclasses.dataclass
class Search:
    code:      int
    frequency: float
    measured:  dict

    @property
    def error_pct(self):
        return 100 * (self.frequency / TARGET - 1)


# ---------------------------------------------------------------------------
# Search
# ---------------------------------------------------------------------------

def search(measure, target=TARGET, first=FIRST, last=LAST):
    """Code whose frequency lies nearest the target, for f rising with code.

    Bisection brackets the target between adjacent codes, then the codes next
    to the bracket are tried too, so one non-monotonic step near the target
    still finds the nearest code.  The end codes are measured first, and a
    target outside their span raises TrimRangeError.
    """
    measured = {}

    def frequency(code):
        if code not in measured:
            measured[code] = measure(code)
        return measured[code]

    if target < frequency(first):
        raise TrimRangeError(f"code {first} already gives {frequency(first) / 1e6:.4f} MHz, above the target")
    if target > frequency(last):
        raise TrimRangeError(f"code {last} gives only {frequency(last) / 1e6:.4f} MHz, below the target")

    low, high = first, last
    while high - low > 1:
        middle = (low + high) // 2
        if frequency(middle) < target:
            low = middle
        else:
            high = middle

    best = min((low, high), key=lambda code: abs(frequency(code) - target))
    for neighbour in (best - 1, best + 1):
        if first <= neighbour <= last:
            frequency(neighbour)
    best = min(measured, key=lambda code: (abs(measured[code] - target), code))
    return Search(best, measured[best], measured)


# ---------------------------------------------------------------------------
# Transistor runs
# ---------------------------------------------------------------------------

class Runner:
    def __init__(self, folder, header, netlist):
        self.folder  = pathlib.Path(folder)
        self.header  = header
        self.netlist = netlist
        self.count   = 0
        self.tones   = {}

    def run(self, code, temp, rng, stop, frm):
        self.count += 1
        stem = f"run{self.count:02d}_code{code}_t{temp}_r{rng}"
        deck = self.folder / f"{stem}.sp"
        data = self.folder / f"{stem}.dat"
        deck.write_text("\n".join([
            f"* finosc trim run, code {code}, {temp} C, range {rng}",
            f".include \"{self.header}\"",
            f".include \"{self.netlist}\"",
            f".param code = {code}",
            f".param rng  = {rng}",
            f".param ten  = {report.ENABLE}",
            ".param hold = 0",
            ".param tsw  = 1",
            ".param awake = 0",
            ".include benches/harness.sp",
            f".temp {temp}",
            ".control",
            "save v(out)",
            f"tran 5n {stop} 0 5n",
            "set wr_singlescale",
            "set wr_vecnames",
            f"wrdata {data.name} v(out)",
            ".endc",
            ".end",
            ""]))
        log = self.folder / f"{stem}.log"
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        log.write_text(done.stdout + done.stderr)
        faults = [line for line in done.stdout.splitlines()
                  if re.search(r"^\s*(Error|error:)|Timestep too small|simulation\(s\) aborted", line)]
        if done.returncode != 0 or faults:
            raise RuntimeError(f"ngspice failed in {stem}: {faults[:1] or done.returncode}")
        wave = wavefile.read(data, ["time", "v(out)"], until=stop)
        return tone.analyse(wave["time"], wave["v(out)"], frm, stop), wave

    def frequency(self, code, temp=TRIM_TEMP):
        if (code, temp) not in self.tones:
            self.tones[code, temp], _ = self.run(code, temp, 1, SEARCH_STOP, SEARCH_FROM)
        return self.tones[code, temp].frequency


def main():
    folder  = report.folder()
    runner  = Runner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])

    try:
        found = search(runner.frequency)
        high = runner.tones[found.code, TRIM_TEMP]
        extremes = {temp: runner.frequency(found.code, temp) for temp in EXTREMES}
        low, low_wave = runner.run(found.code, TRIM_TEMP, 0, report.LOW_STOP, report.LOW_FROM)
        low_startup = tone.startup_time(low_wave["time"], low_wave["v(out)"], report.ENABLE, low.amplitude)
    except TrimRangeError as error:
        report.fail(f"trim: the target lies beyond the trim range at this corner: {error}")
    except (wavefile.WaveformError, tone.ToneError, RuntimeError) as error:
        report.fail(f"trim: {error}")

    errors = {temp: 100 * (frequency / TARGET - 1) for temp, frequency in extremes.items()}
    drifts = {temp: 100 * (frequency / found.frequency - 1) for temp, frequency in extremes.items()}
    worst_error = max(errors.values(), key=abs)
    worst_drift = max(drifts.values(), key=abs)

    report.emit("code",              found.code)
    report.emit("err_27_pct",        found.error_pct)
    report.emit("err_temp_pct",      worst_error)
    report.emit("drift_pct",         worst_drift)
    report.emit("freq_cold_mhz",     extremes[-40] * 1e-6)
    report.emit("freq_hot_mhz",      extremes[85] * 1e-6)
    report.emit("runs",              runner.count)
    report.emit("amp_trim_mv",       high.amplitude * 1e3)
    report.emit("thd_trim_pct",      high.thd * 100)
    report.emit("ratio_trim",        low.frequency / high.frequency)
    report.emit("amp_low_trim_mv",   low.amplitude * 1e3)
    report.emit("thd_low_trim_pct",  low.thd * 100)
    report.emit("startup_low_trim_us", low_startup * 1e6)


if __name__ == "__main__":
    main()
