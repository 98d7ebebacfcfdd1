"""Tests of the power-up bench's figures on records with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure import FS, IB, POWERUP_INPUT_START, POWERUP_POINT, POWERUP_POINTS, MeasureError  # noqa: E402
from test_measure import write_table, write_values  # noqa: E402

VDDA = 3.3
VDDL = 1.8
WAIT = 20e-6
STEP = 20e-9
CAL_TIME = 10.95e-6


def record(ramp, gain=1.0, offsets=(20e-9, 20e-9), wait=WAIT, start_v=0.0, iy_scale=1.0, pin_above=None,
           reference=IB, done=True, code=31):
    """Columns of one power-up record: linear ramps, RST_N after the wait, DONE CAL_TIME later, then the
    input points; iout = gain ix iy / IB plus offsets[0] before the last point and offsets[1] in it."""
    release = np.ceil((ramp + wait) / 1e-6 + 1e-6) * 1e-6 + 50e-9
    start = release + POWERUP_INPUT_START
    stop = start + len(POWERUP_POINTS) * POWERUP_POINT + 0.5e-6
    time = np.arange(0, stop, STEP)
    rising = np.clip(time / ramp, 0, 1)
    vdda = start_v + (VDDA - start_v) * rising
    vddl = start_v + (VDDL - start_v) * rising

    index = np.clip(((time - start) // POWERUP_POINT).astype(int), -1, len(POWERUP_POINTS) - 1)
    ix = np.where(index >= 0, [POWERUP_POINTS[k][0] for k in np.maximum(index, 0)], 0.0)
    iy = np.where(index >= 0, [POWERUP_POINTS[k][1] for k in np.maximum(index, 0)], 0.0) * iy_scale
    offset = np.where(index == len(POWERUP_POINTS) - 1, offsets[1], offsets[0])
    finished = release + CAL_TIME
    columns = {
        "time": time, "ix": ix, "iy": iy, "iref": reference * rising, "ibias": IB * rising,
        "iout": gain * ix * iy / IB + offset, "vdda_v": vdda, "vddl_v": vddl,
        "rst_level": VDDL * np.clip((time - release) / 2e-9, 0, 1),
        "done_level": VDDL * (done and 1.0) * (time > finished),
        "saturated_level": 0 * time, "code": np.where(time > finished, code, 32),
        "vbn": np.minimum(vdda, 1.1) if pin_above is None else vdda + pin_above,
    }
    return columns


def write(folder, ramps=None, wait=WAIT):
    ramps = ramps or {}
    for ramp in (2e-6, 50e-6):
        columns = ramps.get(ramp) or record(ramp)
        write_table(folder / f"powerup_{ramp * 1e6:g}.txt", **columns)
    write_values(folder / "powerup_values.txt", wait=wait)
    return folder


@pytest.fixture(autouse=True)
def corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDDA))
    monkeypatch.setenv("SIGNOFF_VDDL", str(VDDL))


def test_powerup_known_gain_and_offset(tmp_path):
    figures = measure.powerup(write(tmp_path, {2e-6: record(2e-6, gain=0.97), 50e-6: record(50e-6, gain=0.97)}))
    # |0.97 * (-10 uA) + 20 nA + 10 uA| = 0.32 uA at the negative products
    assert figures["error_pct"] == pytest.approx(3.2, abs=1e-6)
    assert figures["offset_after_na"] == pytest.approx(20, abs=1e-6)
    assert figures["code_2"] == 31
    assert figures["cal_time_us_2"] == pytest.approx(10.95, abs=0.03)
    assert figures["wait_us"] == pytest.approx(20)


def test_powerup_inverted_output_reads_two_hundred_percent(tmp_path):
    figures = measure.powerup(write(tmp_path, {50e-6: record(50e-6, gain=-1.0)}))
    assert figures["error_pct"] == pytest.approx(200.2, abs=1e-6)
    assert figures["error_pct_2"] == pytest.approx(0.2, abs=1e-6)


def test_powerup_half_gain_reads_fifty_percent(tmp_path):
    figures = measure.powerup(write(tmp_path, {2e-6: record(2e-6, gain=0.5, offsets=(0, 0))}))
    assert figures["error_pct"] == pytest.approx(50, abs=1e-6)


@pytest.mark.parametrize("first, second", [(20e-9, 60e-9), (60e-9, 20e-9)])
def test_powerup_worst_offset_of_both_ramps(tmp_path, first, second):
    figures = measure.powerup(write(tmp_path, {2e-6: record(2e-6, offsets=(first, first)),
                                               50e-6: record(50e-6, offsets=(second, second))}))
    assert figures["offset_after_na"] == pytest.approx(60, abs=1e-6)


@pytest.mark.parametrize("offsets", [(10e-9, -80e-9), (-80e-9, 10e-9)])
def test_powerup_worst_offset_of_both_zero_points(tmp_path, offsets):
    figures = measure.powerup(write(tmp_path, {50e-6: record(50e-6, offsets=offsets)}))
    assert figures["offset_after_na"] == pytest.approx(80, abs=1e-6)


@pytest.mark.parametrize("case, message", [
    (dict(wait=15e-6), "under the 20 us wait"),
    (dict(start_v=0.5), "not from 0 V"),
    (dict(iy_scale=0.0), "iy reads"),
    (dict(iy_scale=0.98), "iy reads"),
    (dict(pin_above=0.05), "above VDDA"),
    (dict(reference=5e-6), "IBIAS reference"),
    (dict(done=False), "DONE never rises"),
])
def test_powerup_fails_on_inputs_not_as_claimed(tmp_path, case, message):
    with pytest.raises(MeasureError, match=message):
        measure.powerup(write(tmp_path, {50e-6: record(50e-6, **case)}))


def test_powerup_fails_on_wrong_ramp(tmp_path):
    folder = write(tmp_path, {50e-6: record(10e-6)})
    with pytest.raises(MeasureError, match="not a ramp of 50 us"):
        measure.powerup(folder)


def test_powerup_fails_on_wrong_corner_supply(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.0")
    with pytest.raises(MeasureError, match="not at 3 V"):
        measure.powerup(write(tmp_path))


def test_powerup_fails_on_missing_record(tmp_path):
    write(tmp_path)
    (tmp_path / "powerup_50.txt").unlink()
    with pytest.raises(MeasureError, match="powerup_50.txt: missing"):
        measure.powerup(tmp_path)


def test_powerup_fails_on_garbled_record(tmp_path):
    write(tmp_path)
    path = tmp_path / "powerup_2.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        measure.powerup(tmp_path)


def test_powerup_fails_on_missing_wait(tmp_path):
    write(tmp_path)
    (tmp_path / "powerup_values.txt").write_text("delay = 1e-05\n")
    with pytest.raises(MeasureError, match="missing wait"):
        measure.powerup(tmp_path)


def test_powerup_fails_when_code_moves_after_done(tmp_path):
    columns = record(50e-6)
    columns["code"] = np.where(columns["time"] > columns["time"][-1] - 1e-6, 30, columns["code"])
    with pytest.raises(MeasureError, match="not one code"):
        measure.powerup(write(tmp_path, {50e-6: columns}))
