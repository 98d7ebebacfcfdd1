"""Tests of the model (model/) on inputs with known answers."""

import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import calibration  # noqa: E402
import decks  # noqa: E402
import fit  # noqa: E402
import multiplier  # noqa: E402
import records  # noqa: E402
from calibration import LSB, TrimDac, calibrate, search  # noqa: E402
from fit import FitError, measure  # noqa: E402
from multiplier import IB, Core, InputStage, Loop, ModelError, Multiplier, NoiseDensity, harmonics, thd  # noqa: E402

UA = 1e-6
SWEEP = np.linspace(-decks.LOOP_REACH, decks.LOOP_REACH, round(2 * decks.LOOP_REACH / decks.LOOP_STEP) + 1)
FINE = np.linspace(-22 * UA, 22 * UA, 89)


def loops_from(function, current=FINE):
    """Four loop curves as ocore sees them: squarer 2's with a minus sign."""
    return {name: Loop(current, (1 if name[0] == "1" else -1) * function(name, current)) for name in multiplier.LOOPS}


def model_of(function=lambda name, u: multiplier.square_law_loop(u), stage=None, dac=None):
    core = Core(loops_from(function), 0.0)
    return Multiplier(stage or InputStage.ideal(), core, dac or TrimDac.ideal())


def product(model):
    return lambda ix, iy: model.core_current(ix, iy)


# Square-law loop and the ideal multiplier

def test_square_law_loop_is_current_squared_over_8_ib():
    u = np.array([-20, -7, 0, 3, 20]) * UA
    assert multiplier.square_law_loop(u) == pytest.approx(u**2 / (8 * IB), abs=1e-15)


def test_square_law_loop_holds_the_translinear_equation():
    dk, u = 0.08, 13 * UA
    out = multiplier.square_law_loop(u, dk=dk)
    i_n = (out + 2 * IB - u) / 2
    i_p = i_n + u
    left = np.sqrt(IB / (1 + dk)) + np.sqrt(IB / (1 - dk))
    assert np.sqrt(i_p / (1 + dk)) + np.sqrt(i_n / (1 - dk)) == pytest.approx(left, rel=1e-12)


def test_square_law_loop_refuses_beyond_its_range():
    with pytest.raises(ModelError):
        multiplier.square_law_loop(50 * UA)


@pytest.mark.parametrize("ix, iy", [(10, 10), (-10, 10), (10, -10), (-10, -10), (4, -7), (-3, 0)])
def test_ideal_model_multiplies_with_sign(ix, iy):
    model = model_of()
    assert model.core_current(ix * UA, iy * UA) == pytest.approx(ix * iy * UA * UA / IB, abs=1e-13)


def test_ideal_model_has_no_distortion():
    amplitudes = harmonics(product(model_of()), 10 * UA, 10 * UA)
    assert amplitudes[0] == pytest.approx(10 * UA, rel=1e-9)
    assert thd(amplitudes) < 1e-7


# Section 3.1: input-current mismatch gives HD2

@pytest.mark.parametrize("dy", [0.02, -0.02, 0.05])
def test_iy_gain_error_of_one_copy_gives_its_second_harmonic(dy):
    # Eq. 13 with the gain error on one of squarer 1's two copies, so delta_y = dy/2:
    # the output gains delta_y*Iy^2/(2 IB), whose second harmonic over Ix*im/IB is dy*im/(8 Ix)
    # to first order; exactly (2 dy + dy^2) im / (16 Ix (1 + dy/4)).
    coefficients = dict(InputStage.ideal().coefficients)
    coefficients["1a"] = np.array([0, 1, 1 + dy, 0, 0])
    model = model_of(stage=InputStage(coefficients))
    ix = im = 10 * UA
    amplitudes = harmonics(product(model), ix, im)
    expected = (2 * dy + dy**2) * im / (16 * ix * (1 + dy / 4))
    assert amplitudes[1] / amplitudes[0] == pytest.approx(abs(expected), rel=1e-6)
    assert amplitudes[2] / amplitudes[0] < 1e-9


