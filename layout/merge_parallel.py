# ---------------------------------------------------------------------------
# merge_parallel.py      fold parallel extracted transistors into m=N
# ---------------------------------------------------------------------------
"""Magic lists every finger of a drawn device as its own instance, so the
extracted gm1 holds ten times the schematic's transistors and the whole
circuit ran three times slower.  Fingers of one size on the same nets become
one line with m=N mult=N, so a mismatch run scales its draw as for N
fingers.
"""
import collections
import pathlib
import sys

JUNCTIONS = ("ad", "as", "pd", "ps")
SWAPPED   = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALES    = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    """A SPICE number, with its scale suffix."""
    lower = text.lower()
    for suffix in sorted(SCALES, key=len, reverse=True):
        if lower.endswith(suffix):
            return float(lower[:-len(suffix)]) * SCALES[suffix]
    return float(lower)


def parse(line):
    words = line.split()
    nets = [word for word in words[1:] if "=" not in word]
    params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    return words[0], nets, params


def fold(text):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt"))
    end = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    head, body, tail = lines[:start + 1], lines[start + 1:end], lines[end:]

    transistors = collections.OrderedDict()
    capacitors  = collections.OrderedDict()
    others      = []
    for line in body:
        name, nets, params = parse(line)
        if name[0] in "Xx" and "fet" in nets[-1]:
            drain, gate, source, bulk, model = nets
            ends = tuple(sorted((drain, source)))
            sizes = tuple(sorted((key, value) for key, value in params.items()
                                 if key not in JUNCTIONS + ("m", "mult")))
            key = (model, ends, gate, bulk, sizes)
            count = int(number(params.get("m", "1")))
            entry = transistors.setdefault(key, {"name": name, "nets": (drain, gate, source, bulk),
                                                 "count": 0, "junctions": collections.Counter()})
            entry["count"] += count

            # A finger drawn the other way round gives its drain area to the source.
            swapped = drain != entry["nets"][0]
            for junction in JUNCTIONS:
                own = SWAPPED[junction] if swapped else junction
                entry["junctions"][own] += count * number(params.get(junction, "0"))
        elif name[0] in "Cc" and len(nets) == 3:
            first, second, value = nets
            ends = tuple(sorted((first, second)))
            if ends not in capacitors:
                capacitors[ends] = [name, 0.0]
            capacitors[ends][1] += number(value)
        else:
            others.append(line)

    out = list(head)
    out.append("* parallel fingers folded into m=N mult=N by layout/merge_parallel.py")
    for (model, _, _, _, sizes), entry in transistors.items():
        count = entry["count"]
        words = [entry["name"], *entry["nets"], model]
        words += [f"{key}={value}" for key, value in sizes]
        words += [f"{junction}={entry['junctions'][junction] / count:.6g}" for junction in JUNCTIONS]
        if count > 1:
            words += [f"m={count}", f"mult={count}"]
        out.append(" ".join(words))
    out += others
    for (first, second), (name, value) in capacitors.items():
        out.append(f"{name} {first} {second} {value:.6g}")
    out += tail
    return "\n".join(out) + "\n"


def main():
    for path in sys.argv[1:]:
        source = pathlib.Path(path)
        target = source.with_suffix(".folded.spice")
        target.write_text(fold(source.read_text()))
        print(f"wrote {target}")


if __name__ == "__main__":
    main()
