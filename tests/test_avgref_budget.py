import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import avgref_budget  # noqa: E402
from offset_budget import BudgetError  # noqa: E402

DECK = "* top\nxr vdda 0 vbn sum zw_ref\n"
CELLS = """.subckt zw_ref vdda vss vbn sum
xa a vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
xb b vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16
.ends
"""
CURRENTS = {"00": 12.5e-6, "01": -12.5e-6, "10": 12.5e-6, "11": -12.5e-6}


def write_run(folder, sensitivities, currents=CURRENTS):
    """sensitivities: {state: {device: A/V}} for xr.xa and xr.xb."""
    (folder / "run.sp").write_text(DECK)
    (folder / "cells.spice").write_text(CELLS)
    for state in avgref_budget.STATES:
        (folder / f"current_{state}").write_text(f"i(vsum) = {currents[state]:.6e}\n")
        lines = [f"m.xr.{name}.msky130_fd_pr__nfet_g5v0d10v5:vth0 = {value:.10e}" for name, value in sensitivities[state].items()]
        (folder / f"sens_{state}").write_text("\n".join(lines) + "\n")
    return folder


def same(values):
    return {state: dict(values) for state in avgref_budget.STATES}


def test_gain_sigma_of_one_device(tmp_path):
    # xa moves every state alike with the sign of its current: gain sensitivity 1e-4 A/V
    sens = {"00": {"xa": 1e-4, "xb": 0.0}, "01": {"xa": -1e-4, "xb": 0.0}, "10": {"xa": 1e-4, "xb": 0.0}, "11": {"xa": -1e-4, "xb": 0.0}}
    figures, devices = avgref_budget.budget(write_run(tmp_path, sens))
    expected = 100 * 1e-4 * 8.2e-3 / math.sqrt(32) / 12.5e-6
    assert figures["iref_ua"] == pytest.approx(12.5)
    assert figures["gain_sigma_pct"] == pytest.approx(expected, rel=1e-6)
    assert figures["gain_3sigma_pct"] == pytest.approx(3 * expected, rel=1e-6)
    assert devices["xr.xa"] == pytest.approx(expected, rel=1e-6)
    assert figures["offset_sigma_na"] == pytest.approx(0, abs=1e-9)


def test_area_halves_sigma_at_four_times(tmp_path):
    # xb has four times the area of xa: half the sigma for the same sensitivity
    sens = {"00": {"xa": 1e-4, "xb": 1e-4}, "01": {"xa": -1e-4, "xb": -1e-4}, "10": {"xa": 1e-4, "xb": 1e-4}, "11": {"xa": -1e-4, "xb": -1e-4}}
    _, devices = avgref_budget.budget(write_run(tmp_path, sens))
    assert devices["xr.xa"] == pytest.approx(2 * devices["xr.xb"], rel=1e-9)


def test_chop_cancels_a_swapped_device(tmp_path):
    # xa raises up in chop low and lowers it in chop high: gone from the window, not from one state
    sens = {"00": {"xa": 1e-4, "xb": 0.0}, "01": {"xa": 0.0, "xb": 0.0}, "10": {"xa": -1e-4, "xb": 0.0}, "11": {"xa": 0.0, "xb": 0.0}}
    figures, _ = avgref_budget.budget(write_run(tmp_path, sens))
    assert figures["gain_sigma_pct"] == pytest.approx(0, abs=1e-12)
    assert figures["offset_sigma_na"] == pytest.approx(0, abs=1e-12)
    assert figures["unchopped_gain_sigma_pct"] == pytest.approx(100 * 0.5e-4 * 8.2e-3 / math.sqrt(32) / 12.5e-6, rel=1e-6)
    assert figures["unchopped_offset_sigma_na"] > 0


def test_offset_from_unequal_up_and_down(tmp_path):
    currents = {"00": 12.6e-6, "01": -12.4e-6, "10": 12.6e-6, "11": -12.4e-6}
    figures, _ = avgref_budget.budget(write_run(tmp_path, same({"xa": 1e-5, "xb": 0.0}), currents))
    assert figures["offset_na"] == pytest.approx(100, rel=1e-6)
    assert figures["iref_ua"] == pytest.approx(12.5, rel=1e-6)


@pytest.mark.parametrize("swapped", [("00", "01"), ("10", "11")])
def test_swapped_states_fail(tmp_path, swapped):
    currents = dict(CURRENTS)
    currents[swapped[0]], currents[swapped[1]] = currents[swapped[1]], currents[swapped[0]]
    with pytest.raises(BudgetError):
        avgref_budget.budget(write_run(tmp_path, same({"xa": 1e-5, "xb": 1e-5}), currents))


def test_missing_state_fails(tmp_path):
    folder = write_run(tmp_path, same({"xa": 1e-5, "xb": 1e-5}))
    (folder / "sens_10").unlink()
    with pytest.raises(OSError):
        avgref_budget.budget(folder)
    assert avgref_budget.main(["avgref_budget.py", str(folder)]) == 1


def test_garbled_current_fails(tmp_path):
    folder = write_run(tmp_path, same({"xa": 1e-5, "xb": 1e-5}))
    (folder / "current_01").write_text("i(vsum) = nan\n")
    with pytest.raises(BudgetError):
        avgref_budget.budget(folder)
    (folder / "current_01").write_text("nothing here\n")
    with pytest.raises(BudgetError):
        avgref_budget.budget(folder)


def test_device_missing_from_one_state_fails(tmp_path):
    sens = same({"xa": 1e-5, "xb": 1e-5})
    del sens["11"]["xb"]
    with pytest.raises(BudgetError):
        avgref_budget.budget(write_run(tmp_path, sens))


def test_groups_add_units_in_quadrature():
    devices = {"xb.xnr01.xu1": 0.3, "xb.xnr02.xu4": 0.4, "xb.xnr1": 0.2, "xr.xc1": 0.1, "xr.xc2": 0.1}
    grouped = avgref_budget.groups(devices)
    assert grouped["xb.xnr.xu"] == pytest.approx(0.5)
    assert grouped["xb.xnr"] == pytest.approx(0.2)
    assert grouped["xr.xc"] == pytest.approx(math.sqrt(0.02))
