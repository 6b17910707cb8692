#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# finosc_layout.py       drawn gm1, buf, dac and gm2 blocks
# ---------------------------------------------------------------------------

import argparse
import os
import subprocess
import sys
from datetime import datetime
from pathlib import Path

import gdstk

ROOT  = Path(__file__).resolve().parent.parent
CACHE = ROOT / "build" / "layout" / "cells"
OUT   = ROOT / "build" / "gds"
STAMP = datetime(2000, 1, 1)    # a fixed GDS date, so that a rebuild gives the same bytes

# ---------------------------------------------------------------------------
# Layers and rules
# ---------------------------------------------------------------------------

DIFF  = (65, 20)
POLY  = (66, 20)
LI    = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
VIA1  = (68, 44)
MET2  = (69, 20)
VIA2  = (69, 44)
MET3  = (70, 20)
VIA3  = (70, 44)
MET4  = (71, 20)
LABEL = {MET3: (70, 5), MET4: (71, 5)}

GRID        = 0.005
STUB        = 0.28    # met2 stub width, so that stubs clear at a 0.44 um source-drain pitch
STUB4       = 0.40    # met4 stub width from a MIM plate
TRACK       = 0.40    # met3 track width
TRACK_PITCH = 0.90
TRUNK       = 0.40    # met4 trunk width
TRUNK_PITCH = 1.00
MARGIN      = 0.80    # row edge to the nearest track
GAP         = 1.60    # between unlike devices in a row
POCKET      = 2.00    # deep n-well edge to the devices it holds
RING        = 0.40    # n-well ring outside the deep n-well
DNW_SPACE   = 6.40    # between two deep n-wells
NWELL_SPACE = 4.60    # deep n-well to a separate n-well
MIM_CLEAR   = 0.60    # added to the margin under a MIM row, for 1.34 um to a foreign met3 track

GENERATORS = {
    "nfet":        "sky130_fd_pr__nfet_01v8",
    "nfet_lvt":    "sky130_fd_pr__nfet_01v8_lvt",
    "pfet":        "sky130_fd_pr__pfet_01v8",
    "pfet_lvt":    "sky130_fd_pr__pfet_01v8_lvt",
    "res_high":    "sky130_fd_pr__res_high_po_0p69",
    "res_generic": "sky130_fd_pr__res_generic_po",
    "mim":         "sky130_fd_pr__cap_mim_m3_1",
}

# The guard ring carries met1 on its sides only, where neighbours that share a
# side lay identical contacts; on its top and bottom they would not line up.
MOS_OPTIONS = ("nf 1 guard 1 topc 1 botc 0 viasrc 100 viadrn 100 viagate 100 "
               "viagt 0 viagb 0 viagl 100 viagr 100")


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, half_x, half_y=None):
    half_y = half_x if half_y is None else half_y
    x, y = snap(x), snap(y)
    box(cell, layer, x - half_x, y - half_y, x + half_x, y + half_y)


# ---------------------------------------------------------------------------
# Kit devices drawn by Magic
# ---------------------------------------------------------------------------

