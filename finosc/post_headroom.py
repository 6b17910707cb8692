# ---------------------------------------------------------------------------
# post_headroom.py       least drain-source voltage of every tail
# ---------------------------------------------------------------------------
import dataclasses

import numpy

from finosc import report, tone, wavefile

SUPPLY = "v(vdd)"
CODES  = (0, 55, 127)
RANGES = (1, 0)


@dataclasses.dataclass(frozen=True)
class Tail:
    block:  str
    device: str
    drain:  str
    source: str = ""
    ranges: tuple = RANGES

    def columns(self):
        return [name for name in (self.drain, self.source) if name]

    def voltage(self, table):
        """Drain-source voltage across the tail from the columns of a table, sign taken for its type."""
        drain = numpy.asarray(table[self.drain], float)
        return drain - numpy.asarray(table[self.source], float) if self.source else drain


def nfet(block, device, node, ranges=RANGES):
    return Tail(block, device, f"v({node})", "", ranges)


def pfet(block, device, node):
    return Tail(block, device, SUPPLY, f"v({node})")


def between(block, device, drain, source):
    return Tail(block, device, f"v({drain})", f"v({source})")


# ---------------------------------------------------------------------------
# Tails of the IP
# ---------------------------------------------------------------------------
# Segments 1 to 15 are open on the low range, so their tail nodes float
# there and are left out of that range. The DAC entries are its unit arrays
# and output cascodes, and the source switches below the units drop
# microvolts, so the array nodes stand for the unit drains.

BLOCKS = {
    "gm1":    "gm1 transconductor",
    "gm2":    "gm2 segment",
    "buf1":   "core buffer of DIBA1",
    "buf2":   "core buffer of DIBA2",
    "bufo":   "output buffer",
    "vcmbuf": "vcm buffer",
    "dac":    "trim DAC",
    "agc":    "amplitude loop",
}

BUFFERS = {"buf1": "xdut.xdiba1.xbuf", "buf2": "xdut.xdiba2.xbuf", "bufo": "xdut.xbufo"}

TAILS = tuple(
    [nfet("gm1", "xtailp", "xdut.xdiba1.xgm.sp"),
     nfet("gm1", "xtailn", "xdut.xdiba1.xgm.sn"),
     nfet("gm2", "xt0", "xdut.t0")]
    + [nfet("gm2", f"xt{k}", f"xdut.t{k}", ranges=(1,)) for k in range(1, 16)]
    + [nfet(block, f"xtail{side}", f"{path}.source{side}") for block, path in BUFFERS.items() for side in "zvqw"]
    + [nfet("vcmbuf", "xtail", "xdut.xvcm.tail"),
       nfet("dac", "xu1d", "xdut.xdac.diode1"),
       nfet("dac", "xu1f", "xdut.xdac.sum1"),
       between("dac", "xcas1d", "xdut.xdac.gate1", "xdut.xdac.diode1"),
       between("dac", "xcas1o", "xdut.xdac.ref2", "xdut.xdac.sum1"),
       pfet("dac", "xu2d", "xdut.xdac.diode2"),
       pfet("dac", "xu2f", "xdut.xdac.sum2"),
       between("dac", "xcas2o", "xdut.xdac.sum2", "xdut.xdac.tailref"),
       nfet("agc", "xctail", "xdut.xagc.ctail"),
       pfet("agc", "xeatail", "xdut.xagc.eatail"),
       pfet("agc", "xfatail", "xdut.xagc.fatail"),
       nfet("agc", "xcliptail", "xdut.xagc.cliptail"),
       nfet("agc", "xcliplt", "xdut.xagc.clipltl")]
)


def columns(tails=TAILS):
    """Every column that the deck must write, the supply first."""
    names = [SUPPLY]
    for tail in tails:
        names += [name for name in tail.columns() if name not in names]
    return names


# ---------------------------------------------------------------------------
# Least tail
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Reading:
    value: float
    tail:  Tail
    where: str


def readings(table, rng, where, tails=TAILS, inside=None):
    """Least drain-source voltage of each tail that carries current on the range, over the rows kept."""
    found = []
    for tail in tails:
        if rng not in tail.ranges:
            continue
        voltage = numpy.atleast_1d(tail.voltage(table))
        if inside is not None:
            voltage = voltage[inside]
        if voltage.size == 0:
            raise wavefile.WaveformError(f"no samples of {tail.device} in {tail.block} at {where}")
        found.append(Reading(float(voltage.min()), tail, where))
    if not found:
        raise wavefile.WaveformError(f"no tail carries current at {where}")
    return found


def lowest(found, block=None):
    kept = [reading for reading in found if block is None or reading.tail.block == block]
    if not kept:
        raise wavefile.WaveformError(f"no reading for block {block}")
    return min(kept, key=lambda reading: reading.value)


def range_name(rng):
    return "high range" if rng == 1 else "low range"


def rest(folder, tails=TAILS):
    found = []
    for code in CODES:
        for rng in RANGES:
            table = wavefile.point(folder / f"op_code{code}_range{rng}.dat", columns(tails))
            found += readings(table, rng, f"code {code}, {range_name(rng)}, rest", tails)
    return found


def trough(folder, rng, stop, start, tails=TAILS):
    table = wavefile.read(folder / f"tone_range{rng}.dat", ["time", "v(out)"] + columns(tails), until=stop)
    tone.analyse(table["time"], table["v(out)"], start, stop)
    inside = (table["time"] >= start) & (table["time"] <= stop)
    return readings(table, rng, f"code 127, {range_name(rng)}, trough of the settled tone", tails, inside)


def main():
    folder = report.folder()
    try:
        at_rest = rest(folder)
        high = trough(folder, 1, report.HIGH_STOP, report.HIGH_FROM)
        low = trough(folder, 0, report.LOW_STOP, report.LOW_FROM)
        found = at_rest + high + low
        blocks = {block: lowest(found, block) for block in BLOCKS}
    except (wavefile.WaveformError, tone.ToneError) as error:
        report.fail(f"headroom: {error}")

    worst = lowest(found)
    print(f"least tail: {worst.tail.device} of the {BLOCKS[worst.tail.block]}, "
          f"{1e3 * worst.value:.1f} mV at {worst.where}")
    report.emit("rest_min_mv",    1e3 * lowest(at_rest).value)
    report.emit("trough_high_mv", 1e3 * lowest(high).value)
    report.emit("trough_low_mv",  1e3 * lowest(low).value)
    for block, reading in blocks.items():
        report.emit(f"{block}_min_mv", 1e3 * reading.value)
    report.emit("tail_min_mv",    1e3 * worst.value)


if __name__ == "__main__":
    main()
