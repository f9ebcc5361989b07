"""tools/spice_parallel.py: parallel kit transistor fingers merged into one instance each."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

from spice_parallel import SpiceParallelError, merge_parallel  # noqa: E402

N = "sky130_fd_pr__nfet_01v8"
P = "sky130_fd_pr__pfet_01v8"


def body(*lines):
    return "\n".join([".subckt blk A B G VSS"] + list(lines) + [".ends blk"]) + "\n"


def instances(text):
    return [ln.split() for ln in text.splitlines() if ln[:1] in "xX"]


def params(words):
    return dict(w.split("=") for w in words if "=" in w)


def test_interdigitated_fingers_merge_with_their_total_junctions():
    # three fingers of one device, drain and source alternating as Magic writes them; the edge
    # finger has the larger source area
    text = body(f"X0 A G B VSS {N} ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=2",
                f"X1 B G A VSS {N} ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=2",
                f"X2 A G B VSS {N} ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=2")
    out, before, after = merge_parallel(text)
    assert (before, after) == (3, 1)
    (x,) = instances(out)
    assert x[:6] == ["X0", "A", "G", "B", "VSS", N]        # first finger's name and order
    p = params(x)
    assert float(p["m"]) == 3 and float(p["mult"]) == 3   # not 2 (a finger lost) nor 6
    assert float(p["as"]) * 3 == pytest.approx(0.29 + 0.145 + 0.145)
    assert float(p["ad"]) * 3 == pytest.approx(3 * 0.145)


def test_a_reversed_finger_brings_its_junctions_to_the_nodes_they_sit_on():
    # node A carries 1.0 + 0.1 of area, node B 0.2 + 2.0: X1 is written B-first, so its ad
    # (2.0) sits on B, the merged source; swapped, A would get 3.0 and B 0.3
    text = body(f"X0 A G B VSS {N} ad=1.0 as=0.2 pd=3 ps=1 w=1 l=2",
                f"X1 B G A VSS {N} ad=2.0 as=0.1 pd=5 ps=2 w=1 l=2")
    p = params(instances(merge_parallel(text)[0])[0])
    assert float(p["ad"]) * 2 == pytest.approx(1.1)
    assert float(p["as"]) * 2 == pytest.approx(2.2)
    assert float(p["pd"]) * 2 == pytest.approx(5.0)
    assert float(p["ps"]) * 2 == pytest.approx(6.0)
    assert (p["w"], p["l"]) == ("1", "2")


def test_counts_add_and_geometry_is_weighted_by_m():
    text = body(f"XA A G B VSS {N} ad=1 as=1 pd=4 ps=4 w=1 l=2 m=4 mult=4",
                f"XB A G B VSS {N} ad=2 as=2 pd=6 ps=6 w=1 l=2")
    (x,) = instances(merge_parallel(text)[0])
    p = params(x)
    assert (float(p["m"]), float(p["mult"])) == (5, 5)
    assert float(p["ad"]) * 5 == pytest.approx(4 * 1 + 2)     # total area kept: 6, not 3 or 7.5


def test_other_terminals_or_sizes_stay_apart():
    text = body(f"X0 A G B VSS {N} w=1 l=2",
                f"X1 A B B VSS {N} w=1 l=2",           # other gate
                f"X2 A G B A {N} w=1 l=2",             # other bulk
                f"X3 A G G VSS {N} w=1 l=2",           # other source
                f"X4 A G B VSS {N} w=1 l=0.5",         # other length
                f"X5 A G B VSS {P} w=1 l=2")           # other model
    out, before, after = merge_parallel(text)
    assert (before, after) == (6, 6)
    assert [x[0] for x in instances(out)] == ["X0", "X1", "X2", "X3", "X4", "X5"]


def test_order_of_the_fingers_does_not_change_the_result():
    a = f"Xa A G B VSS {N} ad=0.2 as=0.3 pd=1 ps=1 w=1 l=2"
    b = f"Xb B G A VSS {N} ad=0.4 as=0.1 pd=1 ps=1 w=1 l=2"
    one = params(instances(merge_parallel(body(a, b))[0])[0])
    two = params(instances(merge_parallel(body(b, a))[0])[0])
    # the merged instance takes the first finger's orientation; the totals are the same
    assert float(one["ad"]) + float(one["as"]) == pytest.approx(float(two["ad"]) + float(two["as"]))
    assert float(one["m"]) == float(two["m"]) == 2


def test_subcircuits_are_merged_apart_and_other_lines_kept():
    text = ("* title\n" + body(f"X0 A G B VSS {N} w=1 l=2", "C1 A B 1f",
                               f"X1 B G A VSS {N} w=1 l=2 $ a comment",
                               "R1 A B sky130_fd_pr__res_high_po_0p35 l=27")
            + ".subckt two A B G VSS\n" + f"X0 A G B VSS {N} w=1 l=2\n" + ".ends two\n"
            + f"Xtop A G B 0 {N} w=1 l=2\nXtop2 A G B 0 {N} w=1 l=2\n")
    out, before, after = merge_parallel(text)
    assert (before, after) == (5, 4)          # only the first subcircuit's pair merges
    lines = out.splitlines()
    assert lines[0] == "* title"
    assert "C1 A B 1f" in lines and "R1 A B sky130_fd_pr__res_high_po_0p35 l=27" in lines
    assert lines.index("C1 A B 1f") > [i for i, ln in enumerate(lines) if ln.startswith("X0")][0]


def test_continuation_lines_are_read():
    text = body(f"X0 A G B VSS {N}", "+ w=1 l=2", f"X1 B G A VSS {N} w=1", "+ l=2")
    out, before, after = merge_parallel(text)
    assert (before, after) == (2, 1)


@pytest.mark.parametrize("line", [
    f"X0 A G B {N} w=1 l=2",                   # three nodes
    f"X0 A G B VSS {N} w=1 l",                 # not NAME=VALUE
    f"X0 A G B VSS {N} w=1 l=2 m=0",           # no copies
    f"X0 A G B VSS {N} w=1 l=2 m=two",         # not a number
])
def test_garbled_transistor_lines_fail(line):
    with pytest.raises(SpiceParallelError):
        merge_parallel(body(line))


def test_unclosed_subcircuit_fails():
    with pytest.raises(SpiceParallelError):
        merge_parallel(f".subckt blk A\nX0 A A A A {N} w=1 l=2\n")


def test_geometry_on_some_fingers_only_fails():
    with pytest.raises(SpiceParallelError):
        merge_parallel(body(f"X0 A G B VSS {N} ad=1 w=1 l=2", f"X1 A G B VSS {N} w=1 l=2"))


def test_counts_given_by_expressions_are_left_alone():
    text = body(f"X0 A G B VSS {N} w=1 l=2 m={{n}} mult={{n}}", f"X1 A G B VSS {N} w=1 l=2")
    out, before, after = merge_parallel(text)
    assert (before, after) == (2, 2)
    assert "m={n}" in out
