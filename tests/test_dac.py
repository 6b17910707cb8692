# ---------------------------------------------------------------------------
# test_dac.py            trim DAC steps and tail headroom
# ---------------------------------------------------------------------------
import pathlib

import numpy
import pytest

from finosc import post_dac, post_headroom, tone, wavefile

ROOT  = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_linear_curve_gives_its_slope():
    drive = numpy.linspace(0.85, 1.15, 301)
    assert post_dac.describing_gm(drive, 60e-6 * (drive - 1.0)) == pytest.approx(60e-6, rel=1e-4)


def test_cubic_compression_lowers_the_fundamental():
    drive = numpy.linspace(0.85, 1.15, 3001)
    offset = drive - 1.0
    # i = g (x - x^3 / (3 a^2)) has fundamental g A (1 - A^2 / (4 a^2)) at amplitude A
    slope, scale = 60e-6, 0.2
    current = slope * (offset - offset ** 3 / (3 * scale ** 2))
    expected = slope * (1 - 0.1 ** 2 / (4 * scale ** 2))
    assert post_dac.describing_gm(drive, current) == pytest.approx(expected, rel=1e-4)


def test_falling_slope_reads_as_its_size():
    drive = numpy.linspace(0.85, 1.15, 301)
    assert post_dac.describing_gm(drive, -30e-6 * (drive - 1.0)) == pytest.approx(30e-6, rel=1e-4)


def test_drive_short_of_the_sine_fails():
    drive = numpy.linspace(0.95, 1.15, 301)
    with pytest.raises(post_dac.TransferError, match="cover"):
        post_dac.describing_gm(drive, drive)


def test_drive_that_turns_back_fails():
    drive = numpy.concatenate([numpy.linspace(0.85, 1.15, 100), numpy.linspace(1.15, 0.85, 100)])
    with pytest.raises(post_dac.TransferError, match="rise"):
        post_dac.describing_gm(drive, drive)


@pytest.mark.parametrize("first, second", [(1.0, 1.01), (1.01, 1.0)])
def test_steps_follow_the_square_root(first, second):
    frequency, steps = post_dac.frequency_steps([first, second])
    assert steps[0] == pytest.approx(100 * (numpy.sqrt(second / first) - 1), rel=1e-9)
    assert frequency[1] / frequency[0] == pytest.approx(numpy.sqrt(second / first))


@pytest.mark.parametrize("steps, code", [([0.5, 0.7, 0.6], 1), ([0.7, 0.5, 0.6], 0), ([0.5, -0.9, 0.6], 1)])
def test_largest_step_names_its_code(steps, code):
    assert post_dac.largest_step(steps) == (code, pytest.approx(max(abs(x) for x in steps)))


def test_missing_gm_fails():
    with pytest.raises(post_dac.TransferError, match="not positive"):
        post_dac.frequency_steps([1e-5, 0.0, 2e-5])


# ---------------------------------------------------------------------------
# Tail headroom
# ---------------------------------------------------------------------------

def _rest_table(values):
    """Every tail at 0.8 V, then the values given."""
    table = {name: 0.8 for name in post_headroom.columns()}
    table.update({"v(vdd)": 1.8, "v(xdut.xagc.eatail)": 1.0, "v(xdut.xagc.fatail)": 1.0,
                  "v(xdut.xdac.diode2)": 1.0, "v(xdut.xdac.sum2)": 1.0, "v(xdut.xdac.tailref)": 0.2,
                  "v(xdut.xdac.gate1)": 1.6, "v(xdut.xdac.ref2)": 1.6})
    table.update(values)
    return table


def test_least_tail_is_found_with_its_value():
    table = _rest_table({"v(xdut.xdiba2.xbuf.sourcez)": 0.1585})
    worst = post_headroom.lowest(post_headroom.readings(table, 1, "rest"))
    assert worst.tail.block == "buf2"
    assert worst.tail.device == "xtailz"
    assert worst.value == pytest.approx(0.1585)


@pytest.mark.parametrize("first, second", [(0.20, 0.30), (0.30, 0.20)])
def test_least_of_two_tails_in_both_orders(first, second):
    table = _rest_table({"v(xdut.xdiba1.xgm.sp)": first, "v(xdut.xvcm.tail)": second})
    worst = post_headroom.lowest(post_headroom.readings(table, 1, "rest"))
    assert worst.value == pytest.approx(min(first, second))
    assert worst.tail.block == ("gm1" if first < second else "vcmbuf")


def test_pfet_tail_is_measured_from_the_supply():
    table = _rest_table({"v(xdut.xagc.eatail)": 1.65})
    worst = post_headroom.lowest(post_headroom.readings(table, 1, "rest"))
    assert worst.tail.device == "xeatail"
    assert worst.value == pytest.approx(0.15)


