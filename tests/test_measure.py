"""Tests of benches/measure.py on signals with known figures."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure import FS, IB, MeasureError  # noqa: E402

UA = 1e-6


def write_table(path, **columns):
    """Table in the layout that wrdata gives with wr_singlescale and wr_vecnames."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) + " " for row in data]
    Path(path).write_text("\n".join(lines) + "\n")


def write_values(path, **values):
    Path(path).write_text("".join(f"{name} = {value!r}\n" for name, value in values.items()))


def run_cli(bench, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), bench],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


# Loader

def test_load_reads_ngspice_output():
    table = measure.load(CASES / "noise_wrdata.txt", ("frequency", "onoise_spectrum"))
    assert table["frequency"][0] == pytest.approx(1e3)
    assert table["frequency"][-1] == pytest.approx(1e6)
    assert all(vector.size == 16 for vector in table.values())


def test_load_fails_on_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.load(tmp_path / "transfer.txt")


@pytest.mark.parametrize("text", ["", "\n\n", "  \n"])
def test_load_fails_on_empty_file(tmp_path, text):
    (tmp_path / "t.txt").write_text(text)
    with pytest.raises(MeasureError, match="empty"):
        measure.load(tmp_path / "t.txt")


@pytest.mark.parametrize("text, message", [
    (" a b\n", "no data"),
    (" 1.0 2.0\n 3.0 4.0\n", "no header"),
    (" a b\n 1.0 2.0\n 3.0\n", "1 columns"),
    (" a b\n 1.0 2.0\n 3.0 4.0 5.0\n", "3 columns"),
    (" a b\n 1.0 2.0\n\n 3.0 4.0\n", "0 columns"),
    (" a b\n 1.0 2.O\n", "not a number"),
    (" a b\n 1.0 nan\n", "nan or inf"),
    (" a b\n 1.0 -inf\n", "nan or inf"),
    (" a a\n 1.0 2.0\n", "repeated"),
    (" a b\n 1.0 2.0\n a b\n 3.0 4.0\n", "not a number"),
])
def test_load_fails_on_garbled_table(tmp_path, text, message):
    (tmp_path / "t.txt").write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.load(tmp_path / "t.txt")


def test_load_fails_on_missing_column(tmp_path):
    write_table(tmp_path / "t.txt", ix=[1.0], iy=[2.0])
    with pytest.raises(MeasureError, match="missing column iout"):
        measure.load(tmp_path / "t.txt", ("ix", "iy", "iout"))


def test_load_keeps_repeated_scale(tmp_path):
    (tmp_path / "t.txt").write_text(" time time v\n 0.0 0.0 1.0\n 1.0 1.0 2.0\n")
    table = measure.load(tmp_path / "t.txt", ("time", "v"))
    assert list(table) == ["time", "v"]


@pytest.mark.parametrize("text, message", [
    ("t_step 1e-6\n", "not 'name = number'"),
    ("t_step = 1e-6 s\n", "not 'name = number'"),
    ("t_step = 1e-6\nt_step = 2e-6\n", "not 'name = number'"),
    ("t_step = nan\n", "nan or inf"),
    ("t_other = 1e-6\n", "missing t_step"),
])
def test_load_values_fails_on_garbled_file(tmp_path, text, message):
    (tmp_path / "v.txt").write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.load_values(tmp_path / "v.txt", ("t_step",))


# Command line

def full_scale_table(path, errors=(0, 0, 0, 0), sign=1):
    ix = np.array([-FS, -FS, FS, FS, 0.0])
    iy = np.array([-FS, FS, -FS, FS, 0.0])
    iout = sign * ix * iy / IB + np.append(errors, 0.0)
    write_table(path, ix=ix, iy=iy, iout=iout)


def test_cli_prints_figures(tmp_path):
    full_scale_table(tmp_path / "transfer.txt", errors=(0.1 * UA, 0, 0, 0))
    result = run_cli("transfer", tmp_path)
    assert result.returncode == 0
    assert result.stdout == "error_pct = 1\n"


@pytest.mark.parametrize("text", [None, "", " ix iy iout\n 1e-5 1e-5 1e-5\n 1e-5 -1e-5 x\n"])
def test_cli_fails_on_bad_input(tmp_path, text):
    if text is not None:
        (tmp_path / "transfer.txt").write_text(text)
    result = run_cli("transfer", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1


def test_cli_fails_on_unknown_bench(tmp_path):
    assert run_cli("gain", tmp_path).returncode != 0


def test_cli_fails_without_run_folder(tmp_path):
    full_scale_table(tmp_path / "transfer.txt")
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), "transfer"],
                            cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert result.returncode != 0


# Transfer

@pytest.mark.parametrize("errors", [(0.31 * UA, -0.12 * UA, 0.05 * UA, 0.2 * UA),
                                    (0.2 * UA, 0.05 * UA, -0.12 * UA, -0.31 * UA)])
def test_transfer_worst_of_four(tmp_path, errors):
    full_scale_table(tmp_path / "transfer.txt", errors)
    assert measure.transfer(tmp_path)["error_pct"] == pytest.approx(3.1)


