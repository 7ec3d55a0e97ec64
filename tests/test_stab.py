# ----------------------------------------------------------------------------
# test_stab.py  stability bench wiring of pc_top
# ----------------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))
sys.path.insert(0, str(ROOT / "benches"))
import netlist  # noqa: E402
import stab  # noqa: E402


def cells():
    return "".join((ROOT / "ip" / f"{name}.spice").read_text() for name in
                   ("pc_runit", "pc_vi", "pc_sink", "pc_ota", "pc_cap", "pc_rev", "pc_thr", "pc_cmp", "pc_latch"))


def test_latch_left_out_and_its_outputs_held():
    lines, breaks = stab.top_wiring(cells())
    assert not [line for line in lines if line.split()[-1] == "pc_latch"]
    threshold = [line.split() for line in lines if line.split()[-1] == "pc_thr"]
    assert threshold[0][4:6] == ["qs", "qbs"]
    assert set(stab.LOGIC) >= {"q", "qb", "qs", "qbs", "runr", "ena"}
    assert all(len(points) > 0 for points in breaks.values())


def test_latch_output_the_bench_does_not_hold_fails():
    top = (ROOT / "ip" / "pc_top.spice").read_text().replace(" qs qbs clk ena runr pc_latch",
                                                           " qnew qbs clk ena runr pc_latch")
    top = top.replace("xthr   vdd vss ithr qs qbs", "xthr   vdd vss ithr qnew qbs")
    with pytest.raises(netlist.NetlistError, match="qnew"):
        stab.top_wiring(cells(), top)


def test_top_without_a_body_fails():
    with pytest.raises(netlist.NetlistError, match="no pc_top body"):
        stab.top_wiring(cells(), "* empty\n")