def test_ix_gain_error_gives_no_second_harmonic():
    coefficients = dict(InputStage.ideal().coefficients)
    coefficients["1a"] = np.array([0, 1.05, 1, 0, 0])
    amplitudes = harmonics(product(model_of(stage=InputStage(coefficients))), 10 * UA, 10 * UA)
    assert amplitudes[1] / amplitudes[0] < 1e-9


def test_input_stage_mismatch_reads_gains_against_their_signs():
    coefficients = dict(InputStage.ideal().coefficients)
    coefficients["2b"] = np.array([0, -1.01, 0.98, 0, 0])
    dx, dy = InputStage(coefficients).mismatch()["2b"]
    assert dx == pytest.approx(0.01)
    assert dy == pytest.approx(-0.02)


def test_input_stage_fit_recovers_its_terms():
    ix, iy = np.meshgrid(fit.GRID, fit.GRID)
    ix, iy = ix.ravel(), iy.ravel()
    truth = {name: np.array([3e-9 * k, sx * (1 + 0.001 * k), sy * (1 - 0.002 * k), 1e-3 * k, -2e-3])
             for k, (name, (sx, sy)) in enumerate(multiplier.IDEAL_INJECTION.items())}
    stage = InputStage(truth)
    fitted, residual = InputStage.fit(ix, iy, stage(ix, iy))
    assert residual < 1e-15
    for name in multiplier.LOOPS:
        assert fitted.coefficients[name] == pytest.approx(truth[name], rel=1e-9, abs=1e-15)


# Section 3.2: transconductance mismatch gives HD3

def single_loop(name, u, dk=0.0):
    """The paper's multiplier: one loop a squarer (the b loops give nothing)."""
    return multiplier.square_law_loop(u, dk=dk) if name.endswith("a") else 0 * u


@pytest.mark.parametrize("dk", [0.001, 0.02, 0.05, -0.05])
def test_dk_of_a_single_loop_squarer_gives_its_third_harmonic(dk):
    # Eq. 19 to first order in dk gives each loop exactly dk*(u/2 - u^3/(32 IB^2)) more, so the
    # difference of the squarers holds dk*Iy - dk*(6 Ix^2 Iy + 2 Iy^3)/(32 IB^2). Its third harmonic
    # dk*im^3/(64 IB^2) over Ix*im/(2 IB) is dk*im^2/(32 IB Ix), the leading term of Eq. 22 at
    # half the paper's injection. What is left is second order in dk.
    model = model_of(lambda name, u: single_loop(name, u, dk))
    ix = im = 10 * UA
    amplitudes = harmonics(product(model), ix, im)
    fundamental = ix * im / (2 * IB) + dk * im - dk * (6 * ix**2 * im + 1.5 * im**3) / (32 * IB**2)
    third = abs(dk) * im**3 / (64 * IB**2)
    assert amplitudes[0] == pytest.approx(fundamental, rel=1e-4)
    assert amplitudes[2] / amplitudes[0] == pytest.approx(third / fundamental, rel=1.5 * abs(dk))


@pytest.mark.parametrize("dk", [0.01, 0.05])
def test_balanced_pair_cancels_dk_to_first_order(dk):
    # the pair's loops see +u and -u, so every odd term of the loop leaves; dk^2 terms stay
    single = harmonics(product(model_of(lambda name, u: single_loop(name, u, dk))), 10 * UA, 10 * UA)
    balanced = harmonics(product(model_of(lambda name, u: multiplier.square_law_loop(u, dk=dk))), 10 * UA, 10 * UA)
    assert balanced[2] / balanced[0] < 2 * dk * single[2] / single[0]
    assert balanced[0] == pytest.approx(10 * UA, rel=dk**2)


def test_loop_terms_recover_gain_dk_and_imbalance():
    gain, dk, imbalance = 0.97, 0.03, -0.02
    loop = Loop(FINE, gain * (multiplier.square_law_loop(FINE, dk=dk) + imbalance * FINE / 2) + 5e-9)
    terms = loop.terms()
    assert terms["gain"] == pytest.approx(gain, rel=2e-3)
    assert terms["dk"] == pytest.approx(dk, rel=0.05)
    assert terms["imbalance"] == pytest.approx(imbalance, abs=0.002)
    assert terms["pedestal"] == pytest.approx(5e-9, abs=1e-10)
    # dk^2 leaves a little even curvature beyond the square law
    assert abs(terms["cutoff"]) < 3e-9