class Part:
    """One kit device as Magic's generator draws it, and where its terminals are."""

    flip = False

    def __init__(self, kind, w, l, gate="top"):
        self.kind, self.w, self.l, self.gate = kind, w, l, gate
        size = f"w{w:g}_l{l:g}".replace(".", "p")
        self.name = f"finosc_{kind}_{size}" + ("_low" if gate == "bottom" else "")
        self.cell = None

    @property
    def path(self):
        return CACHE / f"{self.name}.gds"

    def tcl(self):
        if self.kind == "pocket":
            return f"pocket {self.name} {self.w:g} {self.l:g}\n"
        options = MOS_OPTIONS if "fet" in self.kind else ("guard 0" if "res" in self.kind else "")
        if self.gate == "bottom":
            options = options.replace("topc 1 botc 0", "topc 0 botc 1")
        return f"make {self.name} {GENERATORS[self.kind]} {{w {self.w} l {self.l} {options}}}\n"

    def load(self):
        self.cell = gdstk.read_gds(str(self.path)).cells[0]
        self.cell.name = self.name
        shapes = {}
        for polygon in self.cell.polygons:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            shapes.setdefault((polygon.layer, polygon.datatype), []).append((x0, y0, x1, y1))
        (self.x0, self.y0), (self.x1, self.y1) = self.cell.bounding_box()
        self.terminals = getattr(self, "_" + self.kind.split("_")[0])(shapes)

    # Terminal access: (x, y, direction, layer). MOS and resistors are reached
    # on met1 and leave on met2; a MIM plate leaves on met4.

    def _mos(self, shapes):
        dx0, dy0, dx1, dy1 = shapes[DIFF][0]
        metal = shapes[MET1]
        strips = sorted(b for b in metal if b[0] >= dx0 - 1e-3 and b[2] <= dx1 + 1e-3 and b[1] < dy1 and b[3] > dy0)
        poly = shapes[POLY]
        over = [b for b in metal if any(b[0] < p[2] and b[2] > p[0] and b[1] < p[3] and b[3] > p[1] for p in poly)]
        pads = [b for b in over if (b[1] >= dy1 if self.gate == "top" else b[3] <= dy0)]
        ring = [b for b in metal if b[2] < dx0 and b[3] - b[1] > 1.0]
        source, drain = strips
        low = source[1] + 0.16
        gate = pads[0]
        left = min(ring)
        right = max(b for b in metal if b[0] > dx1 and b[3] - b[1] > 1.0)
        self.ring_pitch = (right[0] + right[2]) / 2 - (left[0] + left[2]) / 2
        return {
            "s": ((source[0] + source[2]) / 2, low, -1, MET1),
            "d": ((drain[0] + drain[2]) / 2, low, -1, MET1),
            "g": ((gate[0] + gate[2]) / 2, gate[1] + 0.16, +1, MET1) if self.gate == "top"
                 else ((gate[0] + gate[2]) / 2, gate[3] - 0.16, -1, MET1),
            "b": ((left[0] + left[2]) / 2, low, -1, MET1),
        }

    _nfet = _pfet = _mos

    def _res(self, shapes):
        low, high = sorted(shapes[MET1], key=lambda b: b[1])
        return {
            "a": ((high[0] + high[2]) / 2, (high[1] + high[3]) / 2, +1, MET1),
            "b": ((low[0] + low[2]) / 2, (low[1] + low[3]) / 2, -1, MET1),
        }

    def _pocket(self, shapes):
        # Magic leaves the tap ring on li alone; a row of mcon under a met1
        # strip on its lower side gives the ring a terminal.
        strip = min(shapes[LI], key=lambda b: b[1])
        y = (strip[1] + strip[3]) / 2
        x = strip[0] + 0.7
        while x < strip[2] - 0.7:
            square(self.cell, MCON, x, y, 0.085)
            x += 0.5
        box(self.cell, MET1, strip[0] + 0.5, y - 0.145, strip[2] - 0.5, y + 0.145)
        return {"ring": (strip[0] + 1.0, y, -1, MET1)}

    def _mim(self, shapes):
        plate, feed = sorted(shapes[MET4], key=lambda b: (b[2] - b[0]) * (b[3] - b[1]), reverse=True)
        return {
            "top":    ((plate[0] + plate[2]) / 2, plate[1] + 0.3, -1, MET4),
            "bottom": ((feed[0] + feed[2]) / 2, feed[1] + 0.3, -1, MET4),
        }


class Flipped:
    """A part placed upside down, so that its terminals leave the other way."""

    flip = True

    def __init__(self, base):
        self.base = base

    def __getattr__(self, name):
        return getattr(self.base, name)

    @property
    def y0(self):
        return -self.base.y1

    @property
    def y1(self):
        return -self.base.y0

    @property
    def terminals(self):
        return {name: (x, -y, -direction, layer) for name, (x, y, direction, layer) in self.base.terminals.items()}


PARTS = {}


def part(kind, w, l, gate="top", flip=False):
    key = (kind, float(w), float(l), gate, flip)
    if key not in PARTS:
        PARTS[key] = Flipped(part(kind, w, l, gate)) if flip else Part(kind, w, l, gate)
    return PARTS[key]


def generate(parts):
    """Draw the missing device cells in one Magic run, then read them all."""
    CACHE.mkdir(parents=True, exist_ok=True)
    parts = sorted({getattr(one, "base", one) for one in parts}, key=lambda one: one.name)
    missing = [one for one in parts if not one.path.exists()]
    if missing:
        script = CACHE / "generate.tcl"
        script.write_text(
            "proc make {name kind options} {\n"
            "  load $name -silent\n"
            "  box 0 0 0 0\n"
            "  sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $options]\n"
            "  gds write $name.gds\n"
            "}\n"
            "proc pocket {name width height} {\n"
            "  load $name -silent\n"
            "  box values 0um 0um ${width}um ${height}um\n"
            "  sky130::deep_nwell_draw\n"
            "  gds write $name.gds\n"
            "}\n" + "".join(one.tcl() for one in missing) + "quit -noprompt\n")
        rc = os.environ.get("PDK_ROOT", "/opt/pdk") + "/sky130A/libs.tech/magic/sky130A.magicrc"
        with open(CACHE / "generate.log", "w") as log:
            subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, script.name],
                           cwd=CACHE, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, check=True)
        for one in missing:
            if not one.path.exists():
                sys.exit(f"Magic drew no {one.name}; see {CACHE / 'generate.log'}")
    for one in parts:
        one.load()