def test_transfer_ignores_other_points(tmp_path):
    ix = np.array([FS, 0.0, -FS, FS, -FS, 5 * UA])
    iy = np.array([FS, 0.0, -FS, -FS, FS, 5 * UA])
    iout = ix * iy / IB + np.array([0, 4 * UA, 0, 0.1 * UA, 0, 4 * UA])
    write_table(tmp_path / "transfer.txt", ix=ix, iy=iy, iout=iout)
    assert measure.transfer(tmp_path)["error_pct"] == pytest.approx(1.0)


def test_transfer_catches_swapped_sign(tmp_path):
    full_scale_table(tmp_path / "transfer.txt", sign=-1)
    assert measure.transfer(tmp_path)["error_pct"] == pytest.approx(200)


def test_transfer_needs_each_sign_pair_once(tmp_path):
    ix = np.array([-FS, -FS, FS, FS])
    iy = np.array([-FS, FS, -FS, -FS])
    write_table(tmp_path / "transfer.txt", ix=ix, iy=iy, iout=ix * iy / IB)
    with pytest.raises(MeasureError, match="sign pairs"):
        measure.transfer(tmp_path)


def test_transfer_needs_exact_full_scale(tmp_path):
    ix = np.array([-FS, -FS, FS, FS + 2e-9])
    iy = np.array([-FS, FS, -FS, FS])
    write_table(tmp_path / "transfer.txt", ix=ix, iy=iy, iout=ix * iy / IB)
    with pytest.raises(MeasureError, match="sign pairs"):
        measure.transfer(tmp_path)


# Linearity

def grid_table(path, gain, deviation):
    levels = np.linspace(-FS, FS, 11)
    ix, iy = (axis.ravel() for axis in np.meshgrid(levels, levels, indexing="ij"))
    write_table(path, ix=ix, iy=iy, iout=gain * ix * iy / IB + deviation(ix, iy))


@pytest.mark.parametrize("low_end, high_end", [(0.2 * UA, 0.1 * UA), (0.1 * UA, 0.2 * UA)])
def test_linearity_worst_deviation(tmp_path, low_end, high_end):
    # A deviation that depends on ix alone is orthogonal to ix*iy, so k stays exact
    def deviation(ix, iy):
        return np.where(ix < -FS / 2, low_end, 0.0) + np.where(ix > FS / 2, -high_end, 0.0)

    grid_table(tmp_path / "linearity.txt", 0.9, deviation)
    figures = measure.linearity(tmp_path)
    assert figures["gain_k"] == pytest.approx(0.9, rel=1e-9)
    assert figures["nonlinearity_pct"] == pytest.approx(0.2 / 9 * 100)


def test_linearity_odd_error(tmp_path):
    grid_table(tmp_path / "linearity.txt", 1.1, lambda ix, iy: 0.05 * UA * (iy / FS) ** 3)
    figures = measure.linearity(tmp_path)
    assert figures["gain_k"] == pytest.approx(1.1, rel=1e-9)
    assert figures["nonlinearity_pct"] == pytest.approx(0.05 / 11 * 100)


def test_linearity_fails_on_inverted_gain(tmp_path):
    grid_table(tmp_path / "linearity.txt", -1.0, lambda ix, iy: 0 * ix)
    with pytest.raises(MeasureError, match="not positive"):
        measure.linearity(tmp_path)


def test_linearity_needs_full_grid(tmp_path):
    levels = np.linspace(-FS, FS, 11)
    ix, iy = (axis.ravel()[:-1] for axis in np.meshgrid(levels, levels, indexing="ij"))
    write_table(tmp_path / "linearity.txt", ix=ix, iy=iy, iout=ix * iy / IB)
    with pytest.raises(MeasureError, match="full grid"):
        measure.linearity(tmp_path)


def test_linearity_needs_both_signs(tmp_path):
    levels = np.linspace(0, FS, 6)
    ix, iy = (axis.ravel() for axis in np.meshgrid(levels, levels, indexing="ij"))
    write_table(tmp_path / "linearity.txt", ix=ix, iy=iy, iout=ix * iy / IB)
    with pytest.raises(MeasureError, match="span"):
        measure.linearity(tmp_path)


# Step

def step_record(folder, change, t_step=6e-6, stop=10e-6, early_level=0.0):
    # Uneven steps, as a transient gives
    time = np.unique(np.concatenate((np.linspace(0, stop, 400), t_step + np.geomspace(1e-10, 1e-6, 200))))
    iout = np.where(time < 2e-6, early_level, 3 * UA)
    settled = time >= t_step
    iout = iout + np.where(settled, change * (1 - np.exp(-(time - t_step) / 50e-9)), 0.0)
    write_table(folder / "step.txt", time=time, iout=iout)
    write_values(folder / "step_values.txt", t_step=t_step)


def test_step_known_change(tmp_path):
    step_record(tmp_path, 1.8 * UA)
    figures = measure.step(tmp_path)
    assert figures["step_ua"] == pytest.approx(1.8, rel=1e-4)
    assert figures["step_error_pct"] == pytest.approx(10, abs=0.01)


def test_step_wrong_polarity(tmp_path):
    step_record(tmp_path, -2 * UA)
    figures = measure.step(tmp_path)
    assert figures["step_ua"] == pytest.approx(-2, rel=1e-4)
    assert figures["step_error_pct"] == pytest.approx(200, abs=0.01)


def test_step_double(tmp_path):
    step_record(tmp_path, 4 * UA)
    assert measure.step(tmp_path)["step_error_pct"] == pytest.approx(100, abs=0.01)


