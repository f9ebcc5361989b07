"""benches/startup.py: which device's current is each comparator's idle current (XMRP, tf_cmp's
VPL diode), in the schematic and in a flat extraction of the drawn slices; none or two
candidates fail the bench."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import startup  # noqa: E402
import tfbench  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "startup_cmp_flat.spice")


def flat():
    with open(CASE) as f:
        return f.read()


def test_flat_extraction_paths():
    paths = startup.cmp_bias_paths(flat())
    assert paths[:12] == [f"xcore.xs{k}.xcmp.xmrp" for k in range(12)]
    # slice 12, 13, 14 in that order, each its own diode (drain and source either way round)
    assert paths[12:] == ["xcore.xs12_14.x40", "xcore.xs12_14.x31", "xcore.xs12_14.x247"]


def test_schematic_drawn_block_paths():
    text = flat().replace("X40 xcmp12_vpl", "Xcmp12 VDDA VSSA X12 VBC V12 tf_cmp\nX40 xcmp12_vpl")
    assert startup.cmp_bias_paths(text)[12] == "xcore.xs12_14.xcmp12.xmrp"


@pytest.mark.parametrize("edit, msg", [
    (("X247 xcmp14_vpl xcmp14_vpl VDDA", "X247 xcmp14_vpl xcmp14_vpl VSSA"), "0 pfet diodes"),
    (("X27 xcmp14_s2 xcmp14_vpl", "X27 xcmp14_vpl xcmp14_vpl"), "2 pfet diodes"),
    (("XMRP VPL VPL VDDA", "XMRX VPL VPL VDDA"), "no XMRP"),
    ((".subckt tf_slice3", ".subckt tf_slice9"), "no tf_slice3")])
def test_missing_or_ambiguous_device_fails(edit, msg):
    with pytest.raises(tfbench.BenchError, match=msg):
        startup.cmp_bias_paths(flat().replace(*edit))
