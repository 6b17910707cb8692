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

    def low(self, code, temp):
        tone_low, wave = self.run(code, temp, 0, report.LOW_STOP, report.LOW_FROM)
        startup = tone.startup_time(wave["time"], wave["v(out)"], report.ENABLE, tone_low.amplitude)
        return tone_low, startup


# ---------------------------------------------------------------------------
# Worst of the checked temperatures
# ---------------------------------------------------------------------------

def farthest(values, centre):
    """The value farthest from centre, for a row with limits on both sides."""
    return max(values, key=lambda value: abs(value - centre))


def largest(values):
    """The largest value, for a row with an upper limit only."""
    return max(values)


def checked_temperatures(corner_temp):
    """27 C, where the code is recorded, and the corner's own temperature."""
    return sorted({TRIM_TEMP, corner_temp})


def main():
    folder  = report.folder()
    runner  = Runner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    temps   = checked_temperatures(float(os.environ.get("SIGNOFF_TEMP", TRIM_TEMP)))

    # The trimmed figures are judged at 27 C and at the corner's own
    # temperature, because a code recorded hot can squeg cold and the
    # reverse.
    try:
        found = search(runner.frequency)
        extremes = {temp: runner.frequency(found.code, temp) for temp in EXTREMES}
        for temp in temps:
            runner.frequency(found.code, temp)
        high = {temp: runner.tones[found.code, temp] for temp in temps}
        low = {temp: runner.low(found.code, temp) for temp in temps}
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

    ratios = [low[temp][0].frequency / high[temp].frequency for temp in temps]
    report.emit("amp_trim_mv",         farthest([high[temp].amplitude * 1e3 for temp in temps], 100))
    report.emit("thd_trim_pct",        largest([high[temp].thd * 100 for temp in temps]))
    report.emit("ratio_trim",          farthest(ratios, 0.25))
    report.emit("amp_low_trim_mv",     farthest([low[temp][0].amplitude * 1e3 for temp in temps], 100))
    report.emit("thd_low_trim_pct",    largest([low[temp][0].thd * 100 for temp in temps]))
    report.emit("startup_low_trim_us", largest([low[temp][1] * 1e6 for temp in temps]))

    # per temperature, for the record
    for temp in temps:
        label = "27" if temp == TRIM_TEMP else "corner"
        report.emit(f"amp_trim_{label}_mv",     high[temp].amplitude * 1e3)
        report.emit(f"amp_low_trim_{label}_mv", low[temp][0].amplitude * 1e3)
        report.emit(f"thd_low_trim_{label}_pct", low[temp][0].thd * 100)
        report.emit(f"ratio_trim_{label}",      low[temp][0].frequency / high[temp].frequency)


if __name__ == "__main__":
    main()