def test_step_level_just_before_edge(tmp_path):
    # A settling at the record start must not count as part of the step
    step_record(tmp_path, 2 * UA, early_level=-5 * UA)
    assert measure.step(tmp_path)["step_error_pct"] == pytest.approx(0, abs=0.01)


def test_step_fails_when_record_ends_too_soon(tmp_path):
    step_record(tmp_path, 2 * UA, t_step=9e-6)
    with pytest.raises(MeasureError, match="before t_step"):
        measure.step(tmp_path)


def test_step_fails_when_window_starts_before_record(tmp_path):
    step_record(tmp_path, 2 * UA, t_step=1e-6)
    with pytest.raises(MeasureError, match="not inside the record"):
        measure.step(tmp_path)


def test_step_needs_step_time(tmp_path):
    step_record(tmp_path, 2 * UA)
    (tmp_path / "step_values.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        measure.step(tmp_path)


# AC

def frequencies(per_decade=10):
    return np.logspace(3, 9, 6 * per_decade + 1)


def test_ac_single_pole(tmp_path):
    frequency = frequencies()
    write_table(tmp_path / "ac.txt", frequency=frequency, mag=0.98 / np.sqrt(1 + (frequency / 7e6) ** 2))
    assert measure.ac(tmp_path)["bandwidth_mhz"] == pytest.approx(7, abs=0.1)


def test_ac_peaking_two_pole(tmp_path):
    frequency = frequencies(50)
    s = 2j * np.pi * frequency
    wn = 2 * np.pi * 10e6
    mag = np.abs(wn**2 / (s**2 + 0.6 * wn * s + wn**2))
    # |H| = 1/sqrt(2) where (w/wn)^2 = 1 - 2 zeta^2 + sqrt((1 - 2 zeta^2)^2 + 1), zeta = 0.3
    expected = 10 * math.sqrt(0.82 + math.sqrt(0.82**2 + 1))
    write_table(tmp_path / "ac.txt", frequency=frequency, mag=mag)
    assert measure.ac(tmp_path)["bandwidth_mhz"] == pytest.approx(expected, rel=0.005)


def test_ac_lowest_crossing(tmp_path):
    frequency = frequencies(20)
    notch = 0.6 * np.exp(-((np.log10(frequency) - math.log10(3e6)) / 0.1) ** 2)
    mag = (1 - notch) / np.sqrt(1 + (frequency / 20e6) ** 2)
    write_table(tmp_path / "ac.txt", frequency=frequency, mag=mag)
    assert 2 < measure.ac(tmp_path)["bandwidth_mhz"] < 3


def test_ac_fails_without_crossing(tmp_path):
    frequency = frequencies()
    write_table(tmp_path / "ac.txt", frequency=frequency, mag=1 / np.sqrt(1 + (frequency / 7e9) ** 2))
    with pytest.raises(MeasureError, match="never falls"):
        measure.ac(tmp_path)


def test_ac_fails_on_zero_gain(tmp_path):
    write_table(tmp_path / "ac.txt", frequency=frequencies(), mag=np.zeros(61))
    with pytest.raises(MeasureError, match="positive"):
        measure.ac(tmp_path)


# Noise

def noise_columns(start=2, stop=7):
    frequency = np.logspace(start, stop, 20 * (stop - start) + 1)
    white = np.ones_like(frequency)
    columns = {
        "frequency": frequency,
        "inoise_spectrum": 1e-10 * white,
        "onoise.m.x1": 2e-22 * white + 1e-16 / frequency,
        "onoise.m.x1.1overf": 1e-16 / frequency,
        "onoise.m.x1.id": 2e-22 * white,
        "onoise_r1": 4e-22 * white,
        "onoise_r1_thermal": 4e-22 * white,
        "onoise_r1_1overf": 0 * white,
        "onoise_r2": -1e-22 * white,
    }
    columns["onoise_spectrum"] = 5e-22 * white + 1e-16 / frequency
    return columns


def test_noise_counts_negative_by_magnitude(tmp_path):
    write_table(tmp_path / "noise.txt", **noise_columns())
    figures = measure.noise(tmp_path)
    # 7e-22 A^2/Hz over 999 kHz, plus 1e-16/f over three decades
    expected = math.sqrt(7e-22 * 999e3 + 1e-16 * math.log(1000)) * 1e9
    assert figures["noise_na"] == pytest.approx(expected, rel=1e-3)
    assert figures["negative_na"] == pytest.approx(math.sqrt(1e-22 * 999e3) * 1e9, rel=1e-6)


def test_noise_fails_on_missing_contribution(tmp_path):
    columns = noise_columns()
    del columns["onoise_r1_1overf"], columns["onoise_r1_thermal"]
    columns["onoise_r1"] = 0 * columns["frequency"]
    write_table(tmp_path / "noise.txt", **columns)
    with pytest.raises(MeasureError, match="add up"):
        measure.noise(tmp_path)


def test_noise_fails_on_short_band(tmp_path):
    write_table(tmp_path / "noise.txt", **noise_columns(start=4))
    with pytest.raises(MeasureError, match="1 kHz"):
        measure.noise(tmp_path)


def test_noise_fails_on_nan(tmp_path):
    write_table(tmp_path / "noise.txt", **noise_columns())
    lines = (tmp_path / "noise.txt").read_text().splitlines()
    words = lines[5].split()
    words[4] = "nan"
    lines[5] = " ".join(words)
    (tmp_path / "noise.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="nan"):
        measure.noise(tmp_path)


def test_noise_on_ngspice_output(tmp_path):
    # The case holds a fully-on nfet_g5v0d10v5 whose id generator is negative
    (tmp_path / "noise.txt").write_text((CASES / "noise_wrdata.txt").read_text())
    table = measure.load(tmp_path / "noise.txt")
    devices = ("onoise.m.xsink.msky130_fd_pr__nfet_g5v0d10v5",
               "onoise.m.xswitch.msky130_fd_pr__nfet_g5v0d10v5",
               "onoise_r.xload.rbody", "onoise_r.xload.rhead", "onoise_rpull")
    generators = [name for name in table if name.startswith(devices) and name not in devices]
    frequency = table["frequency"]
    magnitude = sum(np.abs(table[name]) for name in generators)
    negative = sum(np.clip(-table[name], 0, None) for name in generators)

    figures = measure.noise(tmp_path)
    expected = {"noise_na": magnitude, "negative_na": negative}
    for name, density in expected.items():
        assert figures[name] == pytest.approx(math.sqrt(np.trapezoid(density, frequency)) * 1e9, rel=1e-9)
    assert figures["negative_na"] > 0


# Stability: T = A0 / ((1 + s/p1)(1 + s/p2)), whose crossover and margin are known in closed form

FREQUENCY = np.logspace(3, 9, 241)
VDD = 3.3


def two_pole(frequency, gain, pole1, pole2):
    s = 2j * math.pi * frequency
    return gain / ((1 + s / (2 * math.pi * pole1)) * (1 + s / (2 * math.pi * pole2)))


def two_pole_answer(gain, pole1, pole2):
    """|T| = 1 as a quadratic in f^2, and 180 deg less both poles' phase there."""
    a = 1 / (pole1**2 * pole2**2)
    b = 1 / pole1**2 + 1 / pole2**2
    c = 1 - gain**2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / pole1) + math.atan(crossover / pole2))
    return crossover, margin


