# ---------------------------------------------------------------------------
# trim.py                trim search on the transistor circuit
# ---------------------------------------------------------------------------
import concurrent.futures
import dataclasses
import os
import pathlib
import re
import subprocess
import sys
import threading

from finosc import report, tone, wavefile

TARGET    = 1.0e6
FIRST     = 0
LAST      = 127
TRIM_TEMP = 27
EXTREMES  = (-40, 85)

SEARCH_STOP = report.HIGH_STOP
SEARCH_FROM = report.HIGH_FROM

# Time steps. The search needs only the frequency, which a 10 ns step gave
# within 0.03 % of the 5 ns run for a third less CPU (osc deck at tt). The
# recorded code is run again at 5 ns for its amplitude and THD, and the low
# range takes the range bench's 20 ns.
SEARCH_STEP = "10n"
EXACT_STEP  = "5n"
LOW_STEP    = "20n"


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

def search(measure, target=TARGET, first=FIRST, last=LAST, batch=None):
    """Code whose frequency lies nearest the target, for f rising with code.

    The squared DAC makes f nearly linear in code, so each step interpolates
    between the bracket's ends and measures the guess with both neighbours,
    side by side when batch is given.  The bracket keeps f(low) < target <=
    f(high) and shrinks every step, so one non-monotonic step near the target
    still ends at the nearest measured code.  The end codes are measured
    first, and a target outside their span raises TrimRangeError.
    """
    measured = {}

    def run(codes):
        fresh = [code for code in dict.fromkeys(codes) if first <= code <= last and code not in measured]
        if fresh:
            values = batch(fresh) if batch else [measure(code) for code in fresh]
            measured.update(zip(fresh, values))

    run([first, last])
    if target < measured[first]:
        raise TrimRangeError(f"code {first} already gives {measured[first] / 1e6:.4f} MHz, above the target")
    if target > measured[last]:
        raise TrimRangeError(f"code {last} gives only {measured[last] / 1e6:.4f} MHz, below the target")

    low, high = first, last
    while high - low > 1:
        share = (target - measured[low]) / (measured[high] - measured[low])
        guess = min(max(low + round(share * (high - low)), low + 1), high - 1)
        run([guess - 1, guess, guess + 1])

        inside = sorted(code for code in measured if low < code < high)
        above = [code for code in inside if measured[code] >= target]
        if above:
            high = above[0]
            below = [code for code in inside if code < high]
            low = below[-1] if below else low
        else:
            low = inside[-1]

    best = min((low, high), key=lambda code: abs(measured[code] - target))
    run([best - 1, best + 1])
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
        self.lock    = threading.Lock()

    def run(self, code, temp, rng, stop, frm, step):
        with self.lock:
            self.count += 1
            number = self.count
        stem = f"run{number:02d}_code{code}_t{temp}_r{rng}_{step}"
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
            f"tran {step} {stop} 0 {step}",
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
            self.tones[code, temp], _ = self.run(code, temp, 1, SEARCH_STOP, SEARCH_FROM, SEARCH_STEP)
        return self.tones[code, temp].frequency

    def timed(self, code, temp, rng, stop, frm, step):
        settled, wave = self.run(code, temp, rng, stop, frm, step)
        startup = tone.startup_time(wave["time"], wave["v(out)"], report.ENABLE, settled.amplitude)
        return settled, startup

    def high(self, code, temp):
        return self.timed(code, temp, 1, SEARCH_STOP, SEARCH_FROM, EXACT_STEP)

    def low(self, code, temp):
        return self.timed(code, temp, 0, report.LOW_STOP, report.LOW_FROM, LOW_STEP)


# ---------------------------------------------------------------------------
# Worst of the checked temperatures
# ---------------------------------------------------------------------------

def farthest(values, centre):
    """The value farthest from centre, for a row with limits on both sides."""
    return max(values, key=lambda value: abs(value - centre))


def largest(values):
    """The largest value, for a row with an upper limit only."""
    return max(values)


def together(calls):
    """Run (function, *arguments) calls side by side, results in order.

    The first error is raised once all have finished.
    """
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(calls)) as pool:
        futures = [pool.submit(call[0], *call[1:]) for call in calls]
        concurrent.futures.wait(futures)
    return [future.result() for future in futures]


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
        found = search(runner.frequency, batch=lambda codes: together([(runner.frequency, code) for code in codes]))
        frequency_runs = [(runner.frequency, found.code, temp) for temp in EXTREMES]
        high_runs      = [(runner.high, found.code, temp) for temp in temps]
        low_runs       = [(runner.low, found.code, temp) for temp in temps]
        results  = together(frequency_runs + high_runs + low_runs)
        extremes = dict(zip(EXTREMES, results[:len(EXTREMES)]))
        high     = dict(zip(temps, results[len(EXTREMES):len(EXTREMES) + len(temps)]))
        low      = dict(zip(temps, results[len(EXTREMES) + len(temps):]))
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

    ratios = [low[temp][0].frequency / high[temp][0].frequency for temp in temps]
    report.emit("amp_trim_mv",         farthest([high[temp][0].amplitude * 1e3 for temp in temps], 100))
    report.emit("thd_trim_pct",        largest([high[temp][0].thd * 100 for temp in temps]))
    report.emit("startup_trim_us",     largest([high[temp][1] * 1e6 for temp in temps]))
    report.emit("ratio_trim",          farthest(ratios, 0.25))
    report.emit("amp_low_trim_mv",     farthest([low[temp][0].amplitude * 1e3 for temp in temps], 100))
    report.emit("thd_low_trim_pct",    largest([low[temp][0].thd * 100 for temp in temps]))
    report.emit("startup_low_trim_us", largest([low[temp][1] * 1e6 for temp in temps]))

    # per temperature, for the record
    for temp in temps:
        label = "27" if temp == TRIM_TEMP else "corner"
        report.emit(f"amp_trim_{label}_mv",      high[temp][0].amplitude * 1e3)
        report.emit(f"startup_trim_{label}_us",  high[temp][1] * 1e6)
        report.emit(f"amp_low_trim_{label}_mv",  low[temp][0].amplitude * 1e3)
        report.emit(f"thd_low_trim_{label}_pct", low[temp][0].thd * 100)
        report.emit(f"ratio_trim_{label}",       low[temp][0].frequency / high[temp][0].frequency)


if __name__ == "__main__":
    main()
