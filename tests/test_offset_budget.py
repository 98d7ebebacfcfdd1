import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import offset_budget  # noqa: E402
from offset_budget import BudgetError  # noqa: E402

DECK = Path(__file__).parent / "cases" / "budget" / "deck.sp"


def write_sens(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_sigma_adds_in_quadrature(tmp_path):
    sens = write_sens(tmp_path / "sens.txt", [
        "m.xn.msky130_fd_pr__nfet_g5v0d10v5:vth0 = 1.0e-4",
        "m.xa.xp.msky130_fd_pr__pfet_g5v0d10v5:vth0 = -2.0e-4",
        "m.xa.xp.msky130_fd_pr__pfet_g5v0d10v5:lvth0 = 5.0e-1",
    ])
    total, groups = offset_budget.budget(offset_budget.read_sensitivities(sens), offset_budget.read_circuits([DECK]))
    nmos = 1.0e-4 * 8.2e-3 / 8
    pmos = 2.0e-4 * 12e-3 / 6
    assert total == pytest.approx(math.hypot(nmos, pmos), rel=1e-9)
    assert groups["xa.xp"] == pytest.approx(pmos, rel=1e-9)


def test_kit_spread_follows_the_device_kind(tmp_path):
    # the same sensitivity on a PMOS of the same area weighs 12/8.2 more
    sens = write_sens(tmp_path / "sens.txt", ["m.xa.xq.msky130_fd_pr__nfet_g5v0d10v5:vth0 = 1.0e-4"])
    total, _ = offset_budget.budget(offset_budget.read_sensitivities(sens), offset_budget.read_circuits([DECK]))
    assert total == pytest.approx(1.0e-4 * 8.2e-3 / 2, rel=1e-9)


def test_wrong_master_fails(tmp_path):
    sens = write_sens(tmp_path / "sens.txt", ["m.xn.msky130_fd_pr__pfet_g5v0d10v5:vth0 = 1.0e-4"])
    with pytest.raises(BudgetError, match="no threshold spread"):
        offset_budget.budget(offset_budget.read_sensitivities(sens), offset_budget.read_circuits([DECK]))


def test_unknown_instance_fails(tmp_path):
    sens = write_sens(tmp_path / "sens.txt", ["m.xa.xz.msky130_fd_pr__nfet_g5v0d10v5:vth0 = 1.0e-4"])
    with pytest.raises(BudgetError, match="no instance xz"):
        offset_budget.budget(offset_budget.read_sensitivities(sens), offset_budget.read_circuits([DECK]))


def test_no_sensitivity_fails(tmp_path):
    sens = write_sens(tmp_path / "sens.txt", ["garbled line", ""])
    with pytest.raises(BudgetError, match="no vth0"):
        offset_budget.budget(offset_budget.read_sensitivities(sens), offset_budget.read_circuits([DECK]))


def test_missing_file_fails(tmp_path):
    assert offset_budget.main(["offset_budget.py", str(tmp_path / "none.txt"), str(DECK)]) == 1


def test_nan_sensitivity_fails(tmp_path):
    sens = write_sens(tmp_path / "sens.txt", ["m.xn.msky130_fd_pr__nfet_g5v0d10v5:vth0 = nan"])
    with pytest.raises(BudgetError, match="no finite"):
        offset_budget.read_sensitivities(sens)
