# ---------------------------------------------------------------------------
# test_merge_parallel.py folding of parallel extracted fingers
# ---------------------------------------------------------------------------
import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).parent.parent / "layout" / "merge_parallel.py"
spec = importlib.util.spec_from_file_location("merge_parallel", SCRIPT)
merge_parallel = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_parallel)

NETLIST = """* test cell
.subckt cell VDD VSS A Z
X0 Z A s VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=1 l=2
X1 s A Z VSS sky130_fd_pr__nfet_01v8 ad=2 pd=6 as=1 ps=4 w=1 l=2
X2 Z A s VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=1 l=2 m=2
X3 Z A s VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=2 l=2
X4 A net_1 VSS sky130_fd_pr__res_high_po_0p69 l=21.1
C0 A Z 1f
C1 Z A 2e-15
C2 A VSS 1.5f
.ends cell
"""


def lines(text):
    return [line for line in text.splitlines() if line[:1] in "XC"]


def words(line):
    return dict(word.split("=", 1) for word in line.split() if "=" in word)


# ---------------------------------------------------------------------------
# Fingers
# ---------------------------------------------------------------------------

def test_equal_fingers_fold_into_one_line():
    folded = lines(merge_parallel.fold(NETLIST))
    narrow = [line for line in folded if "fet" in line and "w=1 " in line]
    assert len(narrow) == 1
    assert words(narrow[0])["m"] == "4"
    assert words(narrow[0])["mult"] == "4"


def test_reversed_finger_keeps_the_total_junction_area():
    narrow = next(line for line in lines(merge_parallel.fold(NETLIST)) if "w=1 " in line)
    assert float(words(narrow)["ad"]) == pytest.approx(1)
    assert float(words(narrow)["as"]) == pytest.approx(2)


def test_other_size_stays_apart():
    wide = [line for line in lines(merge_parallel.fold(NETLIST)) if "w=2 " in line]
    assert len(wide) == 1
    assert "m=" not in wide[0]


def test_resistor_passes_unchanged():
    assert "X4 A net_1 VSS sky130_fd_pr__res_high_po_0p69 l=21.1" in merge_parallel.fold(NETLIST)


# ---------------------------------------------------------------------------
# Capacitors and numbers
# ---------------------------------------------------------------------------

def test_capacitors_between_one_pair_add():
    caps = [line.split() for line in lines(merge_parallel.fold(NETLIST)) if line.startswith("C")]
    values = {tuple(sorted(cap[1:3])): float(cap[3]) for cap in caps}
    assert values[("A", "Z")] == pytest.approx(3e-15)
    assert values[("A", "VSS")] == pytest.approx(1.5e-15)


@pytest.mark.parametrize("text, value", [("1.2237k", 1223.7), ("3f", 3e-15), ("2meg", 2e6), ("0.5", 0.5)])
def test_scaled_numbers(text, value):
    assert merge_parallel.number(text) == pytest.approx(value)


def test_subcircuit_lines_are_kept():
    folded = merge_parallel.fold(NETLIST)
    assert ".subckt cell VDD VSS A Z" in folded
    assert folded.rstrip().endswith(".ends cell")
