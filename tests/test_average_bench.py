"""Tests of the averaging bench's post script (benches/measure.py average) on written records."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import averaging  # noqa: E402
import measure  # noqa: E402

UA = 1e-6
CINT = 56e-12
STEP = 10e-9
STOP = 214.5e-6
COLUMNS = ("time", "ix", "iy", "ibias", "iout", "ivdda", "ivddl", "vdda_v", "vddl_v", "done_level", "mode_level",
           "avg_level", "hold_level", "d_level", "chop_level", "vint", "vsum", "vcref")


@pytest.fixture(autouse=True)
def corner_supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")


def written_record(path, averaged_error=(0, 0, 0, 0, 0), swap=False, run_iy=None, vddl=1.8):
    """average.txt as the deck writes it: the loop of each averaging segment from the averaging
    model, whose input is the run-mode output plus averaged_error (A) at each point."""
    time = np.arange(0, STOP + STEP / 2, STEP)
    ix, iy, iout = np.zeros(time.size), np.zeros(time.size), np.zeros(time.size)
    d, vint = np.zeros(time.size), np.zeros(time.size)
    for index, ((x, y), (start, stop)) in enumerate(zip(measure.AVERAGE_POINTS, measure.AVERAGE_RUN_WINDOWS)):
        window = (time > start - 1.0e-6 + STEP / 2) & (time <= stop + STEP / 2)
        ix[window], iy[window] = x, y if run_iy is None else run_iy
        iout[window] = x * y / 10e-6
        first = measure.AVERAGE_FIRST_CYCLE + index * measure.AVERAGE_SEGMENT
        cycles = measure.AVERAGE_SEGMENT
        _, trace = averaging.Loop(averaging.Integrator(CINT)).run(
            np.full(2 * cycles, x * y / 10e-6 + averaged_error[index]), win=0)
        segment = (time >= first * 1e-6) & (time < (first + cycles) * 1e-6)
        ix[segment], iy[segment] = x, y
        local = time[segment] / 1e-6 - first
        cycle = local.astype(int)
        ends = np.array([0.0] + [v for _, v in trace])
        bits = np.array([bit for bit, _ in trace])
        d[segment] = (1 - bits[cycle] if swap else bits[cycle]) * vddl
        vint[segment] = ends[cycle] + (ends[cycle + 1] - ends[cycle]) * (local - cycle)
    done = (time > 13e-6) * vddl
    mode = (time > 21.5e-6) * vddl
    avg = (time > 23e-6) * vddl
    table = {
        "time": time, "ix": ix, "iy": iy, "ibias": np.full(time.size, 10 * UA), "iout": iout,
        "ivdda": np.full(time.size, -0.58e-3), "ivddl": np.full(time.size, -2e-6),
        "vdda_v": np.full(time.size, 3.3), "vddl_v": np.full(time.size, vddl),
        "done_level": done, "mode_level": mode, "avg_level": avg, "hold_level": vddl - avg,
        "d_level": d, "chop_level": np.zeros(time.size), "vint": vint, "vsum": np.zeros(time.size),
        "vcref": np.clip(time - 1e-6, 0, None) * 1e-6 / CINT,
    }
    lines = [" ".join(COLUMNS)] + [" ".join(f"{table[name][k]:.9e}" for name in COLUMNS) for k in range(time.size)]
    (path / "average.txt").write_text("\n".join(lines) + "\n")


def test_a_perfect_averager_reads_the_run_mode_output(tmp_path):
    written_record(tmp_path)
    figures = measure.average(tmp_path)
    assert figures["avg_error_pct"] < 0.02
    assert figures["cint_pf"] == pytest.approx(56, rel=1e-3)
    assert figures["iref_ua"] == pytest.approx(12.5)
    assert figures["average_1_na"] == pytest.approx(10000, abs=2)
    assert figures["average_2_na"] == pytest.approx(-10000, abs=2)
    assert figures["avg_power_mw"] == pytest.approx(3.3 * 0.58 + 1.8 * 0.002, rel=1e-6)


@pytest.mark.parametrize("point", [0, 2, 4])
def test_an_error_at_one_point_is_the_figure(tmp_path, point):
    error = [0.0] * 5
    error[point] = 60e-9
    written_record(tmp_path, averaged_error=error)
    assert measure.average(tmp_path)["avg_error_pct"] == pytest.approx(0.6, abs=0.02)


def test_the_worst_point_wins_in_either_order(tmp_path):
    written_record(tmp_path, averaged_error=(30e-9, 0, 0, 0, -80e-9))
    first = measure.average(tmp_path)["avg_error_pct"]
    written_record(tmp_path, averaged_error=(-80e-9, 0, 0, 0, 30e-9))
    second = measure.average(tmp_path)["avg_error_pct"]
    assert first == pytest.approx(0.8, abs=0.02)
    assert second == pytest.approx(0.8, abs=0.02)


def test_a_swapped_d_reads_far_off(tmp_path):
    written_record(tmp_path, swap=True)
    assert measure.average(tmp_path)["avg_error_pct"] > 50


def test_an_input_not_applied_fails(tmp_path):
    written_record(tmp_path, run_iy=0.0)
    with pytest.raises(measure.MeasureError, match="iy reads"):
        measure.average(tmp_path)


def test_a_supply_not_the_corners_fails(tmp_path, monkeypatch):
    written_record(tmp_path)
    monkeypatch.setenv("SIGNOFF_VDD", "3.0")
    with pytest.raises(measure.MeasureError, match="VDDA reads"):
        measure.average(tmp_path)
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(measure.MeasureError, match="SIGNOFF_VDD"):
        measure.average(tmp_path)


def test_a_missing_column_fails(tmp_path):
    written_record(tmp_path)
    path = tmp_path / "average.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.average(tmp_path)


def test_a_garbled_line_fails(tmp_path):
    written_record(tmp_path)
    path = tmp_path / "average.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.average(tmp_path)


def test_charge_balance_refuses_a_record_past_its_data():
    time = np.arange(0, 20e-6, STEP)
    with pytest.raises(measure.MeasureError, match="not all in the record"):
        measure.charge_balance(time, np.zeros(time.size), np.zeros(time.size), 3, 8, 30, 12.5 * UA, 12.5 * UA, CINT)