def injection_ratios(loop, split=3.0):
    """Tv and Ti of a break with the driving impedance 1/split of the loading one: a
    transconductance gm from the loading side to the driving side gives T = gm Za Zb/(Za + Zb),
    Tv = gm Za + Za/Zb and Ti = gm Zb + Zb/Za."""
    forward = loop * (1 + split) / split
    return forward + 1 / split, forward * split + split


def write_record(path, loop, split=3.0, frequency=FREQUENCY):
    tv, ti = injection_ratios(loop, split)
    write_table(path, frequency=frequency, tv_re=tv.real, tv_im=tv.imag, ti_re=ti.real, ti_im=ti.imag)


def write_stability(folder, loops=None, code=31, vdda=VDD, inputs=None):
    """Every record of the bench, each loop the same two-pole T unless loops maps (point, loop) to another."""
    loops = loops or {}
    for point in range(len(measure.STABILITY_POINTS)):
        for loop in measure.STABILITY_LOOPS:
            gain = loops.get((point, loop), two_pole(FREQUENCY, 2000.0, 5e3, 20e6))
            write_record(folder / f"loop_{point}_{loop}.txt", gain)
    values = {"trim_code": code}
    for point, (ix, iy) in enumerate(inputs or measure.STABILITY_POINTS):
        values.update({f"vdda_{point}": vdda, f"ix_{point}": ix, f"iy_{point}": iy, f"code_{point}": code})
    write_values(folder / "stability_values.txt", **values)


@pytest.fixture
def corner_supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


def test_double_injection_gives_loop_gain():
    loop = two_pole(FREQUENCY, 2000.0, 5e3, 10e6)
    for split in (0.01, 1.0, 30.0):
        assert np.allclose(measure.double_injection(*injection_ratios(loop, split)), loop, rtol=1e-9)


@pytest.mark.parametrize("pole2", [3e6, 10e6, 30e6])
def test_loop_margin_two_pole(pole2):
    crossover, margin, crossings = measure.loop_margin(FREQUENCY, two_pole(FREQUENCY, 2000.0, 5e3, pole2), "t")
    expected_crossover, expected_margin = two_pole_answer(2000.0, 5e3, pole2)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.3)
    assert crossings == 1


def test_loop_margin_catches_factor_two():
    one = measure.loop_margin(FREQUENCY, two_pole(FREQUENCY, 2000.0, 5e3, 10e6), "t")
    two = measure.loop_margin(FREQUENCY, two_pole(FREQUENCY, 4000.0, 5e3, 10e6), "t")
    assert two[0] / one[0] > 1.3
    assert one[1] - two[1] > 8


def test_loop_margin_catches_swapped_phase():
    loop = two_pole(FREQUENCY, 2000.0, 5e3, 10e6)
    with pytest.raises(MeasureError, match="not negative feedback"):
        measure.loop_margin(FREQUENCY, -loop, "t")
    # A phase of the wrong sign would read lead as lag: the margin would be 180 deg plus the lag
    crossover, margin, _ = measure.loop_margin(FREQUENCY, np.conj(loop), "t")
    assert margin > 180


