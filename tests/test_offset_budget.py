import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import offset_budget  # noqa: E402
from offset_budget import BudgetError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "budget"
DECK = CASES / "deck.sp"
KINDS = {
    "xa.xp": "pfet_g5v0d10v5",
    "xa.xq": "nfet_g5v0d10v5",
    "xn": "nfet_g5v0d10v5",
    "xm": "nfet_g5v0d10v5",
    "xc": "nfet_g5v0d10v5",
    "xd0": "nfet_g5v0d10v5",
    "xd1": "nfet_g5v0d10v5",
    "xl": "nfet_01v8",
    "xk": "pfet_01v8",
}


def sens_lines(values, kinds=KINDS):
    """Lines as ngspice prints them, zero for each device not in values."""
    lines = ["vdda = 0.0000000000e+00"]
    for path, kind in kinds.items():
        value = values.get(path, 0.0)
        lines.append(f"m.{path}.msky130_fd_pr__{kind}:lvth0 = 5.0e-01")
        lines.append(f"m.{path}.msky130_fd_pr__{kind}:vth0 = {value:.10e}")
        lines.append(f"m.{path}.msky130_fd_pr__{kind}_delvto = nan")
    return lines


def write_sens(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def run_budget(tmp_path, values, deck=DECK):
    sens = write_sens(tmp_path / "sens.txt", sens_lines(values))
    return offset_budget.budget(offset_budget.read_sensitivities(sens), offset_budget.read_circuits([deck]))


def test_sigma_adds_in_quadrature(tmp_path):
    total, groups = run_budget(tmp_path, {"xn": 1.0e-4, "xa.xp": -2.0e-4})
    nmos = 1.0e-4 * 8.2e-3 / 8
    pmos = 2.0e-4 * 12e-3 / 8
    assert total == pytest.approx(math.hypot(nmos, pmos), rel=1e-9)
    assert groups["xa.xp"] == pytest.approx(pmos, rel=1e-9)
    assert groups["xn"] == pytest.approx(nmos, rel=1e-9)


def test_kit_spread_follows_the_device_kind(tmp_path):
    # same area: the PMOS weighs 12/8.2 more
    nmos, _ = run_budget(tmp_path, {"xn": 1.0e-4})
    pmos, _ = run_budget(tmp_path, {"xa.xp": 1.0e-4})
    assert nmos == pytest.approx(1.0e-4 * 8.2e-3 / 8, rel=1e-9)
    assert pmos == pytest.approx(1.0e-4 * 12e-3 / 8, rel=1e-9)


def test_spread_falls_with_root_area(tmp_path):
    total, _ = run_budget(tmp_path, {"xa.xq": 1.0e-4})
    assert total == pytest.approx(1.0e-4 * 8.2e-3 / 2, rel=1e-9)


def test_kit_mult_divides_the_area(tmp_path):
    total, _ = run_budget(tmp_path, {"xm": 1.0e-4})
    assert total == pytest.approx(1.0e-4 * 8.2e-3 / 8 / 2, rel=1e-9)


def test_m_copies_share_one_draw(tmp_path):
    total, _ = run_budget(tmp_path, {"xc": 1.0e-4})
    assert total == pytest.approx(1.0e-4 * 8.2e-3 / 8, rel=1e-9)


def test_nfet_01v8_size_factor(tmp_path):
    # 3.356 mV um times 1.0978 from swx_vth at w=4 l=1, over 2 um
    total, _ = run_budget(tmp_path, {"xl": 1.0e-4})
    assert total == pytest.approx(1.0e-4 * 1.8421e-3, rel=1e-4)


def test_pfet_01v8_on_a_continued_line(tmp_path):
    total, _ = run_budget(tmp_path, {"xk": 1.0e-4})
    assert total == pytest.approx(1.0e-4 * 5.856e-3 / 2, rel=1e-9)


def test_group_joins_numbered_copies(tmp_path):
    _, groups = run_budget(tmp_path, {"xd0": 1.0e-4, "xd1": 2.0e-4})
    assert groups["xd"] == pytest.approx(math.hypot(1.0e-4, 2.0e-4) * 8.2e-3 / 8, rel=1e-9)


def test_ngspice_output(tmp_path):
    # real sens i(vdn) excerpt; 1600 mismatch samples of the same bias gave 59.5 nA
    total, groups = offset_budget.budget(
        offset_budget.read_sensitivities(CASES / "sens_four.txt"),
        offset_budget.read_circuits([CASES / "four.sp"]),
    )
    assert total == pytest.approx(60.29e-9, rel=1e-3)
    assert groups["xd.xn"] == pytest.approx(total, rel=1e-9)
    assert groups["xd.xl"] == 0


@pytest.mark.parametrize("nmos, pmos, first", [(3.0e-4, 1.0e-4, "xn"), (1.0e-4, 3.0e-4, "xa.xp")])
def test_listing_starts_with_the_largest(tmp_path, capsys, nmos, pmos, first):
    sens = write_sens(tmp_path / "sens.txt", sens_lines({"xn": nmos, "xa.xp": pmos}))
    assert offset_budget.main(["offset_budget.py", str(sens), str(DECK)]) == 0
    lines = capsys.readouterr().out.split("\n")
    expected = math.hypot(nmos * 8.2e-3 / 8, pmos * 12e-3 / 8)
    assert lines[0] == f"sigma_na = {expected * 1e9:.4g}"
    assert lines[1].split()[-1] == first


def test_wrong_master_fails(tmp_path):
    kinds = dict(KINDS, xn="pfet_g5v0d10v5")
    sens = write_sens(tmp_path / "sens.txt", sens_lines({"xn": 1.0e-4}, kinds))
    with pytest.raises(BudgetError, match="deck has"):
        offset_budget.budget(offset_budget.read_sensitivities(sens), offset_budget.read_circuits([DECK]))


def test_unknown_instance_fails(tmp_path):
    lines = sens_lines({}) + ["m.xa.xz.msky130_fd_pr__nfet_g5v0d10v5:vth0 = 1.0e-4"]
    sens = write_sens(tmp_path / "sens.txt", lines)
    with pytest.raises(BudgetError, match="xa.xz: no instance"):
        offset_budget.budget(offset_budget.read_sensitivities(sens), offset_budget.read_circuits([DECK]))


def test_device_without_sensitivity_fails(tmp_path):
    kinds = {path: kind for path, kind in KINDS.items() if path != "xm"}
    sens = write_sens(tmp_path / "sens.txt", sens_lines({}, kinds))
    with pytest.raises(BudgetError, match="xm: no vth0 sensitivity"):
        offset_budget.budget(offset_budget.read_sensitivities(sens), offset_budget.read_circuits([DECK]))


def test_no_sensitivity_fails(tmp_path):
    sens = write_sens(tmp_path / "sens.txt", ["garbled line", ""])
    with pytest.raises(BudgetError, match="no vth0 sensitivity found"):
        offset_budget.budget(offset_budget.read_sensitivities(sens), offset_budget.read_circuits([DECK]))


def test_garbled_value_fails(tmp_path):
    sens = write_sens(tmp_path / "sens.txt", ["m.xn.msky130_fd_pr__nfet_g5v0d10v5:vth0 = 1.0e-4x"])
    with pytest.raises(BudgetError, match="no number"):
        offset_budget.read_sensitivities(sens)


def test_nan_sensitivity_fails(tmp_path):
    sens = write_sens(tmp_path / "sens.txt", ["m.xn.msky130_fd_pr__nfet_g5v0d10v5:vth0 = nan"])
    with pytest.raises(BudgetError, match="no finite"):
        offset_budget.read_sensitivities(sens)


def test_repeated_sensitivity_fails(tmp_path):
    sens = write_sens(tmp_path / "sens.txt", sens_lines({}) + sens_lines({}))
    with pytest.raises(BudgetError, match="twice"):
        offset_budget.read_sensitivities(sens)


@pytest.mark.parametrize("deck, message", [
    ("width_missing.sp", "xn: no w"),
    ("width_expression.sp", "not a plain number"),
    ("low_threshold.sp", "no threshold spread"),
    ("no_subcircuit.sp", "no subcircuit pair"),
])
def test_unusable_deck_fails(tmp_path, deck, message):
    kinds = {"xn": "nfet_01v8_lvt" if deck == "low_threshold.sp" else "nfet_g5v0d10v5"}
    sens = write_sens(tmp_path / "sens.txt", sens_lines({"xn": 1.0e-4}, kinds))
    with pytest.raises(BudgetError, match=message):
        offset_budget.budget(offset_budget.read_sensitivities(sens), offset_budget.read_circuits([CASES / deck]))


def test_missing_file_fails(tmp_path):
    assert offset_budget.main(["offset_budget.py", str(tmp_path / "none.txt"), str(DECK)]) == 1
    sens = write_sens(tmp_path / "sens.txt", sens_lines({}))
    assert offset_budget.main(["offset_budget.py", str(sens), str(tmp_path / "none.sp")]) == 1
    assert offset_budget.main(["offset_budget.py", str(sens)]) == 1
