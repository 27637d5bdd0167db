import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

import merge_fingers
from merge_fingers import NetlistError

HEAD = ".subckt cell d g s vdd vss\n"
TAIL = "Cw0 d s 1e-15\n.ends cell\n"


def merge(*lines):
    return merge_fingers.merge(HEAD + "".join(line + "\n" for line in lines) + TAIL)


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def parameters(fields):
    return {key: float(value) for key, _, value in (field.partition("=") for field in fields[6:])}


def test_fingers_in_both_orientations_become_one_device():
    # an end finger has more source area than the inner ones
    merged, count, dropped = merge(
        "X0 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=8 w=2 l=0.5",
        "X1 s g d vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.5",
        "X2 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.5",
    )
    (device,) = devices(merged)
    assert device[:6] == ["X0", "d", "g", "s", "vss", "sky130_fd_pr__nfet_01v8"]
    values = parameters(device)
    assert values["m"] == 3 and values["w"] == 2 and values["l"] == 0.5
    # the kit's mismatch sigma goes as 1/sqrt(l w mult)
    assert values["mult"] == 3
    # drain of X0 and X2 (1 + 1) and source of X1 (1): 3 in all
    assert values["ad"] * values["m"] == pytest.approx(3)
    assert values["as"] * values["m"] == pytest.approx(5)
    assert values["pd"] * values["m"] == pytest.approx(12)
    assert values["ps"] * values["m"] == pytest.approx(16)
    assert (count, dropped) == (1, 0)
    assert "Cw0 d s 1e-15" in merged


def test_the_first_finger_sets_the_orientation():
    merged, _, _ = merge(
        "X1 s g d vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.5",
        "X0 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=8 w=2 l=0.5",
    )
    (device,) = devices(merged)
    assert device[:4] == ["X1", "s", "g", "d"]
    values = parameters(device)
    # X1 has source area 1 on d, X0 has source area 3 on s
    assert values["ad"] * values["m"] == pytest.approx(4)
    assert values["as"] * values["m"] == pytest.approx(2)


def test_other_sizes_gates_and_bodies_stay_apart():
    merged, count, _ = merge(
        "X0 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.5",
        "X1 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=1",
        "X2 d s s vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.5",
        "X3 d g s vdd sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.5",
        "X4 d g s vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=2 l=0.5",
    )
    assert count == 5
    assert [fields[0] for fields in devices(merged)] == ["X0", "X1", "X2", "X3", "X4"]


def test_shorted_dummies_are_dropped_and_tied_ones_kept():
    merged, count, dropped = merge(
        "X0 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1.5k ps=4 w=2 l=0.5",
        "X1 vdd vdd vdd vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.5",
        "X2 d vss d vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=2 l=0.5",
    )
    assert (count, dropped) == (2, 1)
    kept = devices(merged)
    assert [fields[0] for fields in kept] == ["X1", "X2"]
    # drain and source on one net share its area evenly
    values = parameters(kept[1])
    assert values["ad"] == pytest.approx(1.5) and values["as"] == pytest.approx(1.5)


def test_capacitors_and_suffixes_pass_through():
    merged, count, _ = merge(
        "X9 d s sky130_fd_pr__cap_mim_m3_1 l=30 w=30",
        "X0 d g s vss sky130_fd_pr__nfet_01v8 ad=2.5k pd=4 as=1 ps=4 w=2 l=500m",
    )
    assert "X9 d s sky130_fd_pr__cap_mim_m3_1 l=30 w=30" in merged
    values = parameters(devices(merged)[1])
    assert values["ad"] == 2500 and values["l"] == 0.5


def test_garbled_or_missing_input_fails(tmp_path):
    with pytest.raises(NetlistError, match="no .subckt"):
        merge_fingers.merge("X0 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.5\n")
    with pytest.raises(NetlistError, match="unparsed"):
        merge_fingers.merge(HEAD + "X0 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 0.5\n" + TAIL)
    with pytest.raises(NetlistError, match="no ad"):
        merge_fingers.merge(HEAD + "X0 d g s vss sky130_fd_pr__nfet_01v8 pd=4 as=1 ps=4 w=2 l=0.5\n" + TAIL)
    with pytest.raises(NetlistError, match="mult already set"):
        merge_fingers.merge(HEAD + "X0 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.5 mult=2\n" + TAIL)
    with pytest.raises(NetlistError, match="not a number"):
        merge_fingers.merge(HEAD + "X0 d g s vss sky130_fd_pr__nfet_01v8 ad=1x pd=4 as=1 ps=4 w=2 l=0.5\n" + TAIL)
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