def test_cascode_is_measured_between_its_nodes():
    table = _rest_table({"v(xdut.xdac.ref2)": 0.60, "v(xdut.xdac.sum1)": 0.45})
    worst = post_headroom.lowest(post_headroom.readings(table, 1, "rest"))
    assert worst.tail.device == "xcas1o"
    assert worst.value == pytest.approx(0.15)


def test_open_segments_count_on_the_high_range_only():
    table = _rest_table({"v(xdut.t5)": 0.05})
    assert post_headroom.lowest(post_headroom.readings(table, 1, "rest")).tail.device == "xt5"
    assert post_headroom.lowest(post_headroom.readings(table, 0, "rest")).value == pytest.approx(0.8)


def test_missing_operating_point_fails(tmp_path):
    with pytest.raises(wavefile.WaveformError, match="no such"):
        post_headroom.rest(tmp_path)


def test_operating_point_without_a_tail_column_fails(tmp_path):
    for code in post_headroom.CODES:
        for rng in post_headroom.RANGES:
            (tmp_path / f"op_code{code}_range{rng}.dat").write_text((CASES / "op_point.dat").read_text())
    with pytest.raises(wavefile.WaveformError, match="no column"):
        post_headroom.rest(tmp_path)


def _tone_file(path, dip_inside, dip_outside):
    time = numpy.linspace(0, 20e-6, 4001)
    names = post_headroom.columns()
    table = {name: numpy.full(time.size, value) for name, value in _rest_table({}).items()}
    trough = table["v(xdut.xdiba1.xgm.sp)"]
    trough[:] = 0.4
    trough[numpy.argmin(abs(time - 15e-6))] = dip_inside
    trough[numpy.argmin(abs(time - 2e-6))] = dip_outside
    out = 1.0 + 0.1 * numpy.sin(2 * numpy.pi * 1e6 * time)
    header = ["time", "v(out)"] + names
    rows = [" ".join(f"{value:.9e}" for value in [t, o] + [table[name][i] for name in names])
            for i, (t, o) in enumerate(zip(time, out))]
    path.write_text(" ".join(header) + "\n" + "\n".join(rows) + "\n")


def test_trough_counts_only_the_settled_window(tmp_path):
    _tone_file(tmp_path / "tone_range1.dat", dip_inside=0.25, dip_outside=0.05)
    worst = post_headroom.lowest(post_headroom.trough(tmp_path, 1, 20e-6, 10e-6))
    assert worst.tail.device == "xtailp"
    assert worst.value == pytest.approx(0.25)


def test_trough_of_a_lost_tone_fails(tmp_path):
    _tone_file(tmp_path / "tone_range1.dat", dip_inside=0.25, dip_outside=0.05)
    text = (tmp_path / "tone_range1.dat").read_text().splitlines()
    header, rows = text[0], [line.split() for line in text[1:]]
    for row in rows:
        row[1] = "1.0"
    (tmp_path / "tone_range1.dat").write_text(header + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    with pytest.raises(tone.ToneError):
        post_headroom.trough(tmp_path, 1, 20e-6, 10e-6)


def test_deck_writes_every_tail_column():
    deck = (ROOT / "benches" / "headroom.sp").read_text()
    start = deck.index("set tails = (")
    listed = deck[start:deck.index(" )\n", start)].replace("\n+", " ")
    assert listed[listed.index("(") + 1:].split() == post_headroom.columns()


def _pair_tails(path):
    """Source nodes shared by two or more MOS of different gates and driven by a MOS drain."""
    devices = []
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split()
        if len(words) > 5 and words[0].lower().startswith("x") and "fet" in words[5]:
            devices.append(words[1:4])
    drains = {drain for drain, _, _ in devices}
    gates = {}
    for drain, gate, source in devices:
        gates.setdefault(source, set()).add(gate)
    return {node for node, seen in gates.items() if len(seen) > 1 and node in drains and node not in ("VDD", "VSS")}


@pytest.mark.parametrize("block, path", [("finosc_agc", "xdut.xagc"), ("finosc_vcmbuf", "xdut.xvcm")])
def test_every_pair_tail_of_a_block_is_read(block, path):
    # The amplitude loop's integrator node is shared by its clamp and range
    # switches rather than by a pair, so it carries no tail.
    listed = " ".join(post_headroom.columns())
    tails = _pair_tails(ROOT / "spice" / f"{block}.spice") - {"integ"}
    missing = sorted(node for node in tails if f"v({path}.{node.lower()})" not in listed)
    assert not missing, f"{block} has pair tails that the headroom bench does not read: {missing}"
