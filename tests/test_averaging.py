"""Tests of the averaging model (model/averaging.py) and the model bench's record reader."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import averaging  # noqa: E402
import bench  # noqa: E402
from averaging import IREF, PERIOD, AveragingError, Integrator, Loop, Reference  # noqa: E402
from fit import measure  # noqa: E402

UA = 1e-6
CINT = 56e-12
LSB = {win: 2 * IREF / averaging.window_length(win) for win in range(4)}


def ideal_loop(**integrator):
    return Loop(Integrator(CINT, **integrator))


def constant(current, cycles):
    return np.full(2 * cycles, current)


def test_integrator_inverts():
    integrator = Integrator(CINT)
    assert integrator.step(0.0, 1 * UA, PERIOD) == pytest.approx(-UA * PERIOD / CINT)
    assert integrator.step(0.0, -1 * UA, PERIOD) == pytest.approx(UA * PERIOD / CINT)


def test_integrator_clamps_at_its_limits():
    integrator = Integrator(CINT, low=-0.8, high=0.7)
    assert integrator.step(0.0, 100 * UA, PERIOD) == -0.8
    assert integrator.step(0.0, -100 * UA, PERIOD) == 0.7


def test_integrator_leak_pulls_back_to_vmid():
    integrator = Integrator(CINT, leak=1e-6)
    assert 0 < integrator.step(0.5, 0.0, PERIOD) < 0.5
    assert -0.5 < integrator.step(-0.5, 0.0, PERIOD) < 0


@pytest.mark.parametrize("kwargs", [dict(cint=0), dict(cint=CINT, leak=-1e-9), dict(cint=CINT, low=0.1)])
def test_integrator_refuses_bad_parameters(kwargs):
    with pytest.raises(AveragingError):
        Integrator(**kwargs)


def test_reference_signs():
    reference = Reference(up=(12.4 * UA, 12.6 * UA), down=(12.3 * UA, 12.7 * UA))
    assert reference(0, 0) == 12.4 * UA
    assert reference(1, 0) == -12.3 * UA
    assert reference(0, 1) == 12.6 * UA
    assert reference(1, 1) == -12.7 * UA


@pytest.mark.parametrize("current", [3 * UA, -3 * UA, 6 * UA, 10 * UA, -10 * UA, 0.0])
def test_window_average_is_the_input_within_one_lsb(current):
    windows, _ = ideal_loop().run(constant(current, 600), win=0)
    assert len(windows) == 2
    for window in windows:
        assert window.current == pytest.approx(current, abs=LSB[0])
        assert not window.over


def test_average_scales_with_the_input():
    first, _ = ideal_loop().run(constant(3 * UA, 256), win=0)
    double, _ = ideal_loop().run(constant(6 * UA, 256), win=0)
    assert double[0].current == pytest.approx(2 * first[0].current, abs=2 * LSB[0])


def test_d_high_takes_iref_out_so_a_positive_input_counts_above_half():
    windows, trace = ideal_loop().run(constant(5 * UA, 256), win=0)
    assert windows[0].count > 128
    assert windows[0].average > 0


def test_scale_does_not_depend_on_win():
    for win in range(3):
        windows, _ = ideal_loop().run(constant(5 * UA, averaging.window_length(win)), win)
        assert windows[0].current == pytest.approx(5 * UA, abs=LSB[win])


def test_consecutive_windows_add_up_to_the_charge():
    rng = np.random.default_rng(7)
    current = np.repeat(rng.uniform(-10 * UA, 10 * UA, 16), 2 * 64)
    windows, _ = ideal_loop().run(current, win=0)
    total = sum(window.current for window in windows) * 256
    assert total == pytest.approx(current.mean() * current.size / 2, abs=2 * IREF)


def test_charge_balance_of_a_short_record_is_the_input():
    loop = ideal_loop()
    _, trace = loop.run(constant(-4.3 * UA, 40), win=0)
    assert averaging.charge_balance(trace[1:33], loop.integrator, trace[0][1]) == pytest.approx(-4.3 * UA, rel=1e-9)


def test_charge_balance_takes_the_reference_of_each_state():
    reference = Reference(up=(12.6 * UA, 12.6 * UA), down=(12.4 * UA, 12.4 * UA))
    loop = Loop(Integrator(CINT), reference)
    _, trace = loop.run(constant(2 * UA, 40), win=0)
    exact = averaging.charge_balance(trace[1:33], loop.integrator, trace[0][1], reference)
    nominal = averaging.charge_balance(trace[1:33], loop.integrator, trace[0][1])
    assert exact == pytest.approx(2 * UA, rel=1e-9)
    assert abs(nominal - 2 * UA) > 10e-9


def test_chop_cancels_an_up_down_asymmetry_over_a_window():
    reference = Reference(up=(12.6 * UA, 12.4 * UA), down=(12.4 * UA, 12.6 * UA))
    windows, _ = Loop(Integrator(CINT), reference).run(constant(0.0, 1024), win=0)
    for window in windows:
        assert window.current == pytest.approx(0.0, abs=LSB[0])


def test_overload_sets_over_and_clears_for_the_next_window():
    loop = ideal_loop(low=-1.6, high=1.6)
    over, following = averaging.overload(loop, burst=20 * UA, burst_cycles=100, win=2)
    assert over
    assert abs(following) <= LSB[2]


def test_a_burst_within_the_range_sets_no_over():
    over, following = averaging.overload(ideal_loop(), burst=8 * UA, burst_cycles=100, win=2)
    assert not over
    assert abs(following) <= LSB[2]


def test_run_refuses_half_cycles_and_bad_win():
    with pytest.raises(AveragingError):
        ideal_loop().run(np.zeros(3), win=0)
    with pytest.raises(AveragingError):
        ideal_loop().run(np.zeros(4), win=4)
    with pytest.raises(AveragingError):
        ideal_loop().run(np.array([0.0, np.nan]), win=0)


def test_real_power_of_an_ideal_multiplier_is_half_the_product_times_cos():
    class Ideal:
        def output(self, ix, iy, code):
            return ix * iy / 10e-6

    for phase in (0.0, 60.0, 90.0):
        read, ideal, product = averaging.real_power(Ideal(), 32, 10e3, phase, ideal_loop())
        assert ideal == pytest.approx(5 * UA * np.cos(np.radians(phase)), abs=1e-15)
        # 10.24 periods in the window: the part-period moves the mean by tens of nA
        assert product == pytest.approx(ideal, abs=0.1 * UA)
        assert read == pytest.approx(product, abs=2 * LSB[1])


# Record reader of the model bench

def synthetic_record(current, pattern=(0, 0, 1, 1, 1, 1), lag=0.0, cycles=50, step=5e-9, swap=False,
                     reference=Reference()):
    """A record of the integrator with a repeating d pattern, the reference reaching sum lag after
    each d edge, vint integrated from the currents into sum."""
    time = np.arange(0, cycles * PERIOD + step / 2, step)
    cycle = np.minimum((time / PERIOD).astype(int), cycles - 1)
    d = np.array(pattern)[cycle % len(pattern)]
    late = np.array(pattern)[np.maximum(((time - lag) / PERIOD).astype(int), 0) % len(pattern)]
    into = np.where(late == 1, -reference.down[0], reference.up[0]) + current
    vint = -np.concatenate(([0.0], np.cumsum((into[1:] + into[:-1]) / 2 * step))) / CINT
    level = (1 - d if swap else d) * 1.8
    return {"time": time, "ix": np.full(time.size, 8 * UA), "iy": np.full(time.size, 5 * UA),
            "ibias": np.full(time.size, 10 * UA), "d": level.astype(float), "vint": vint,
            "vdda": np.full(time.size, 3.3)}


@pytest.mark.parametrize("current", [4 * UA, -7 * UA])
def test_record_average_reads_the_input(current):
    mean, rail, count, cycles = bench.record_average(synthetic_record(current), Reference(), CINT, 8 * UA, 5 * UA)
    assert mean == pytest.approx(current, abs=1e-9)
    assert rail == 3.3
    assert bench.RECORD_CYCLES <= cycles <= bench.RECORD_CYCLES + bench.RECORD_SPARE
    first = bench.RECORD_FIRST
    assert count == sum((0, 0, 1, 1, 1, 1)[k % 6] for k in range(first + 1, first + cycles + 1))


@pytest.mark.parametrize("pattern", [(0, 0, 1, 1, 1, 1), (1, 1, 0), (1,) * 9 + (0,)])
def test_record_average_is_blind_to_the_reference_lag(pattern):
    mean, _, _, _ = bench.record_average(synthetic_record(4 * UA, pattern, lag=70e-9), Reference(), CINT,
                                          8 * UA, 5 * UA)
    assert mean == pytest.approx(4 * UA, abs=2e-9)


def test_record_average_sees_a_swapped_d():
    mean, _, _, _ = bench.record_average(synthetic_record(4 * UA, swap=True), Reference(), CINT, 8 * UA, 5 * UA)
    assert abs(mean - 4 * UA) > 1 * UA


def test_record_average_fails_when_an_input_is_not_applied():
    record = synthetic_record(4 * UA)
    record["iy"] = np.zeros(record["time"].size)
    with pytest.raises(bench.BenchError, match="iy"):
        bench.record_average(record, Reference(), CINT, 8 * UA, 5 * UA)


def test_record_average_fails_on_a_short_record():
    with pytest.raises(bench.BenchError, match="spans"):
        bench.record_average(synthetic_record(4 * UA, cycles=20), Reference(), CINT, 8 * UA, 5 * UA)


def test_record_average_fails_when_d_never_comes_back():
    pattern = [1] * 60
    pattern[bench.RECORD_FIRST] = 0
    record = synthetic_record(4 * UA, pattern=tuple(pattern))
    with pytest.raises(bench.BenchError, match="does not return"):
        bench.record_average(record, Reference(), CINT, 8 * UA, 5 * UA)


def test_record_file_with_a_missing_column_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("time ix iy d vint vdda\n0 8e-6 5e-6 0 0 3.3\n1e-8 8e-6 5e-6 0 0 3.3\n")
    with pytest.raises(measure.MeasureError):
        measure.load(path, ("time", "ix", "iy", "ibias", "d", "vint", "vdda"))


def test_burst_drives_vint_against_its_sign_and_recovers():
    loop = Loop(Integrator(63e-12, low=-1.65, high=1.65))
    extreme, recovery = averaging.burst_recovery(loop, burst=20 * UA)
    # 10 cycles of 20 uA in against 12.5 uA out: about 1.2 V below VMID, then 1.2 V / 0.2 V a cycle back
    assert -1.65 <= extreme < -1.0
    assert 3 <= recovery <= 8
    extreme, _ = averaging.burst_recovery(loop, burst=-20 * UA)
    assert 1.0 < extreme <= 1.65


def test_burst_stops_at_the_clamp():
    extreme, _ = averaging.burst_recovery(Loop(Integrator(63e-12, low=-0.9, high=0.9)), burst=20 * UA)
    assert extreme == -0.9


# Averaging records (model/records.py)

import records  # noqa: E402


def test_window_error_reads_a_known_input_within_a_count():
    for current in (3.3 * UA, -7.1 * UA):
        error, over = records.window_error(ideal_loop(), current)
        assert abs(error) <= 1.5 * LSB[0]
        assert not over


def test_window_error_flags_an_input_beyond_iref():
    error, over = records.window_error(ideal_loop(), 13 * UA)
    assert over
    assert error == pytest.approx(IREF - 13 * UA, abs=LSB[0])


def test_longest_flat_finds_the_widest_dead_zone_in_either_place():
    # reads: two inputs share 0, then four share 5 nA; and the reverse order
    sweep = [(0.0, 0.0, False), (2e-9, -2e-9, False), (4e-9, 1e-9, False), (6e-9, -1e-9, False),
             (8e-9, -3e-9, False), (10e-9, -5e-9, False)]
    assert records.longest_flat(sweep) == pytest.approx(6e-9)
    flipped = [(-level, -error, over) for level, error, over in reversed(sweep)]
    assert records.longest_flat(flipped) == pytest.approx(6e-9)
    assert records.longest_flat([(0.0, 0.0, False), (2e-9, 0.0, False)]) == 0.0


def test_loop_from_refuses_a_run_without_the_averaging_loop(tmp_path):
    with pytest.raises(records.FitError, match="missing"):
        records.loop_from(tmp_path)