def test_loop_margin_reports_every_crossing():
    """A sharp resonance past the crossover lifts |T| above 1 again: three crossings, the first one read."""
    frequency = np.logspace(3, 9, 1201)
    s = 2j * math.pi * frequency
    resonance = 2 * math.pi * 40e6
    peak = resonance**2 / (s**2 + 0.02 * resonance * s + resonance**2)
    loop = two_pole(frequency, 2000.0, 5e3, 10e6) * peak
    crossover, margin, crossings = measure.loop_margin(frequency, loop, "t")
    expected_crossover, _ = two_pole_answer(2000.0, 5e3, 10e6)
    assert crossover == pytest.approx(expected_crossover, rel=0.05)
    assert crossings == 3


def test_loop_margin_fails_without_crossover():
    with pytest.raises(MeasureError, match="never falls"):
        measure.loop_margin(FREQUENCY, two_pole(FREQUENCY, 1e8, 5e3, 10e9), "t")


def test_loop_margin_fails_without_gain():
    with pytest.raises(MeasureError, match="no loop gain"):
        measure.loop_margin(FREQUENCY, two_pole(FREQUENCY, 0.5, 5e3, 10e6), "t")


def test_loop_margin_fails_on_nan():
    loop = two_pole(FREQUENCY, 2000.0, 5e3, 10e6)
    loop[100] = complex(math.nan, 0)
    with pytest.raises(MeasureError, match="not a number"):
        measure.loop_margin(FREQUENCY, loop, "t")


@pytest.mark.usefixtures("corner_supply")
def test_stability_reads_every_record(tmp_path):
    write_stability(tmp_path)
    figures = measure.stability(tmp_path)
    expected_crossover, expected_margin = two_pole_answer(2000.0, 5e3, 20e6)
    assert figures["phase_margin_deg"] == pytest.approx(expected_margin, abs=0.3)
    assert figures["crossover_mhz"] == pytest.approx(expected_crossover / 1e6, rel=0.01)
    assert figures["most_crossings"] == 1
    assert figures["trim_code"] == 31
    assert len([name for name in figures if name.startswith("margin_")]) == 20


@pytest.mark.usefixtures("corner_supply")
@pytest.mark.parametrize("first", [True, False])
def test_stability_picks_worst(tmp_path, first):
    weak, strong = two_pole(FREQUENCY, 2000.0, 5e3, 5e6), two_pole(FREQUENCY, 2000.0, 5e3, 40e6)
    low, high = ((1, "xs1_xa"), (3, "xs2_xb")) if first else ((3, "xs2_xb"), (1, "xs1_xa"))
    write_stability(tmp_path, {low: weak, high: strong})
    figures = measure.stability(tmp_path)
    assert figures["phase_margin_deg"] == pytest.approx(two_pole_answer(2000.0, 5e3, 5e6)[1], abs=0.3)
    assert figures["worst_input"] == low[0]
    assert figures["worst_loop"] == measure.STABILITY_LOOPS.index(low[1])


@pytest.mark.usefixtures("corner_supply")
def test_stability_fails_on_missing_record(tmp_path):
    write_stability(tmp_path)
    (tmp_path / "loop_4_xs2_xb.txt").unlink()
    with pytest.raises(MeasureError, match="loop_4_xs2_xb.txt: missing"):
        measure.stability(tmp_path)


@pytest.mark.usefixtures("corner_supply")
@pytest.mark.parametrize("line", ["1e3 1 2 3", "1e3 1 2 3 x", "1e3 nan 0 1 0"])
def test_stability_fails_on_garbled_record(tmp_path, line):
    write_stability(tmp_path)
    path = tmp_path / "loop_2_xs1_xb.txt"
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(MeasureError, match="loop_2_xs1_xb.txt"):
        measure.stability(tmp_path)


@pytest.mark.usefixtures("corner_supply")
def test_stability_fails_without_crossover(tmp_path):
    write_stability(tmp_path, {(0, "xs1_xb"): two_pole(FREQUENCY, 1e8, 5e3, 10e9)})
    with pytest.raises(MeasureError, match="loop_0_xs1_xb.txt: .*never falls"):
        measure.stability(tmp_path)


@pytest.mark.usefixtures("corner_supply")
def test_stability_fails_on_wrong_input(tmp_path):
    inputs = list(measure.STABILITY_POINTS)
    inputs[2] = (FS, 0.0)
    write_stability(tmp_path, inputs=inputs)
    with pytest.raises(MeasureError, match="point 2: iy"):
        measure.stability(tmp_path)


@pytest.mark.usefixtures("corner_supply")
def test_stability_fails_on_code_not_applied(tmp_path):
    write_stability(tmp_path)
    path = tmp_path / "stability_values.txt"
    path.write_text(path.read_text().replace("code_3 = 31", "code_3 = 32"))
    with pytest.raises(MeasureError, match="point 3: the trim pins"):
        measure.stability(tmp_path)


@pytest.mark.usefixtures("corner_supply")
def test_stability_fails_on_other_supply(tmp_path):
    write_stability(tmp_path, vdda=3.0)
    with pytest.raises(MeasureError, match="not the corner"):
        measure.stability(tmp_path)


