# Layout script and finger merge against hand-worked values
import sys

import pytest

from lacus import corners

sys.path.insert(0, str(corners.ROOT / "layout"))

import merge  # noqa: E402
import vco_core  # noqa: E402


def test_switch_runs():
    print("bank switch fingers by bit")
    # bit 0: shunt p 2, series 5, shunt n 2 -> p v p n p n p n v n, 9 fingers
    assert "".join(net[0] for net in vco_core.switch_nets(1)) == "pvpnpnpnvn"
    for units in (1, 2, 4):
        nets = vco_core.switch_nets(units)
        pairs = [frozenset(pair) for pair in zip(nets, nets[1:])]
        assert pairs.count(frozenset("pn")) == 5 * units
        assert pairs.count(frozenset(("p", "vss"))) == 2 * units
        assert pairs.count(frozenset(("n", "vss"))) == 2 * units
        assert all(len(pair) == 2 for pair in pairs)


def test_common_centroid_groups():
    print("A B B A groups of eight")
    assert vco_core.abba(8) == [(0, 7, "A"), (8, 15, "B"), (16, 23, "B"), (24, 31, "A")]


def test_snap():
    print("5 nm grid")
    assert vco_core.snap(0.0675) in (0.065, 0.07)
    assert vco_core.snap(-12.3449) == -12.345


def test_merge_sums_fingers_in_either_order():
    print("two fingers of one device, source and drain swapped on the second")
    lines = ["X1 a g b s sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.25 ps=2 w=3 l=0.15",
             "X2 b g a s sky130_fd_pr__nfet_01v8 ad=0.75 pd=4 as=0.125 ps=1 w=3 l=0.15",
             "C1 a s 1f"]
    merged = merge.merge_fingers(lines)
    # net a: 0.5 + 0.125 = 0.625, net b: 0.25 + 0.75 = 1.0; perimeters a: 3 + 1 = 4, b: 2 + 4 = 6
    assert merged[0] == "X1 a g b s sky130_fd_pr__nfet_01v8 ad=0.625 as=1 pd=4 ps=6 w=6 l=0.15 nf=2"
    assert merged[1] == "C1 a s 1f"


def test_merge_splits_a_varactor_node():
    print("varactor fingers with source and drain on one net")
    lines = ["X1 v g v w sky130_fd_pr__pfet_01v8_lvt ad=0.5 pd=2 as=3 ps=10 w=4 l=0.35",
             "X2 v g v w sky130_fd_pr__pfet_01v8_lvt ad=0.5 pd=2 as=0 ps=0 w=4 l=0.35"]
    # net v holds 0.5 + 3 + 0.5 = 4 um^2 and 14 um, split half on each side
    assert merge.merge_fingers(lines) == [
        "X1 v g v w sky130_fd_pr__pfet_01v8_lvt ad=2 as=2 pd=7 ps=7 w=8 l=0.35 nf=2"]


def test_merge_keeps_different_gates_apart():
    print("fingers on different gates stay two devices")
    lines = ["X1 a g1 b s sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15",
             "X2 a g2 b s sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15"]
    assert len(merge.merge_fingers(lines)) == 2


def test_merge_refuses_bad_input():
    print("a multiplier, a missing area and a missing subcircuit fail")
    with pytest.raises(merge.MergeError):
        merge.merge_fingers(["X1 a g b s sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15 m=2"])
    with pytest.raises(merge.MergeError):
        merge.merge_fingers(["X1 a g b s sky130_fd_pr__nfet_01v8 pd=1 as=1 ps=1 w=1 l=0.15"])
    with pytest.raises(merge.MergeError):
        merge.merged_netlist("* nothing here\n")
