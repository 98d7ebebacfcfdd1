"""Tests of benches/measure_integrator.py on signals with known figures."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure_integrator  # noqa: E402
from measure import MeasureError  # noqa: E402
from test_measure import two_pole, two_pole_answer, write_table, write_values  # noqa: E402

UA = 1e-6
VDD = 3.3


@pytest.fixture(autouse=True)
def corner_supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


def run_cli(bench, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "measure_integrator.py"), bench],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


# Loop gain: A0 / ((1 + s/p1)(1 + s/p2)), whose crossover and margin are known in closed form


FREQUENCY = np.logspace(2, 9, 281)


def write_stability(folder, loops, currents=(0.0, 22.5 * UA, -22.5 * UA), vdda=VDD):
    for n, loop in enumerate(loops):
        write_table(folder / f"loop_{n}.txt", frequency=FREQUENCY, tre=loop.real, tim=loop.imag)
    values = {"vdda": vdda}
    for n, current in enumerate(currents):
        level = 0.0 if n == 0 else 10 * UA
        values.update({f"ix_{n}": level, f"iy_{n}": math.copysign(level, current), f"icint_{n}": current})
    write_values(folder / "avgstability_values.txt", **values)


@pytest.mark.parametrize("pole2", [1e6, 3e6, 8e6])
def test_loop_margin_two_pole(pole2):
    loop = two_pole(FREQUENCY, 1e4, 300.0, pole2)
    crossover, margin, _ = measure_integrator.loop_margin(FREQUENCY, loop, "t")
    expected_crossover, expected_margin = two_pole_answer(1e4, 300.0, pole2)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.3)


def test_loop_margin_catches_factor_two():
    """Twice the gain moves the crossover up and the margin down by clear amounts."""
    one = measure_integrator.loop_margin(FREQUENCY, two_pole(FREQUENCY, 1e4, 300.0, 3e6), "t")
    two = measure_integrator.loop_margin(FREQUENCY, two_pole(FREQUENCY, 2e4, 300.0, 3e6), "t")
    assert two[0] / one[0] > 1.3
    assert one[1] - two[1] > 10


def test_loop_margin_dominant_pole_below_sweep():
    """A pole far below the sweep leaves -90 deg at its start, which is still negative feedback."""
    loop = two_pole(FREQUENCY, 1e7, 0.1, 3e6)
    crossover, margin, _ = measure_integrator.loop_margin(FREQUENCY, loop, "t")
    expected_crossover, expected_margin = two_pole_answer(1e7, 0.1, 3e6)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.3)
    with pytest.raises(MeasureError, match="not negative feedback"):
        measure_integrator.loop_margin(FREQUENCY, -loop, "t")


def test_loop_margin_fails_on_positive_feedback():
    with pytest.raises(MeasureError, match="not negative feedback"):
        measure_integrator.loop_margin(FREQUENCY, -two_pole(FREQUENCY, 1e4, 300.0, 3e6), "t")


def test_loop_margin_fails_without_crossover():
    with pytest.raises(MeasureError, match="never falls"):
        measure_integrator.loop_margin(FREQUENCY, two_pole(FREQUENCY, 1e12, 1e6, 1e12), "t")


def test_loop_margin_fails_without_gain():
    with pytest.raises(MeasureError, match="no loop gain"):
        measure_integrator.loop_margin(FREQUENCY, two_pole(FREQUENCY, 0.5, 300.0, 3e6), "t")


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_stability_picks_worst(tmp_path, order):
    poles = [1e6, 3e6, 8e6]
    loops = [two_pole(FREQUENCY, 1e4, 300.0, poles[k]) for k in order]
    write_stability(tmp_path, loops)
    figures = measure_integrator.stability(tmp_path)
    crossover, margin = two_pole_answer(1e4, 300.0, 1e6)
    assert figures["worst_record"] == order.index(0)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["unity_gain_mhz"] == pytest.approx(crossover / 1e6, rel=0.01)
    zero_crossover, _ = two_pole_answer(1e4, 300.0, poles[order[0]])
    assert figures["unity_gain_zero_mhz"] == pytest.approx(zero_crossover / 1e6, rel=0.01)


def good_loops():
    return [two_pole(FREQUENCY, 1e4, 300.0, 3e6)] * 3


@pytest.mark.parametrize("currents, message", [
    ((2 * UA, 22.5 * UA, -22.5 * UA), "at zero input"),
    ((0.0, 11.25 * UA, -22.5 * UA), "not 22.5 uA"),
    ((0.0, 22.5 * UA, 22.5 * UA), "both ways"),
])
def test_stability_checks_cint_current(tmp_path, currents, message):
    write_stability(tmp_path, good_loops(), currents)
    with pytest.raises(MeasureError, match=message):
        measure_integrator.stability(tmp_path)


def test_stability_checks_inputs(tmp_path):
    write_stability(tmp_path, good_loops())
    path = tmp_path / "avgstability_values.txt"
    path.write_text("".join("ix_1 = 5e-06\n" if line.startswith("ix_1 ") else line + "\n"
                            for line in path.read_text().splitlines()))
    with pytest.raises(MeasureError, match="ix is not within"):
        measure_integrator.stability(tmp_path)


def test_stability_checks_supply(tmp_path):
    write_stability(tmp_path, good_loops(), vdda=3.0)
    with pytest.raises(MeasureError, match="not the corner"):
        measure_integrator.stability(tmp_path)


def test_stability_fails_on_missing_record(tmp_path):
    write_stability(tmp_path, good_loops())
    (tmp_path / "loop_2.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        measure_integrator.stability(tmp_path)


@pytest.mark.parametrize("line", ["1e3 0.5", "1e3 nan 0.1", "1e3 x 0.1"])
def test_stability_fails_on_garbled_record(tmp_path, line):
    write_stability(tmp_path, good_loops())
    path = tmp_path / "loop_1.txt"
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(MeasureError):
        measure_integrator.stability(tmp_path)


def test_cli_prints_stability(tmp_path):
    write_stability(tmp_path, good_loops())
    result = run_cli("stability", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "phase_margin_deg = " in result.stdout


def test_cli_fails_on_bad_input(tmp_path):
    result = run_cli("stability", tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr


# Overload: vint steps one step a cycle at zero input, ramps to a clamp in the burst,
# then comes back at a known number of cycles

STEP = 0.2
BURST_START = 10e-6
BURST_STOP = 20e-6


def overload_record(clamp=-1.2, recovery=4, burst=20 * UA, sign=1.0):
    """Balanced ramps from 2 us, a burst ramping vint to its clamp, and a linear return.

    At zero input vint ramps one step a cycle, up and down on alternate cycles,
    between -STEP/2 and +STEP/2. From the burst it runs to clamp, and after it
    takes recovery - 0.5 cycles back to just inside one step of that range, then
    ramps again.
    """
    time = np.linspace(0, 40e-6, 40001)
    phase = time / 1e-6 - np.floor(time / 1e-6)
    rising = np.floor(time / 1e-6) % 2 == 0
    vint = np.where(rising, -STEP / 2 + STEP * phase, STEP / 2 - STEP * phase)
    during = (time >= BURST_START) & (time < BURST_STOP)
    ramp = 0.4 * (time[during] - BURST_START) / 1e-6
    vint[during] = np.maximum(clamp, -ramp) if clamp < 0 else np.minimum(clamp, ramp)
    edge = STEP / 2 + STEP
    back = BURST_STOP + (recovery - 0.5) * 1e-6
    returning = (time >= BURST_STOP) & (time < back)
    share = (time[returning] - BURST_STOP) / (back - BURST_STOP)
    vint[returning] = clamp + share * (math.copysign(edge * 0.99, clamp) - clamp)
    vint *= sign
    vmid = np.full_like(time, 1.65)
    icore = np.where(during, burst, 0.0)
    icore[np.abs(time - BURST_START) < 5e-9] = burst / 2
    icore[np.abs(time - BURST_STOP) < 5e-9] = burst / 2
    summing = vmid + np.where(during, 0.3, 0.01)
    return time, vmid + vint, summing, vmid, icore


def write_overload(folder, **kwargs):
    time, vint, summing, vmid, icore = overload_record(**kwargs)
    write_table(folder / "swing.txt", time=time, vint=vint, sum=summing, vmid=vmid, icore=icore)
    write_values(folder / "swing_values.txt", vdda=VDD, balance_start=2e-6, burst_start=BURST_START,
                 burst_stop=BURST_STOP, record_stop=40e-6)


@pytest.mark.parametrize("recovery", [1, 4, 8])
def test_overload_recovery(tmp_path, recovery):
    write_overload(tmp_path, recovery=recovery)
    figures = measure_integrator.overload(tmp_path)
    assert figures["overload_recovery_cycles"] == recovery
    assert figures["step_mv"] == pytest.approx(STEP * 1e3)
    assert figures["overload_clamp_mv"] == pytest.approx(-1200, abs=1)
    assert figures["overload_sum_mv"] == pytest.approx(300, abs=1)
    assert figures["normal_low_mv"] == pytest.approx(-100, abs=1)
    assert figures["normal_high_mv"] == pytest.approx(100, abs=1)


def test_overload_clamp_keeps_sign(tmp_path):
    write_overload(tmp_path, clamp=1.1, recovery=3)
    figures = measure_integrator.overload(tmp_path)
    assert figures["overload_clamp_mv"] == pytest.approx(1100, abs=1)
    assert figures["overload_recovery_cycles"] == 3


@pytest.mark.parametrize("burst", [10 * UA, 40 * UA, -20 * UA])
def test_overload_checks_burst(tmp_path, burst):
    write_overload(tmp_path, burst=burst)
    with pytest.raises(MeasureError, match="20 uA"):
        measure_integrator.overload(tmp_path)


def test_overload_fails_without_recovery(tmp_path):
    write_overload(tmp_path, recovery=19)
    with pytest.raises(MeasureError, match="not back"):
        measure_integrator.overload(tmp_path)


def test_overload_fails_on_missing_values(tmp_path):
    write_overload(tmp_path)
    (tmp_path / "swing_values.txt").write_text("vdda = 3.3\n")
    with pytest.raises(MeasureError, match="missing"):
        measure_integrator.overload(tmp_path)


def test_overload_fails_on_garbled_record(tmp_path):
    write_overload(tmp_path)
    path = tmp_path / "swing.txt"
    path.write_text(path.read_text() + "4.1e-05 1.6 1.6\n")
    with pytest.raises(MeasureError):
        measure_integrator.overload(tmp_path)


def test_cli_prints_overload(tmp_path):
    write_overload(tmp_path)
    result = run_cli("overload", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "overload_recovery_cycles = 4" in result.stdout


def test_cli_fails_on_unknown_bench(tmp_path):
    result = run_cli("swing", tmp_path)
    assert result.returncode != 0