def test_stability_fails_without_corner_supply(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    write_stability(tmp_path)
    with pytest.raises(MeasureError, match="SIGNOFF_VDD"):
        measure.stability(tmp_path)


@pytest.mark.usefixtures("corner_supply")
def test_stability_fails_without_values(tmp_path):
    write_stability(tmp_path)
    (tmp_path / "stability_values.txt").unlink()
    with pytest.raises(MeasureError, match="stability_values.txt: missing"):
        measure.stability(tmp_path)


# Headroom

HEADROOM_POINTS = ((-1, -1), (1, -1), (1, 1), (-1, 1))


def headroom_record(folder, knees, shifts=(), v_corner=3.0, rising=False, slopes=(0, 0, 0, 0),
                    inputs=HEADROOM_POINTS, top=3.5, step=0.005):
    """Record k at inputs[k] * FS falls 1 uA per 10 mV below knees[k] and drifts by
    slopes[k] (fraction per volt about v_corner); shifts add (record, vdda_below, amount)."""
    vdda = np.round(np.arange(top, 2.6949, -step), 4)
    if rising:
        vdda = vdda[::-1]
    for k, ((sx, sy), knee, slope) in enumerate(zip(inputs, knees, slopes)):
        ideal = sx * sy * FS
        current = ideal * (1 + slope * (vdda - v_corner)) - UA * np.clip(knee - vdda, 0, None) / 0.01
        for record, below, amount in shifts:
            if record == k:
                current = current + np.where(vdda < below, amount, 0.0)
        write_table(folder / f"headroom_{k}.txt", vdda=vdda, ix=np.full_like(vdda, sx * FS),
                    iy=np.full_like(vdda, sy * FS), iout=current)
    write_values(folder / "headroom_values.txt", v_corner=v_corner)


@pytest.mark.parametrize("knees", [(0, 2.95, 0, 2.92), (0, 2.92, 0, 2.95)])
@pytest.mark.parametrize("rising", [False, True])
def test_headroom_worst_output(tmp_path, knees, rising):
    headroom_record(tmp_path, knees, rising=rising)
    figures = measure.headroom(tmp_path)
    assert figures["margin_mv"] == pytest.approx(50)


@pytest.mark.parametrize("knees", [(2.8, 2.9025, 2.8, 2.8575), (2.8575, 2.8, 2.9025, 2.8)])
def test_headroom_collapse_is_first_output_to_move(tmp_path, knees):
    headroom_record(tmp_path, knees)
    assert measure.headroom(tmp_path)["collapse_v"] == pytest.approx(2.89)


def test_headroom_negative_margin(tmp_path):
    headroom_record(tmp_path, (3.08, 2.9, 2.9, 2.9))
    assert measure.headroom(tmp_path)["margin_mv"] == pytest.approx(-80)


def test_headroom_tolerance_is_one_percent(tmp_path):
    headroom_record(tmp_path, (2.8, 2.8, 2.8, 2.8), shifts=((2, 2.8975, 80e-9), (2, 2.8575, 40e-9)))
    assert measure.headroom(tmp_path)["margin_mv"] == pytest.approx(140)


def test_headroom_stops_at_first_excursion(tmp_path):
    headroom_record(tmp_path, (2.8, 2.8, 2.8, 2.8), shifts=((1, 3.2075, -0.5 * UA), (1, 3.1975, 0.5 * UA)))
    assert measure.headroom(tmp_path)["margin_mv"] == pytest.approx(-210)


@pytest.mark.parametrize("slopes", [(0.02, -0.005, 0, 0.01), (0, 0.01, -0.005, 0.02)])
def test_headroom_sensitivity_is_worst_output(tmp_path, slopes):
    headroom_record(tmp_path, (2.8, 2.8, 2.8, 2.8), slopes=slopes)
    assert measure.headroom(tmp_path)["sensitivity_pct_per_v"] == pytest.approx(2.0, rel=1e-3)


def test_headroom_sensitivity_of_a_negative_output(tmp_path):
    headroom_record(tmp_path, (2.8, 2.8, 2.8, 2.8), slopes=(0, -0.015, 0, 0))
    assert measure.headroom(tmp_path)["sensitivity_pct_per_v"] == pytest.approx(1.5, rel=1e-3)


def test_headroom_fails_with_iy_at_zero(tmp_path):
    # The transient bench left Iy at zero: every output near zero, out0 = out3, out1 = out2
    headroom_record(tmp_path, (2.8, 2.8, 2.8, 2.8))
    for k, (sx, _) in enumerate(HEADROOM_POINTS):
        table = measure.load(tmp_path / f"headroom_{k}.txt")
        write_table(tmp_path / f"headroom_{k}.txt", vdda=table["vdda"], ix=table["ix"],
                    iy=np.zeros_like(table["vdda"]), iout=np.full_like(table["vdda"], 30e-9 * sx))
    with pytest.raises(MeasureError, match="iy is not within 1 %"):
        measure.headroom(tmp_path)


def test_headroom_fails_on_input_off_by_two_percent(tmp_path):
    inputs = ((-1, -1), (1, -1), (1, 0.98), (-1, 1))
    headroom_record(tmp_path, (2.8, 2.8, 2.8, 2.8), inputs=inputs)
    with pytest.raises(MeasureError, match="headroom_2.txt: iy"):
        measure.headroom(tmp_path)


def test_headroom_fails_on_repeated_point(tmp_path):
    inputs = ((-1, -1), (1, -1), (1, 1), (1, -1))
    headroom_record(tmp_path, (2.8, 2.8, 2.8, 2.8), inputs=inputs)
    with pytest.raises(MeasureError, match="sign pairs"):
        measure.headroom(tmp_path)


def test_headroom_fails_on_coarse_steps(tmp_path):
    headroom_record(tmp_path, (2.8, 2.8, 2.8, 2.8), step=0.01)
    with pytest.raises(MeasureError, match="5 mV"):
        measure.headroom(tmp_path)


def test_headroom_fails_on_missing_record(tmp_path):
    headroom_record(tmp_path, (2.8, 2.8, 2.8, 2.8))
    (tmp_path / "headroom_3.txt").unlink()
    with pytest.raises(MeasureError, match="headroom_3.txt: missing"):
        measure.headroom(tmp_path)


def test_headroom_fails_on_garbled_record(tmp_path):
    headroom_record(tmp_path, (2.8, 2.8, 2.8, 2.8))
    path = tmp_path / "headroom_1.txt"
    path.write_text(path.read_text().replace("e-05", "e-O5", 1))
    with pytest.raises(MeasureError, match="not a number"):
        measure.headroom(tmp_path)


def test_headroom_fails_when_the_sweep_ends_within(tmp_path):
    headroom_record(tmp_path, (0, 0, 0, 0))
    with pytest.raises(MeasureError, match="never leave"):
        measure.headroom(tmp_path)


def test_headroom_fails_without_collapse(tmp_path):
    headroom_record(tmp_path, (0, 0, 0, 0), shifts=((0, 2.9, 0.5 * UA),))
    with pytest.raises(MeasureError, match="moves 1 uA"):
        measure.headroom(tmp_path)


def test_headroom_fails_above_corner(tmp_path):
    headroom_record(tmp_path, (2.8, 2.8, 2.8, 2.8), v_corner=2.6)
    with pytest.raises(MeasureError, match="below v_corner"):
        measure.headroom(tmp_path)


def test_headroom_fails_without_reference(tmp_path):
    headroom_record(tmp_path, (2.8, 2.8, 2.8, 2.8), v_corner=3.2)
    with pytest.raises(MeasureError, match=r"v_corner \+ 0.4"):
        measure.headroom(tmp_path)


# Power

def power_record(folder, windows):
    time = np.unique(np.concatenate((np.linspace(0, 10e-6, 201), np.geomspace(1e-9, 10e-6, 300))))
    ivdda = np.full_like(time, -50 * UA)
    ivdda[(time >= 1e-6) & (time <= 3e-6)] = -100 * UA
    ivdda[(time >= 5e-6) & (time <= 7e-6)] = -200 * UA
    write_table(folder / "power.txt", time=time, ivdda=ivdda, ivddl=np.full_like(time, -10 * UA))
    write_values(folder / "power_values.txt", vdda=3.3, vddl=1.8)
    starts, stops = zip(*windows)
    write_table(folder / "power_windows.txt", t0=starts, t1=stops)


@pytest.mark.parametrize("windows", [((1.5e-6, 2.5e-6), (5.5e-6, 6.5e-6)),
                                     ((5.5e-6, 6.5e-6), (1.5e-6, 2.5e-6))])
def test_power_worst_window(tmp_path, windows):
    power_record(tmp_path, windows)
    assert measure.power(tmp_path)["power_mw"] == pytest.approx(3.3 * 0.2 + 1.8 * 0.01)


def test_power_window_mean_is_time_weighted(tmp_path):
    power_record(tmp_path, ((0.0, 10e-6),))
    average = 3.3 * (0.05 * 6 + 0.1 * 2 + 0.2 * 2) / 10 + 1.8 * 0.01
    assert measure.power(tmp_path)["power_mw"] == pytest.approx(average, rel=0.01)


def test_power_fails_on_window_outside_record(tmp_path):
    power_record(tmp_path, ((5e-6, 12e-6),))
    with pytest.raises(MeasureError, match="not inside"):
        measure.power(tmp_path)


def test_power_needs_supply_values(tmp_path):
    power_record(tmp_path, ((1e-6, 2e-6),))
    (tmp_path / "power_values.txt").write_text("vdda = 3.3\n")
    with pytest.raises(MeasureError, match="missing vddl"):
        measure.power(tmp_path)


# review

def review_records(folder, dk=0.0, edge=2.5e-6):
    """A loop whose output is (iin - vertex)^2 / 16 IB around its bias, and its mirrored pair."""
    iin = np.linspace(-20e-6, 20e-6, 41)
    vertex = dk * 10e-6

    def m12(current):
        return 10e-6 + current / 2 + (current - vertex) ** 2 / (16 * 10e-6)

    loop = m12(iin)
    loop[0] = edge
    pair = m12(iin) + m12(-iin)
    write_table(folder / "review_dc.txt", iin=iin, loop=loop, pair=pair)
    frequency = np.geomspace(1e5, 1e9, 161)
    write_table(folder / "review_ac.txt", frequency=frequency, zmag=1 / np.abs(1 + 1j * frequency / 30e6))
    write_pin(folder / "review_rin_x.txt", 12e3, 8e3)
    write_pin(folder / "review_rin_y.txt", 9e3, 6e3)


def write_pin(path, low, high):
    """A pin whose resistance is low at -10 uA and high at +10 uA, quadratic between."""
    current = np.arange(-10.5e-6, 10.6e-6, 0.5e-6)
    slope = low + (high - low) * (current + FS) / (2 * FS)
    voltage = 1.0 + np.concatenate(([0], np.cumsum((slope[1:] + slope[:-1]) / 2 * np.diff(current))))
    write_table(path, **{"i-sweep": current, "vin": voltage})


def test_review_vertex_and_pole(tmp_path):
    review_records(tmp_path, dk=0.2)
    figures = measure.review(tmp_path)
    assert figures["vertex_pair_ua"] == pytest.approx(0, abs=1e-3)
    assert figures["injection_pole_mhz"] == pytest.approx(30, abs=0.3)
    assert figures["edge_ua"] == pytest.approx(2.025, abs=1e-6)
    assert figures["input_resistance_kohm"] == pytest.approx(12, rel=0.01)


@pytest.mark.parametrize("low, high", [(5e3, 15e3), (15e3, 5e3)])
def test_input_resistance_takes_the_worse_end(tmp_path, low, high):
    write_pin(tmp_path / "pin.txt", low, high)
    assert measure.input_resistance(tmp_path / "pin.txt") == pytest.approx(15e3, rel=0.01)


def test_input_resistance_fails_on_a_short_sweep(tmp_path):
    current = np.arange(-5e-6, 5.1e-6, 0.5e-6)
    write_table(tmp_path / "pin.txt", **{"i-sweep": current, "vin": 1 + 1e4 * current})
    with pytest.raises(MeasureError, match="straddle"):
        measure.input_resistance(tmp_path / "pin.txt")


def test_input_resistance_fails_on_a_falling_pin(tmp_path):
    current = np.arange(-10.5e-6, 10.6e-6, 0.5e-6)
    write_table(tmp_path / "pin.txt", **{"i-sweep": current, "vin": 1 - 1e4 * current})
    with pytest.raises(MeasureError, match="does not rise"):
        measure.input_resistance(tmp_path / "pin.txt")


def test_input_resistance_fails_on_a_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.input_resistance(tmp_path / "pin.txt")


@pytest.mark.parametrize("dk", [0.1, -0.1])
def test_review_vertex_sign(tmp_path, dk):
    iin = np.linspace(-20e-6, 20e-6, 41)
    loop = 10e-6 + iin / 2 + (iin - dk * 10e-6) ** 2 / (16 * 10e-6)
    write_table(tmp_path / "review_dc.txt", iin=iin, loop=loop, pair=loop + loop[::-1])
    write_table(tmp_path / "review_ac.txt", frequency=np.geomspace(1e5, 1e9, 161),
                zmag=1 / np.abs(1 + 1j * np.geomspace(1e5, 1e9, 161) / 30e6))
    write_pin(tmp_path / "review_rin_x.txt", 12e3, 8e3)
    write_pin(tmp_path / "review_rin_y.txt", 9e3, 6e3)
    assert measure.review(tmp_path)["vertex_loop_ua"] == pytest.approx(dk * 10, abs=1e-6)


def test_review_edge_takes_the_smaller_device(tmp_path):
    iin = np.linspace(-20e-6, 20e-6, 41)
    loop = 10e-6 + iin / 2 + iin**2 / (16 * 10e-6)
    loop[0], loop[-1] = 3e-6, 20e-6 + 1e-6
    write_table(tmp_path / "review_dc.txt", iin=iin, loop=loop, pair=loop + loop[::-1])
    write_table(tmp_path / "review_ac.txt", frequency=np.geomspace(1e5, 1e9, 161),
                zmag=1 / np.abs(1 + 1j * np.geomspace(1e5, 1e9, 161) / 30e6))
    write_pin(tmp_path / "review_rin_x.txt", 12e3, 8e3)
    write_pin(tmp_path / "review_rin_y.txt", 9e3, 6e3)
    assert measure.review(tmp_path)["edge_ua"] == pytest.approx(1, abs=1e-6)
    loop[0], loop[-1] = 0.5e-6, 20e-6 + 1e-6
    write_table(tmp_path / "review_dc.txt", iin=iin, loop=loop, pair=loop + loop[::-1])
    assert measure.review(tmp_path)["edge_ua"] == pytest.approx(0.5, abs=1e-6)


def test_review_fails_without_full_range(tmp_path):
    iin = np.linspace(-10e-6, 10e-6, 21)
    write_table(tmp_path / "review_dc.txt", iin=iin, loop=iin**2, pair=iin**2)
    write_table(tmp_path / "review_ac.txt", frequency=[1e5, 1e9], zmag=[1.0, 0.1])
    with pytest.raises(MeasureError, match="does not reach"):
        measure.review(tmp_path)


# Printed figures

def test_report_prints_each_figure(capsys):
    assert measure.report({"gain_db": 20.0, "pole_mhz": 6.5}, "measure.py ac") == 0
    assert capsys.readouterr().out.splitlines() == ["gain_db = 20", "pole_mhz = 6.5"]


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_report_refuses_a_figure_that_is_not_a_number(capsys, value):
    assert measure.report({"gain_db": 20.0, "pole_mhz": value}, "measure.py ac") == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "pole_mhz" in printed.err