def test_loop_terms_keep_the_sign_of_squarer_2():
    loop = Loop(FINE, -0.97 * multiplier.square_law_loop(FINE, dk=0.03))
    terms = loop.terms()
    assert terms["gain"] == pytest.approx(-0.97, rel=2e-3)
    assert terms["dk"] == pytest.approx(0.03, rel=0.05)


def test_cut_off_term_is_what_the_square_law_leaves():
    bend = 1e-3
    loop = Loop(FINE, FINE**2 / (8 * IB) + bend * IB * (FINE / IB) ** 4)
    assert loop.terms()["cutoff"] == pytest.approx(bend * IB * 2**4, rel=1e-6)


def test_loop_refuses_current_past_its_sweep():
    loop = Loop(SWEEP, SWEEP**2 / (8 * IB))
    with pytest.raises(ModelError):
        loop(30 * UA)


@pytest.mark.parametrize("current, output", [
    (SWEEP[:5], SWEEP[:5]),
    (SWEEP[::-1], SWEEP),
    (SWEEP + 1 * UA, SWEEP),
    (SWEEP, np.where(SWEEP == 0, np.nan, SWEEP)),
])
def test_loop_refuses_a_bad_curve(current, output):
    with pytest.raises(ModelError):
        Loop(current, output)


def test_cut_off_bend_shows_as_third_harmonic_of_the_product():
    # A u^4 bend c*u^4/IB^3 in every loop: (Ix+Iy)^4 - (Ix-Iy)^4 = 8 Ix^3 Iy + 8 Ix Iy^3, times 2
    # loops a squarer, gives 16 c Ix Iy^3/IB^3, a third harmonic of 4 c Ix im^3/IB^3 over Ix*im/IB.
    c = 1e-3
    model = model_of(lambda name, u: u**2 / (8 * IB) + c * u**4 / IB**3)
    im = 10 * UA
    amplitudes = harmonics(product(model), 10 * UA, im)
    assert amplitudes[2] == pytest.approx(4 * c * 10 * UA * im**3 / IB**3, rel=1e-6)


def test_square_law_variant_drops_the_cut_off_term():
    c = 1e-3
    model = model_of(lambda name, u: u**2 / (8 * IB) + c * u**4 / IB**3)
    reduced = model.variant(multiplier.SquareLawLoop)
    amplitudes = harmonics(product(reduced), 10 * UA, 10 * UA)
    assert amplitudes[2] / amplitudes[0] < 1e-9
    assert amplitudes[0] == pytest.approx(10 * UA, rel=1e-6)


# Trim, the figures the bench picks

def test_trim_code_rounds_the_offset_as_the_dc_benches_do():
    model = model_of()
    model.core.zero = 0.3 * UA
    # 0.3 uA + 20 nA at the reset code is 8 LSB
    assert model.trim_code() == 24
    model.core.zero = -0.3 * UA
    assert model.trim_code() == 39


@pytest.mark.parametrize("values, expected", [([1.0, -3.0, 2.0], -3.0), ([-3.0, 1.0, 2.0], -3.0), ([2.0, 3.0], 3.0), ([3.0, 2.0], 3.0)])
def test_worst_keeps_the_largest_magnitude_and_its_sign(values, expected):
    assert bench.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(bench.BenchError):
        bench.worst([])


@pytest.mark.parametrize("values", [[0.97, -0.96, 0.965], [-0.96, 0.965, 0.97]])
def test_spread_of_loop_gains_in_any_order(values):
    assert bench.spread(values) == pytest.approx(0.97 / 0.96 - 1)


def test_spread_fails_on_a_zero():
    with pytest.raises(bench.BenchError):
        bench.spread([0.97, 0.0])


@pytest.mark.parametrize("model_pct, transistor_pct", [(1.2, 1.0), (1.0, 1.2)])
def test_agreement_is_the_distance_in_either_order(model_pct, transistor_pct):
    assert bench.agreement(model_pct, transistor_pct) == pytest.approx(0.2)


# Noise