# ---------------------------------------------------------------------------
# Placement and channel wiring
# ---------------------------------------------------------------------------
# Devices stand in rows. Every terminal drops a stub straight up or down into
# the channel beside its row (met2, or met4 from a MIM), a met3 track in that
# channel joins the stubs of one net, and a met4 trunk across the rows joins
# the tracks of a net in different channels.

class Placed:
    def __init__(self, part, nets, x, y, dy=0.0):
        self.part, self.nets, self.x, self.y, self.dy = part, nets, x, y, dy

    @property
    def bottom(self):
        return self.dy + self.part.y0

    @property
    def top(self):
        return self.dy + self.part.y1


def wired(placed_rows):
    """Every connected terminal, with its row index and placed part."""
    for k, placed in enumerate(placed_rows):
        for p in placed:
            for terminal, net in p.nets.items():
                if net:
                    yield k, p, terminal, net


class Block:
    def __init__(self, name, ports, track_pitch=TRACK_PITCH, trunk_pitch=TRUNK_PITCH):
        self.name, self.ports = name, ports
        self.track_pitch, self.trunk_pitch = track_pitch, trunk_pitch
        self.rows = []

    def row(self, items, gap=GAP, pocket=None, space=0.0, shift=0.0):
        """items: (part, {terminal: net}) from left to right. Like MOS share their guard-ring sides.
        pocket: the net of a deep n-well ring around the row. space: least channel below the row.
        shift: how many guard-ring pitches the row starts to the right."""
        self.rows.append((items, gap, pocket, space, shift))

    def parts(self):
        return {one for items, *_ in self.rows for one, _ in items}

    def build(self):
        generate(self.parts())
        cell = gdstk.Cell(self.name)
        self.cell = cell

        # Place rows left to right
        placed_rows = []
        for items, gap, pocket, _, shift in self.rows:
            placed, x, last, body = [], 0.0, None, None
            inset = (POCKET + RING if pocket else 0.0) + shift * getattr(items[0][0], "ring_pitch", 0.0)
            for one, nets in items:
                if last is None:
                    x = inset - one.x0
                elif one is last and "fet" in one.kind and nets["b"] == body:
                    x += one.ring_pitch
                else:
                    x += last.x1 + gap - one.x0
                x = snap(x)
                placed.append(Placed(one, nets, x, 0.0))
                last, body = one, nets.get("b")
            if pocket:
                left = min(p.x + p.part.x0 for p in placed) - POCKET
                right = max(p.x + p.part.x1 for p in placed) + POCKET
                low = min(p.part.y0 for p in placed) - POCKET
                high = max(p.part.y1 for p in placed) + POCKET
                well = part("pocket", snap(right - left), snap(high - low))
                generate([well])
                placed.append(Placed(well, {"ring": pocket}, snap(left), 0.0, snap(low)))
            placed_rows.append(placed)

        # Channel demand: channel k lies below row k; channel n above the last row
        count = len(placed_rows)
        lower = [dict() for _ in range(count + 1)]  # nets rising from the row below
        upper = [dict() for _ in range(count + 1)]  # nets falling from the row above
        for k, p, terminal, net in wired(placed_rows):
            x, _, direction, _ = p.part.terminals[terminal]
            if direction < 0:
                upper[k].setdefault(net, []).append(p.x + x)
            else:
                lower[k + 1].setdefault(net, []).append(p.x + x)

        # A net that meets one channel from both sides takes a single track
        # there, in a band between the two sides. A stub from below may not
        # pass under the stub from above of a net whose track is lower, nor
        # land beside one of its own.
        middle = [dict() for _ in range(count + 1)]
        for k in range(count + 1):
            both = sorted(set(lower[k]) & set(upper[k]))
            while True:
                clash = next((a for i, a in enumerate(both) for b in both[:i + 1]
                              if any((a != b or abs(xa - xb) > 0.01) and abs(xa - xb) < 0.5
                                     for xa in lower[k][a] for xb in upper[k][b])), None)
                if clash is None:
                    break
                both.remove(clash)
            for net in both:
                middle[k][net] = lower[k].pop(net) + upper[k].pop(net)

        # Nets needing a trunk: on more than one track, or a port
        tracks_of = {}
        for k in range(count + 1):
            for side in (lower[k], middle[k], upper[k]):
                for net in side:
                    tracks_of[net] = tracks_of.get(net, 0) + 1
        trunked = [net for net in self.ports] + sorted(net for net, n in tracks_of.items() if n > 1 and net not in self.ports)

        # A trunk stands inside its net's span, as near its middle as other
        # trunks allow, and clear of the met4 of any MIM row that it meets.
        reach_x, channels = {}, {}
        for k, sides in enumerate(zip(lower, middle, upper)):
            for side in sides:
                for net, xs in side.items():
                    reach_x.setdefault(net, []).extend(xs)
                    channels.setdefault(net, []).append(k)
        plates = [(k, p.x + p.part.x0 - 1.0, p.x + p.part.x1 + 1.0)
                  for k, placed in enumerate(placed_rows) for p in placed if p.part.kind == "mim"]
        self.trunk_x, taken = {}, []
        for net in trunked:
            xs, low, high = sorted(reach_x[net]), min(channels[net]), max(channels[net])
            middle_x = xs[len(xs) // 2]
            for step in range(4000):
                x = snap(middle_x + (step + 1) // 2 * 0.5 * (-1) ** step)
                if not any(low <= k <= high and left < x < right for k, left, right in plates) and \
                   not any(abs(x - other) < self.trunk_pitch and low <= top and bottom <= high for other, bottom, top in taken):
                    break
            self.trunk_x[net] = x
            taken.append((x, low, high))

        def pack(side):
            """Left-edge packing of the nets' spans into track slots, returned as {net: slot}."""
            spans = []
            for net, xs in side.items():
                ends = xs + [self.trunk_x[net]] if net in self.trunk_x else xs
                spans.append((min(ends) - 0.3, max(ends) + 0.3, net))
            slots, ends = {}, []
            for left, right, net in sorted(spans):
                for i, end in enumerate(ends):
                    if end + 0.6 < left:
                        ends[i], slots[net] = right, i
                        break
                else:
                    slots[net] = len(ends)
                    ends.append(right)
            return slots, len(ends), {net: (left, right) for left, right, net in spans}

        # Stack channels and rows upward
        y, track_y = 0.0, []
        for k in range(count + 1):
            low_slots, low_n, low_spans = pack(lower[k])
            up_slots, up_n, up_spans = pack(upper[k])
            mid_spans = pack(middle[k])[2]
            mid_n = len(mid_spans)
            start = y
            first, here = y + MARGIN, {}
            for net, slot in low_slots.items():
                here.setdefault(net, []).append((snap(first + slot * self.track_pitch), low_spans[net], "low"))
            for slot, net in enumerate(sorted(mid_spans)):
                here.setdefault(net, []).append((snap(first + (low_n + slot) * self.track_pitch), mid_spans[net], "mid"))
            for net, slot in up_slots.items():
                here.setdefault(net, []).append((snap(first + (low_n + mid_n + slot) * self.track_pitch), up_spans[net], "up"))
            y = first + max(low_n + mid_n + up_n - 1, 0) * self.track_pitch + MARGIN
            track_y.append(here)
            if k < count:
                y = max(y, start + self.rows[k][3])
                placed = placed_rows[k]
                if any(p.part.kind == "mim" for p in placed):
                    y += MIM_CLEAR
                bottom = min(p.bottom for p in placed)
                base = snap(y - bottom)
                for p in placed:
                    p.y = base
                y = base + max(p.top for p in placed)

        # Devices
        for placed in placed_rows:
            for p in placed:
                cell.add(gdstk.Reference(p.part.cell, (p.x, p.y + p.dy), x_reflection=p.part.flip))

        # Stubs and vias from each terminal to its track
        for k, p, terminal, net in wired(placed_rows):
            tx, ty, direction, layer = p.part.terminals[terminal]
            x, y0 = p.x + tx, p.y + p.dy + ty
            channel = track_y[k] if direction < 0 else track_y[k + 1]
            side = "up" if direction < 0 else "low"
            ty1 = next(t for t, _, s in channel[net] if s in (side, "mid"))
            self.stub(x, y0, ty1, layer)

        # Tracks and trunks
        reach = {}
        for here in track_y:
            for net, entries in here.items():
                for ty, (left, right), _ in entries:
                    box(cell, MET3, left, ty - TRACK / 2, right, ty + TRACK / 2)
                    if net in self.trunk_x:
                        square(cell, VIA3, self.trunk_x[net], ty, 0.1)
                        reach.setdefault(net, []).append(ty)
        for net, x in self.trunk_x.items():
            ys = reach.get(net, [])
            if not ys:
                sys.exit(f"{self.name}: the port {net} reaches no device")
            top = max(ys) + 1.0 if net in self.ports else max(ys) + 0.3
            box(cell, MET4, x - TRUNK / 2, min(ys) - 0.3, x + TRUNK / 2, top)
            if net in self.ports:
                cell.add(gdstk.Label(net, (x, top - 0.3), layer=LABEL[MET4][0], texttype=LABEL[MET4][1]))
        (x0, y0), (x1, y1) = cell.bounding_box()
        self.extent = (x1 - x0, y1 - y0)
        return cell

    def stub(self, x, y0, y1, layer):
        cell = self.cell
        if layer == MET1:
            square(cell, MET1, x, y0, STUB / 2, 0.16)
            square(cell, VIA1, x, y0, 0.075)
            square(cell, MET2, x, y0, STUB / 2, 0.16)
            end = y1 - 0.2 if y1 < y0 else y1 + 0.2
            box(cell, MET2, x - STUB / 2, min(y0, end), x + STUB / 2, max(y0, end))
            square(cell, VIA2, x, y1, 0.1)
        else:
            low, high = sorted((y0, y1))
            box(cell, MET4, x - STUB4 / 2, low - 0.3, x + STUB4 / 2, high + 0.3)
            square(cell, VIA3, x, y1, 0.1)

    def write(self):
        OUT.mkdir(parents=True, exist_ok=True)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell, *self.cell.dependencies(True))
        path = OUT / f"{self.name}.gds"
        library.write_gds(str(path), timestamp=STAMP)
        return path


# ---------------------------------------------------------------------------
# Helpers for the blocks
# ---------------------------------------------------------------------------

def mos(d, g, s, b):
    return {"d": d, "g": g, "s": s, "b": b}


def centroid(half, a, b):
    """A half pattern of 'A' and 'B' and its mirror image, as terminal maps."""
    pattern = half + half[::-1]
    return [a if letter == "A" else b for letter in pattern]


def spread(counts, rows, columns):
    """Common-centroid grid: each group takes cells in pairs mirrored about the
    centre, dealt out evenly from the middle outwards. Cells left over are None."""
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    order = sorted(((r, c) for r in range(rows) for c in range(columns)),
                   key=lambda cell: ((cell[0] - centre[0]) ** 2 + (cell[1] - centre[1]) ** 2, cell))
    pairs, seen = [], set()
    for r, c in order:
        if (r, c) not in seen:
            twin = (rows - 1 - r, columns - 1 - c)
            seen |= {(r, c), twin}
            pairs.append([(r, c)] if twin == (r, c) else [(r, c), twin])
    grid = [[None] * columns for _ in range(rows)]

    # Odd units first, on the cells nearest the centre
    single = sorted((label for label, n in counts.items() if n % 2), key=lambda label: counts[label])
    cells = [cell for pair in pairs[:(len(single) + 1) // 2 + 1] for cell in pair][:len(single)]
    for label, (r, c) in zip(single, cells):
        grid[r][c] = label
    free = [pair for pair in pairs if all(grid[r][c] is None for r, c in pair) and len(pair) == 2]

    # Then pairs, each to the group furthest behind its share
    want = {label: n // 2 for label, n in counts.items()}
    total, given = sum(want.values()), dict.fromkeys(counts, 0)
    for step, pair in enumerate(free[:total]):
        label = max(want, key=lambda name: (want[name] * (step + 1) / total - given[name], want[name]) if given[name] < want[name] else (-1e9, 0))
        given[label] += 1
        for r, c in pair:
            grid[r][c] = label
    return grid


def chain(one, count, start, end, prefix):
    """count equal resistor segments in series from start to end, joined through tracks."""
    items, net = [], start
    for i in range(count):
        following = end if i == count - 1 else f"{prefix}{i + 1}"
        ends = ("b", "a") if i % 2 == 0 else ("a", "b")
        items.append((one, {ends[0]: net, ends[1]: following}))
        net = following
    return items


# ---------------------------------------------------------------------------
# finosc_gm1
# ---------------------------------------------------------------------------

def gm1():
    block = Block("finosc_gm1", ["VDD", "VSS", "INP", "INN", "Z", "IBN"])
    tail   = part("nfet", 4.5, 2)
    pair   = part("nfet_lvt", 10, 2)
    load   = part("pfet_lvt", 5, 1)
    long   = part("res_high", 0.69, 21.1)
    source = part("res_high", 0.69, 21.75)
    middle = part("res_generic", 0.33, 10.6)

    # Tails, reference and cascode bias in one row
    dummy = (tail, mos("VSS", "VSS", "VSS", "VSS"))
    half = centroid("ABBAABBAABBAAB", (tail, mos("sp", "IBN", "VSS", "VSS")), (tail, mos("sn", "IBN", "VSS", "VSS")))
    block.row([dummy, *half[:14], (tail, mos("IBN", "IBN", "VSS", "VSS")), (tail, mos("cas", "IBN", "VSS", "VSS")),
               *half[14:], dummy])

    # Input pair, common centroid
    dummy = (pair, mos("VSS", "VSS", "VSS", "VSS"))
    block.row([dummy, *centroid("ABBAABBAABBA", (pair, mos("gate", "INP", "sp", "VSS")), (pair, mos("Z", "INN", "sn", "VSS"))), dummy])

    # Degeneration and cascode bias resistor
    block.row([(source, {"a": "sp", "b": "rsp"}), (middle, {"a": "rsp", "b": "rsmid"}),
               (middle, {"a": "rsmid", "b": "rsn"}), (source, {"a": "rsn", "b": "sn"}),
               *chain(long, 10, "cast", "cas", "biasr")])

    # Mirror and its bias diode, interdigitated in three like rows
    dummy = (load, mos("VDD", "VDD", "VDD", "VDD"))
    half = centroid("ABBAABBAABBAAB", (load, mos("mird", "gate", "VDD", "VDD")), (load, mos("miro", "gate", "VDD", "VDD")))
    for _ in range(3):
        block.row([dummy, *half[:14], (load, mos("cast", "cast", "VDD", "VDD")), *half[14:], dummy])

    # Cascodes, each side in its own wells tied to its source
    for source_net, drain in (("mird", "gate"), ("miro", "Z")):
        dummy = (load, mos(source_net, source_net, source_net, source_net))
        for _ in range(2):
            block.row([dummy, *[(load, mos(drain, "cas", source_net, source_net))] * 28, dummy])
    return block


# ---------------------------------------------------------------------------
# finosc_buf
# ---------------------------------------------------------------------------

def buf():
    block = Block("finosc_buf", ["VDD", "VSS", "Z", "V", "W", "VCMQ", "IBN"], track_pitch=1.6, trunk_pitch=2.0)
    tail   = part("nfet", 2, 4)
    pair   = part("nfet_lvt", 1, 0.5)
    load   = part("pfet_lvt", 5.5, 0.75)
    drive  = part("pfet_lvt", 17, 0.75)
    degen  = part("res_high", 0.69, 21.06)
    zero   = part("res_high", 0.69, 21.05)
    miller = part("mim", 6.9, 6.9)

    # Sink, bias diode and the four tails in three rows. Each row holds one
    # of every tail, and the middle row reverses their order.
    drains = {"S": "W", "b": "IBN", "z": "sourcez", "v": "sourcev", "q": "sourceq", "w": "sourcew"}
    dummy = (tail, mos("VSS", "VSS", "VSS", "VSS"))
    for pattern in ("SSSzvbqwSSS", "SSSwqbbvzSSS", "SSSzvbqwSSS"):
        block.row([dummy, *[(tail, mos(drains[letter], "IBN", "VSS", "VSS")) for letter in pattern], dummy])

    # Degeneration and zero resistors, five and six segments in series
    block.row([*chain(degen, 5, "sourcez", "commonzv", "rz"), *chain(degen, 5, "commonzv", "sourcev", "rv"),
               *chain(degen, 5, "sourceq", "commonqw", "rq"), *chain(degen, 5, "commonqw", "sourcew", "rw"),
               *chain(zero, 6, "first", "comp", "rc")])

    # Input pairs, each in a p-well of its own over deep n-well
    for body, first, mirror, space in (("commonzv", ("Z", "sourcez"), ("V", "sourcev"), 0.0),
                                       ("commonqw", ("VCMQ", "sourceq"), ("W", "sourcew"), DNW_SPACE - 2 * RING)):
        dummy = (pair, mos(body, body, body, body))
        block.row([dummy, (pair, mos("first", first[0], first[1], body)), (pair, mos("mirror", mirror[0], mirror[1], body)),
                   dummy], pocket="VDD", space=space)

    # Mirror load, output pfet and Miller capacitor
    dummy = (load, mos("VDD", "VDD", "VDD", "VDD"))
    block.row([dummy, (load, mos("mirror", "mirror", "VDD", "VDD")), (load, mos("first", "mirror", "VDD", "VDD")), dummy,
               (drive, mos("W", "first", "VDD", "VDD")), (miller, {"top": "comp", "bottom": "W"})], space=NWELL_SPACE)
    return block


# ---------------------------------------------------------------------------
# finosc_dac
# ---------------------------------------------------------------------------

BITS = 7


def pairs_of_rows(block, one, rows):
    """Every second row upside down and half a unit to the right, so that two
    rows share each channel and no two stubs from its sides meet."""
    for index, items in enumerate(rows):
        if index % 2:
            turned = part(one.kind, one.w, one.l, flip=True)
            block.row([(turned, nets) for _, nets in items], shift=0.5)
        else:
            block.row(items)


def array(block, one, grid, nets, dummy):
    """Rows of a unit grid, each closed by dummies; nets maps a label to a terminal map."""
    pairs_of_rows(block, one, [[(one, dummy), *[(one, nets[label] if label is not None else dummy) for label in labels],
                                (one, dummy)] for labels in grid])


def switches(block, one, groups, nets, per_row):
    """Switches in plain rows, group after group, since they carry no ratio."""
    labels = [label for label, count in groups.items() for _ in range(count)]
    pairs_of_rows(block, one, [[(one, nets[label]) for label in labels[start:start + per_row]]
                               for start in range(0, len(labels), per_row)])


def dac():
    trims = [f"TRIM{k}" for k in range(BITS)]
    tails = [f"T{k}" for k in range(16)]
    block = Block("finosc_dac", ["VDD", "VSS", "IBN", "RANGE", *trims, *tails], track_pitch=0.7)
    nunit  = part("nfet", 2, 12)
    punit  = part("pfet", 4, 12)
    tunit  = part("nfet", 2, 8)
    nswitch = part("nfet", 0.42, 0.15)
    pswitch = part("pfet", 0.42, 0.15)
    tswitch = part("nfet", 2, 0.15)
    ninv   = part("nfet", 0.42, 0.15)
    pinv   = part("pfet", 0.84, 0.15)
    ncas   = part("nfet_lvt", 10, 1)
    pcas   = part("pfet_lvt", 10, 1)
    bias   = part("res_high", 0.69, 21.1)
    bits   = {k: 2 ** k for k in range(BITS)}

    # Segment tails and their range switches
    counts = {"r": 10, **{k: 3 for k in range(16)}}
    nets = {"r": mos("tailref", "tailref", "srctr", "VSS"), **{k: mos(f"T{k}", "tailref", f"srct{k}", "VSS") for k in range(16)}}
    gates = {"r": "VDD", 0: "VDD", **{k: "ranget" for k in range(1, 16)}}
    switches(block, tswitch, counts, {label: mos("srctr" if label == "r" else f"srct{label}", gates[label], "VSS", "VSS")
                                      for label in counts}, 58)
    array(block, tunit, spread(counts, 2, 29), nets, mos("VSS", "VSS", "VSS", "VSS"))

    # First DAC: switches, then the common-centroid unit array
    counts = {"d": 120, "f": 120, **bits}
    sources = {"d": "src1d", "f": "src1f", **{k: f"src1{k}" for k in bits}}
    gates = {"d": "VDD", "f": "VDD", **{k: f"trimt{k}" for k in bits}}
    switches(block, nswitch, counts, {label: mos(sources[label], gates[label], "VSS", "VSS") for label in counts}, 184)
    nets = {label: mos("diode1" if label == "d" else "sum1", "gate1", sources[label], "VSS") for label in counts}
    array(block, nunit, spread(counts, 15, 25), nets, mos("VSS", "VSS", "VSS", "VSS"))

    # First DAC cascodes and their bias resistor
    dummy = (ncas, mos("VSS", "VSS", "VSS", "VSS"))
    block.row([dummy, (ncas, mos("ref2", "IBN", "sum1", "VSS")), (ncas, mos("gate1", "IBN", "diode1", "VSS")),
               (ncas, mos("ref2", "IBN", "sum1", "VSS")), dummy, *chain(bias, 10, "IBN", "gate1", "biasr")])

    # Control inverters, then the start-up kick at the end of each row
    pins = [(f"TRIM{k}", f"trimb{k}", f"trimt{k}") for k in range(BITS)] + [("RANGE", "rangeb", "ranget")]
    kick = {"VSS": [(part("nfet_lvt", 2, 0.5), mos("kickmid", "IBN", "VSS", "VSS")),
                    (part("nfet", 1, 0.5), mos("ref2", "kick", "kickmid", "VSS")),
                    (part("nfet_lvt", 1, 1), mos("kick", "tailref", "VSS", "VSS"))],
            "VDD": [(part("pfet", 0.42, 20), mos("kick", "IBN", "VDD", "VDD"))]}
    for one, rail in ((ninv, "VSS"), (pinv, "VDD")):
        block.row([(one, mos(out, inp, rail, rail)) for pin, low, high in pins for inp, out in ((pin, low), (low, high))]
                  + kick[rail])

    # Second DAC cascodes, each kind in a well tied to its source
    row = []
    for drain, source, count in (("ref2", "diode2", 4), ("tailref", "sum2", 4)):
        dummy = (pcas, mos(source, source, source, source))
        row += [dummy, *[(pcas, mos(drain, "ref2", source, source))] * count, dummy]
    block.row(row)

    # Second DAC: the common-centroid unit array, then its switches
    counts = {"d": 175, "f": 120, **bits}
    sources = {"d": "src2d", "f": "src2f", **{k: f"src2{k}" for k in bits}}
    gates = {"d": "VSS", "f": "VSS", **{k: f"trimb{k}" for k in bits}}
    nets = {label: mos("diode2" if label == "d" else "sum2", "ref2", sources[label], "VDD") for label in counts}
    array(block, punit, spread(counts, 16, 27), nets, mos("VDD", "VDD", "VDD", "VDD"))
    switches(block, pswitch, counts, {label: mos(sources[label], gates[label], "VDD", "VDD") for label in counts}, 211)
    return block


# ---------------------------------------------------------------------------
# finosc_gm2
# ---------------------------------------------------------------------------

SEGMENTS = 16


def gm2():
    tails = [f"T{k}" for k in range(SEGMENTS)]
    block = Block("finosc_gm2", ["VDD", "VSS", "INP", "VCM", "Z", *tails], track_pitch=1.6, trunk_pitch=2.0)
    pair    = part("nfet_lvt", 1.7, 3)
    load    = part("pfet_lvt", 1, 4, gate="bottom")
    divider = part("res_high", 0.69, 21.1, flip=True)
    top     = part("mim", 20.4, 20.4)
    bottom  = part("mim", 16, 16)
    half = SEGMENTS // 2

    # Compensated divider upside down under its capacitors, so that the
    # plates and the divider's ends meet in one channel. The tap takes the
    # top plate of both capacitors, because a bottom plate on the tap would
    # add its capacitance to the substrate below the divider's lower half.
    block.row([*chain(divider, 10, "INP", "tap", "divt"), *chain(divider, 10, "tap", "VCM", "divb")])
    block.row([(top, {"top": "tap", "bottom": "INP"}), (bottom, {"top": "tap", "bottom": "VCM"})])

    # Two rows of eight input pairs face each other across one channel that
    # holds all their gates, and each has its mirrors on its far side, gates
    # contacted on the same side as the drains, so that a mirror node stays
    # within one channel. Each segment's P and N stand side by side, every
    # second segment turns round, and a dummy closes each segment's mirror.
    rows = {}
    for first in (0, half):
        mirrors, pairs = [mos("VDD", "VDD", "VDD", "VDD")], [mos("VSS", "VSS", "VSS", "VSS")]
        for k in range(first, first + half):
            diode, mirror = mos(f"d{k}", f"d{k}", "VDD", "VDD"), mos("Z", f"d{k}", "VDD", "VDD")
            p, n = mos(f"d{k}", "tap", f"T{k}", "VSS"), mos("Z", "VCM", f"T{k}", "VSS")
            mirrors += ([diode, mirror] if k % 2 == 0 else [mirror, diode]) + mirrors[:1]
            pairs += [p, n] if k % 2 == 0 else [n, p]
        rows[first] = (mirrors, pairs + pairs[:1])
    for one, nets in ((part("pfet_lvt", 1, 4, gate="bottom", flip=True), rows[half][0]), (pair, rows[half][1]),
                      (part("nfet_lvt", 1.7, 3, flip=True), rows[0][1]), (load, rows[0][0])):
        block.row([(one, terminals) for terminals in nets])
    return block


BLOCKS = {"gm1": gm1, "buf": buf, "dac": dac, "gm2": gm2}


def main():
    parser = argparse.ArgumentParser(description="Draw the finosc blocks into build/gds.")
    parser.add_argument("blocks", nargs="*", default=list(BLOCKS), help="blocks to draw (default: all)")
    args = parser.parse_args()
    for name in args.blocks:
        block = BLOCKS[name]()
        block.build()
        path = block.write()
        print(f"wrote {path.relative_to(ROOT)}  {block.extent[0]:.1f} x {block.extent[1]:.1f} um")


if __name__ == "__main__":
    main()
