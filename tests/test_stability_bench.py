"""Tests of benches/stability.py: the break that it makes in the extracted core, and its deck."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import stability  # noqa: E402
from measure import STABILITY_LOOPS, STABILITY_POINTS, MeasureError  # noqa: E402

PFET = "sky130_fd_pr__pfet_g5v0d10v5"


def follower(loop, number, flipped=False, width=12, length=1, gate=None):
    drain, source = ("VSS", f"{loop}_fg") if flipped else (f"{loop}_fg", "VSS")
    return (f"X{number} {drain} {gate or loop + '_y'} {source} {loop}_bw {PFET} "
            f"ad=1.74 pd=12.29 as=1.74 ps=12.29 w={width} l={length}")


def extracted(extra=(), fingers=None):
    """A flat zw_core in the form that Magic extracts, two fingers of the follower a loop."""
    lines = ["* The cells of bench stability", ".subckt zw_core VDDA VSS vbn vcn vbp vcp i1a i1b i2a i2b ocore"]
    number = 0
    for loop in STABILITY_LOOPS:
        for finger in fingers or (follower(loop, 0), follower(loop, 0, flipped=True)):
            lines.append(finger.replace("X0 ", f"X{number} ", 1))
            number += 1
        lines.append(f"X{number} {loop}_y {loop}_yc VSS sky130_fd_pr__res_high_po w=1 l=12")
        lines.append(f"X{number + 1} {loop}_fg vcp {loop}_ps0 {loop}_ps0 {PFET} w=12 l=4")
        lines.append(f"Cw{number} VSS {loop}_y 1.2e-14")
        number += 2
    lines += list(extra) + [".ends", ".subckt zw_bias VDDA VSS vbn vcn vbp vcp", ".ends"]
    return "\n".join(lines) + "\n"


def test_open_loops_moves_every_finger():
    opened = stability.open_loops(extracted())
    for loop in STABILITY_LOOPS:
        gated = [line for line in opened.splitlines() if f" {loop}_yg " in line and PFET in line]
        assert len(gated) == 2
        assert f"vinj_{loop} {loop}_yg {loop}_y dc 0 ac 0" in opened
        assert f"iinj_{loop} VSS {loop}_yg dc 0 ac 0" in opened
    # the compensation and the wiring capacitance stay on y
    assert f"{STABILITY_LOOPS[0]}_y {STABILITY_LOOPS[0]}_yc" in opened
    assert f"VSS {STABILITY_LOOPS[0]}_y 1.2e-14" in opened
    core = opened[opened.index(".subckt zw_core"):]
    assert core.index("iinj_xs2_xb") < core.index(".ends")


def test_open_loops_fails_on_schematic():
    schematic = ".subckt zw_core VDDA VSS vbn vcn vbp vcp i1a i1b i2a i2b ocore\nxs1 a b zw_squarer\n.ends\n"
    with pytest.raises(MeasureError, match="needs the extracted core"):
        stability.open_loops(schematic)


def test_open_loops_fails_on_missing_finger():
    lines = extracted().splitlines()
    lines.remove(follower("xs1_xa", 1, flipped=True))
    with pytest.raises(MeasureError, match="xs1_xa has 1 fingers of W = 12 um"):
        stability.open_loops("\n".join(lines) + "\n")


@pytest.mark.parametrize("device, message", [
    (f"X90 xs1_xb_s xs1_xb_y VSS VSS {PFET} w=12 l=1", "no finger of the follower"),
    (f"X90 xs1_xb_fg xs1_xb_y VSS xs1_xb_bw {PFET} w=12 l=2", "L = 2 um"),
    ("X90 xs1_xb_fg xs1_xb_y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1", "no finger of the follower"),
])
def test_open_loops_fails_on_other_device_on_y(device, message):
    with pytest.raises(MeasureError, match=message):
        stability.open_loops(extracted(extra=[device]))


def test_open_loops_fails_on_wrong_width():
    text = extracted().replace("w=12 l=1", "w=16 l=1")
    with pytest.raises(MeasureError, match="not 24 um"):
        stability.open_loops(text)


def test_open_loops_fails_on_net_taken():
    with pytest.raises(MeasureError, match="xs2_xa_yg exists already"):
        stability.open_loops(extracted(extra=["X91 xs2_xa_yg VSS sky130_fd_pr__res_high_po w=1 l=1"]))


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "0 definitions of zw_core"),
    (".subckt zw_core VDDA VSS\nX0 a b c\n", "no .ends"),
])
def test_open_loops_fails_on_garbled_netlist(text, message):
    with pytest.raises(MeasureError, match=message):
        stability.open_loops(text)


def test_open_loops_fails_on_continuation():
    text = extracted().replace(" w=1 l=12", "\n+ w=1 l=12", 1)
    with pytest.raises(MeasureError, match="continuation"):
        stability.open_loops(text)


def test_deck_covers_every_loop_and_point():
    deck = stability.deck("/kit/header.spice", "opened.spice")
    for point, (ix, iy) in enumerate(STABILITY_POINTS):
        assert f"alterparam ix={ix:g}\nalterparam iy={iy:g}\n" in deck
        for loop in STABILITY_LOOPS:
            assert f"wrdata loop_{point}_{loop}.txt tv_re tv_im ti_re ti_im" in deck
    assert deck.count("ac dec 40 1k 1g") == 2 * len(STABILITY_POINTS) * len(STABILITY_LOOPS)
    assert ".include /kit/header.spice\n.include opened.spice\n" in deck


def test_open_loops_fails_without_follower():
    lines = extracted().splitlines()
    for flipped, number in ((False, 4), (True, 5)):
        lines.remove(follower("xs1_xb", number, flipped=flipped))
    with pytest.raises(MeasureError, match="nothing is gated from xs1_xb_y"):
        stability.open_loops("\n".join(lines) + "\n")