def test_noise_fit_recovers_white_and_flicker():
    frequency = np.logspace(3, 6, 31)
    truth = NoiseDensity(2e-23, 4e-19)
    fitted, error = NoiseDensity.fit(frequency, truth(frequency))
    assert fitted.white == pytest.approx(2e-23, rel=1e-9)
    assert fitted.flicker == pytest.approx(4e-19, rel=1e-9)
    assert error < 1e-9


def test_noise_integrals_have_their_closed_forms():
    white = NoiseDensity(1e-22, 0)
    assert white.integrated(1e3, 1e6) == pytest.approx(np.sqrt(1e-22 * (1e6 - 1e3)))
    flicker = NoiseDensity(0, 1e-18)
    assert flicker.integrated(1e3, 1e6) == pytest.approx(np.sqrt(1e-18 * np.log(1e3)))
    # a pole far above the low edge passes white noise over pi/2 times its frequency
    assert white.through_pole(1.0, 1e6) == pytest.approx(np.sqrt(1e-22 * np.pi / 2 * 1e6), rel=1e-5)


def test_noise_fit_refuses_a_negative_density():
    with pytest.raises(ModelError):
        NoiseDensity.fit(np.array([1e3, 1e4, 1e5]), np.array([1e-22, -1e-22, 1e-22]))


# Calibration search

def test_ideal_dac_is_code_less_31_5_lsb():
    dac = TrimDac.ideal()
    assert dac.current(np.array([0, 32, 63])) == pytest.approx(np.array([-31.5, 0.5, 31.5]) * LSB)
    assert dac.lsb() == pytest.approx(LSB)


@pytest.mark.parametrize("offset_na, code", [(5, 31), (-5, 32), (1010, 6), (-1010, 57), (2000, 0), (-2000, 63)])
def test_search_finds_the_code_that_centres_the_residual(offset_na, code):
    # comp is low, and the bit stays, while offset + (code - 31.5) LSB - LSB/2 <= 0
    codes, residual = calibrate(np.array([offset_na * 1e-9]), TrimDac.ideal(), 0.0)
    assert codes[0] == code
    if 0 < code < 63:
        assert abs(residual[0]) <= LSB / 2


def test_search_follows_the_comparator_threshold():
    # a threshold of +100 nA lets 100 nA more leave ocore before comp rises
    codes, residual = calibrate(np.array([0.0]), TrimDac.ideal(), 100e-9)
    assert codes[0] == 34
    assert residual[0] == pytest.approx(100e-9)


def test_search_matches_the_largest_code_below_the_threshold():
    # for a monotonic DAC the six decisions find the largest code whose current stays at or under it
    generator = np.random.default_rng(3)
    weights = [LSB * 2**bit * (1 + 0.03 * generator.standard_normal()) for bit in range(6)]
    dac = TrimDac(-31.5 * LSB, weights, -LSB / 2)
    offsets = generator.uniform(-1.2e-6, 1.2e-6, 500)
    currents = np.array([float(dac.current(code)) for code in range(64)])
    if np.any(np.diff(currents) <= 0):
        pytest.skip("draw gave a non-monotonic DAC")
    codes = search(offsets, dac, 0.0)
    for offset, code in zip(offsets, codes):
        below = np.flatnonzero(offset + currents + dac.half <= 0)
        assert code == (below.max() if below.size else 0)


def test_search_makes_six_decisions_from_the_reset_code():
    seen = []

    class Recording(TrimDac):
        def current(self, code):
            seen.append(int(np.asarray(code).ravel()[0]))
            return super().current(code)

    ideal = TrimDac.ideal()
    search(np.array([0.0]), Recording(ideal.zero, ideal.weights, ideal.half), 0.0)
    assert seen[0] == calibration.RESET_CODE
    assert len(seen) == 6


def test_draws_repeat_with_their_seed():
    dac = TrimDac.ideal()
    first = calibration.draws(100, 7, 0.0, 3e-7, 0.0, 1e-8, [1e-9] * 6, 4e-9, dac, 5e-9)
    second = calibration.draws(100, 7, 0.0, 3e-7, 0.0, 1e-8, [1e-9] * 6, 4e-9, dac, 5e-9)
    assert np.array_equal(first[0], second[0]) and np.array_equal(first[3], second[3])


# Simulation files: missing or garbled must fail

def write_core_case(folder, loops=multiplier.LOOPS, sweep=SWEEP, text=None):
    values = {f"v{name}": 1.1 for name in multiplier.LOOPS}
    (folder / "core_op.txt").write_text("zero " + " ".join(values) + "\n2e-9 " + " ".join("1.1" for _ in values) + "\n")
    for name in loops:
        lines = ["i-sweep iout"] + [f"{u:.10e} {u * u / (8 * IB):.10e}" for u in sweep]
        (folder / f"loop_{name}.txt").write_text(text if text is not None else "\n".join(lines) + "\n")


def test_core_reads_the_case(tmp_path):
    write_core_case(tmp_path)
    core, voltages = fit.core(tmp_path)
    assert core.zero == pytest.approx(2e-9)
    assert voltages["v2b"] == pytest.approx(1.1)


def test_core_fails_on_a_missing_loop(tmp_path):
    write_core_case(tmp_path, loops=("1a", "1b", "2a"))
    with pytest.raises(measure.MeasureError, match="missing"):
        fit.core(tmp_path)


def test_core_fails_on_a_garbled_loop(tmp_path):
    write_core_case(tmp_path, text="i-sweep iout\n-2.2e-05 6.05e-06\n-2.0e-05 abc\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        fit.core(tmp_path)


def test_core_fails_on_a_short_sweep(tmp_path):
    write_core_case(tmp_path, sweep=SWEEP[1:-1])
    with pytest.raises(FitError, match="sweep"):
        fit.core(tmp_path)


def test_input_stage_fails_off_the_grid(tmp_path):
    ix, iy = np.meshgrid(fit.GRID, fit.GRID)
    ix, iy = ix.ravel()[:-1], iy.ravel()[:-1]
    columns = {"ix": ix, "iy": iy, "i1a": ix + iy, "i1b": -ix - iy, "i2a": ix - iy, "i2b": iy - ix}
    lines = [" ".join(columns)] + [" ".join(f"{columns[name][k]:.10e}" for name in columns) for k in range(ix.size)]
    (tmp_path / "input.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(FitError, match="grid"):
        fit.input_stage(tmp_path)


def test_noise_fails_on_nan(tmp_path):
    (tmp_path / "noise.txt").write_text("frequency onoise_spectrum\n1e3 1e-22\n1e4 nan\n1e6 1e-22\n")
    with pytest.raises(measure.MeasureError, match="nan"):
        fit.noise(tmp_path)


def test_noise_fails_on_a_short_band(tmp_path):
    (tmp_path / "noise.txt").write_text("frequency onoise_spectrum\n1e3 1e-22\n1e4 1e-22\n1e5 1e-22\n")
    with pytest.raises(FitError, match="1 MHz"):
        fit.noise(tmp_path)


TRIM_CELLS = [ROOT / "spice" / "zw_bias.spice", ROOT / "spice" / "zw_trimdac.spice"]


def trim_case(folder, values=None):
    """The trim deck and its values in folder. tests/cases/model/trim_values.txt holds the values
    of a tt run of the model bench, typed in."""
    (folder / "trim.sp").write_text(decks.trim("header.spice", "cells.spice"))
    (folder / "trim_values.txt").write_text(values if values is not None else (CASES / "trim_values.txt").read_text())
    return folder / "trim.sp"


def test_trim_dac_fails_on_a_missing_step(tmp_path):
    deck = trim_case(tmp_path, "zero = -1.26e-06\nt0 = 4e-08\n")
    with pytest.raises(measure.MeasureError, match="missing"):
        fit.trim_dac(tmp_path, deck, TRIM_CELLS)


def test_trim_dac_reads_steps_and_unit_sigmas(tmp_path):
    dac, weight_sigmas, zero_sigma, superposition = fit.trim_dac(tmp_path, trim_case(tmp_path), TRIM_CELLS)
    assert dac.lsb() == pytest.approx(40e-9, rel=0.01)
    assert float(dac.half) == pytest.approx(-20e-9, rel=0.01)
    # PMOS unit: gm 0.34 uS times 12 mV um / sqrt(1 um x 20 um)
    assert weight_sigmas[0] == pytest.approx(3.4e-7 * 12e-3 / np.sqrt(20), rel=0.02)
    assert weight_sigmas[5] == pytest.approx(weight_sigmas[0] * np.sqrt(32))
    assert zero_sigma == pytest.approx(2.9e-7 * 8.2e-3 / np.sqrt(20) * 8, rel=0.02)
    assert abs(superposition) < 1e-9


def test_trim_dac_fails_when_steps_do_not_add_up(tmp_path):
    lines = [line if not line.startswith("full") else "full = 1.35e-06" for line in (CASES / "trim_values.txt").read_text().splitlines()]
    deck = trim_case(tmp_path, "\n".join(lines) + "\n")
    with pytest.raises(FitError, match="add up"):
        fit.trim_dac(tmp_path, deck, TRIM_CELLS)


def test_trim_dac_fails_on_a_garbled_value(tmp_path):
    deck = trim_case(tmp_path, (CASES / "trim_values.txt").read_text().replace("t3 = 3.21468E-07", "t3 = 3.21468E-07 nA"))
    with pytest.raises(measure.MeasureError, match="t3"):
        fit.trim_dac(tmp_path, deck, TRIM_CELLS)


def test_comparator_fails_when_the_threshold_is_out_of_reach(tmp_path):
    (tmp_path / "comparator_values.txt").write_text("comp_low_v = 1.8\ncomp_high_v = 1.8\nrail_v = 1.8\nthreshold = 3e-07\n")
    with pytest.raises(FitError, match="outside"):
        fit.comparator(tmp_path, tmp_path / "comparator.sp", [])


def test_parameters_fail_when_garbled(tmp_path):
    path = tmp_path / "model_parameters.json"
    model = model_of()
    fit.dump(path, "tt", model.core, model.input_stage, model.dac, {})
    corner, core, stage, dac, _ = fit.load(path)
    assert corner == "tt" and float(core(stage(10 * UA, 10 * UA))) == pytest.approx(10 * UA, rel=1e-9)
    data = json.loads(path.read_text())
    del data["core"]["loops"]["2b"]
    path.write_text(json.dumps(data))
    with pytest.raises(FitError):
        fit.load(path)
    path.write_text("{")
    with pytest.raises(FitError):
        fit.load(path)
    with pytest.raises(FitError, match="missing"):
        fit.load(tmp_path / "none.json")


# The bench itself

def run_bench(tmp_path, environment, *arguments):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    env.update(environment)
    return subprocess.run([sys.executable, str(ROOT / "model" / "bench.py"), *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_bench_fails_without_its_environment(tmp_path):
    result = run_bench(tmp_path, {})
    assert result.returncode == 1
    assert "SIGNOFF_DIR" in result.stderr and "=" not in result.stdout


def test_bench_fails_on_an_unknown_mode(tmp_path):
    assert run_bench(tmp_path, {}, "other").returncode == 1


def fake_ngspice(tmp_path, log, code=0):
    """A stand-in for ngspice on PATH that prints log and exits with code."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'EOF'\n{log}\nEOF\nexit {code}\n")
    script.chmod(0o755)
    return {"PATH": f"{folder}{os.pathsep}{os.environ['PATH']}"}


@pytest.mark.parametrize("log, code", [
    ("Note: Simulation executed from .control section", 1),
    ("Error: no such vector i(vo)", 0),
    ("Note: Transient op started", 0),
    ("doAnalyses: TRAN:  Timestep too small", 0),
    ("whole/linearity.txt: No such file or directory", 0),
])
def test_simulate_fails_on_a_failed_run(tmp_path, monkeypatch, log, code):
    for name, value in fake_ngspice(tmp_path, log, code).items():
        monkeypatch.setenv(name, value)
    with pytest.raises(bench.BenchError):
        bench.simulate(tmp_path, "deck", "* deck\n.end\n")


def test_simulate_passes_expected_sens_lines_only(tmp_path, monkeypatch):
    line = "Fatal error: BSIM4v5: mosfet xc.x1:phv_model.17, model m.xc.x1.msky130_fd_pr__pfet_g5v0d10v5: Effective channel length <= 0"
    for name, value in fake_ngspice(tmp_path, line).items():
        monkeypatch.setenv(name, value)
    bench.simulate(tmp_path, "deck", "* deck\n.end\n", bench.SENS_NOISE)
    with pytest.raises(bench.BenchError):
        bench.simulate(tmp_path, "deck", "* deck\n.end\n")


def test_bench_fails_when_a_simulation_writes_nothing(tmp_path):
    environment = fake_ngspice(tmp_path, "Note: Simulation executed from .control section")
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    environment.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_CORNER="tt")
    result = run_bench(tmp_path, environment)
    assert result.returncode == 1
    assert "core_op.txt: missing" in result.stderr
    assert "nl_delta_pp" not in result.stdout


def test_decks_leave_no_field_unfilled():
    for text in (decks.core("h", "n", multiplier.LOOPS), decks.input_stage("h", "n", {f"v{name}": 1.1 for name in multiplier.LOOPS}),
                 decks.chain("h", "n", True), decks.trim("h", "n"), decks.preamp("h", "n"), decks.comparator("h", "n"),
                 decks.whole("h", "n", ROOT)):
        assert "@" not in text.replace("@m.", "")
    with pytest.raises(ValueError):
        decks.fill("x @y@")


# Long records


def write_calibration(folder, offset_mean, offset_sigma=0.0, comparator_sigma=0.0, white=0.0):
    ideal = TrimDac.ideal()
    data = {"corner": "tt", "offset_mean": offset_mean, "offset_sigma": offset_sigma,
            "dac": {"zero": float(ideal.zero), "weights": [float(w) for w in ideal.weights], "half": float(ideal.half)},
            "weight_sigmas": [0.0] * 6, "zero_sigma": 0.0,
            "comparator": {"threshold": 0.0, "sigma": comparator_sigma, "pole": 1e6, "resistance": 5e4},
            "noise": {"white": white, "flicker": 0.0}}
    (folder / "calibration_parameters.json").write_text(json.dumps(data))
    return folder


def test_calibration_statistics_of_a_known_offset(tmp_path):
    # 310 nA: code 24 leaves 310 + (24 - 31.5) x 40 = 10 nA
    result = records.calibration_statistics(write_calibration(tmp_path, 310e-9), count=50)
    assert np.all(result["codes"] == 24)
    assert result["after"] == pytest.approx(np.full(50, 10e-9))
    assert result["before"] == pytest.approx(np.full(50, 330e-9))
    assert result["beyond"] == 0 and result["over_limit"] == 0 and result["saturated"] == 0


@pytest.mark.parametrize("offset, code", [(2e-6, 0), (-2e-6, 63)])
def test_calibration_statistics_beyond_the_trim_range(tmp_path, offset, code):
    result = records.calibration_statistics(write_calibration(tmp_path, offset), count=20)
    assert np.all(result["codes"] == code)
    assert result["beyond"] == 1 and result["saturated"] == 1 and result["over_limit"] == 1


def test_calibration_statistics_spread_with_their_sigma(tmp_path):
    result = records.calibration_statistics(write_calibration(tmp_path, 0.0, offset_sigma=300e-9), count=4000)
    assert np.std(result["before"]) == pytest.approx(300e-9, rel=0.05)
    assert np.abs(result["after"]).max() <= LSB / 2 + 1e-15


def test_calibration_parameters_fail_when_missing_or_garbled(tmp_path):
    with pytest.raises(records.RecordError, match="missing"):
        records.calibration_statistics(tmp_path)
    write_calibration(tmp_path, 0.0)
    data = json.loads((tmp_path / "calibration_parameters.json").read_text())
    del data["comparator"]["pole"]
    (tmp_path / "calibration_parameters.json").write_text(json.dumps(data))
    with pytest.raises(records.RecordError):
        records.calibration_statistics(tmp_path)


def test_records_fail_without_model_parameters(tmp_path):
    assert records.main(["records.py", "thd", str(tmp_path), str(tmp_path / "x.png")]) == 1
    assert not (tmp_path / "x.png").exists()
