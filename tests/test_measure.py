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


# Stability

WN = 2 * math.pi * 20e6
# A zero at 1.6335 wn on zeta 0.55 peaks at 16.3 %, the overshoot of zeta 0.5
ZERO_ZETA, ZERO = 0.55, 1.6335 * WN


def second_order_record(path, zeta, wn=WN, t_step=1e-6, size=0.05, zero=None, drift=0.0):
    edge = t_step + np.geomspace(1e-11, 0.5e-6, 500)
    time = np.unique(np.concatenate((np.linspace(0, 1.5e-6, 300), edge)))
    elapsed = np.clip(time - t_step, 0, None)
    if zeta < 1:
        wd = wn * math.sqrt(1 - zeta**2)
        ringing = np.cos(wd * elapsed) + zeta * wn / wd * np.sin(wd * elapsed)
        remaining = np.exp(-zeta * wn * elapsed) * ringing
        if zero is not None:
            remaining -= wn**2 / (wd * zero) * np.exp(-zeta * wn * elapsed) * np.sin(wd * elapsed)
    else:
        fast, slow = (wn * (zeta + sign * math.sqrt(zeta**2 - 1)) for sign in (1, -1))
        remaining = (fast * np.exp(-slow * elapsed) - slow * np.exp(-fast * elapsed)) / (fast - slow)
    write_table(path, time=time, node=1.2 + size * (1 - remaining + drift * elapsed / 0.5e-6))


def zero_record(path, size=0.05):
    second_order_record(path, ZERO_ZETA, size=size, zero=ZERO)


def phase_margin_expected(zeta):
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta**4) - 2 * zeta**2)))


@pytest.mark.parametrize("size", [0.05, -0.01])
def test_stability_underdamped(tmp_path, size):
    second_order_record(tmp_path / "stability.txt", 0.5, size=size)
    write_values(tmp_path / "stability_values.txt", t_step=1e-6)
    figures = measure.stability(tmp_path)
    assert figures["zeta"] == pytest.approx(0.5, abs=0.005)
    assert figures["phase_margin_deg"] == pytest.approx(51.8, abs=0.5)
    assert figures["overshoot_pct"] == pytest.approx(16.3, abs=0.1)
    assert figures["worst_record"] == 0


@pytest.mark.parametrize("size", [0.05, -0.01])
def test_stability_follows_overshoot(tmp_path, size):
    zero_record(tmp_path / "stability_0.txt", size=size)
    write_values(tmp_path / "stability_values.txt", t_step=1e-6)
    table = measure.load(tmp_path / "stability_0.txt")
    fitted = measure.fit_zeta(table["time"], table["node"], 1e-6, "stability_0.txt")
    assert measure.phase_margin(fitted) > 60
    figures = measure.stability(tmp_path)
    assert figures["overshoot_pct"] == pytest.approx(16.3, abs=0.1)
    assert figures["zeta"] == pytest.approx(0.5, abs=0.005)
    assert figures["phase_margin_deg"] == pytest.approx(51.8, abs=0.3)


def test_stability_overdamped(tmp_path):
    second_order_record(tmp_path / "stability.txt", 2.0, wn=2 * math.pi * 100e6)
    write_values(tmp_path / "stability_values.txt", t_step=1e-6)
    figures = measure.stability(tmp_path)
    assert figures["zeta"] == pytest.approx(2.0, rel=0.02)
    assert figures["phase_margin_deg"] == pytest.approx(phase_margin_expected(2.0), abs=0.5)
    assert figures["overshoot_pct"] < 1


def test_phase_margin_formula():
    assert measure.phase_margin(0.5) == pytest.approx(51.83, abs=0.01)
    assert measure.phase_margin(0.7) == pytest.approx(65.16, abs=0.01)


def test_overshoot_zeta_formula():
    assert measure.overshoot_zeta(0.163, "record") == pytest.approx(0.5, abs=0.001)
    assert measure.overshoot_zeta(0.0432, "record") == pytest.approx(0.707, abs=0.001)


@pytest.mark.parametrize("fraction", [0.0, 1.0, 1.5])
def test_overshoot_zeta_fails_outside_damped_range(fraction):
    with pytest.raises(MeasureError, match="not that of a damped loop"):
        measure.overshoot_zeta(fraction, "record")


@pytest.mark.parametrize("zetas", [(0.7, 0.4, 0.9), (0.4, 0.9, 0.7)])
def test_stability_picks_worst(tmp_path, zetas):
    for i, zeta in enumerate(zetas):
        second_order_record(tmp_path / f"stability_{i}.txt", zeta)
    write_values(tmp_path / "stability_values.txt", t_step=1e-6)
    figures = measure.stability(tmp_path)
    assert figures["zeta"] == pytest.approx(0.4, abs=0.005)
    assert figures["phase_margin_deg"] == pytest.approx(phase_margin_expected(0.4), abs=0.5)
    assert figures["worst_record"] == zetas.index(0.4)


@pytest.mark.parametrize("zero_first", [True, False])
def test_stability_picks_worst_by_overshoot(tmp_path, zero_first):
    # The fit alone reads about 63 deg for the record with the zero, above 55.6 deg of zeta 0.55
    records = [zero_record, lambda path: second_order_record(path, 0.55)]
    if not zero_first:
        records.reverse()
    for i, record in enumerate(records):
        record(tmp_path / f"stability_{i}.txt")
    write_values(tmp_path / "stability_values.txt", t_step=1e-6)
    figures = measure.stability(tmp_path)
    assert figures["worst_record"] == (0 if zero_first else 1)
    assert figures["phase_margin_deg"] == pytest.approx(51.8, abs=0.3)
    assert figures["overshoot_pct"] == pytest.approx(16.3, abs=0.1)


def test_stability_fails_on_gap(tmp_path):
    for i in (0, 2):
        second_order_record(tmp_path / f"stability_{i}.txt", 0.5)
    write_values(tmp_path / "stability_values.txt", t_step=1e-6)
    with pytest.raises(MeasureError, match="gap"):
        measure.stability(tmp_path)


def test_stability_fails_without_step(tmp_path):
    second_order_record(tmp_path / "stability_0.txt", 0.5, size=0.0)
    write_values(tmp_path / "stability_values.txt", t_step=1e-6)
    with pytest.raises(MeasureError, match="no second-order step"):
        measure.stability(tmp_path)


def test_stability_fails_on_tiny_step(tmp_path):
    second_order_record(tmp_path / "stability_0.txt", 0.5, size=0.5e-6)
    write_values(tmp_path / "stability_values.txt", t_step=1e-6)
    with pytest.raises(MeasureError, match="no second-order step"):
        measure.stability(tmp_path)


def test_stability_fails_on_oscillation(tmp_path):
    time = np.linspace(0, 2e-6, 2001)
    v = 1.2 + 0.01 * np.sign(np.sin(2 * np.pi * 5e6 * np.clip(time - 1e-6, 0, None)))
    write_table(tmp_path / "stability_0.txt", time=time, node=v)
    write_values(tmp_path / "stability_values.txt", t_step=1e-6)
    with pytest.raises(MeasureError, match="no second-order step"):
        measure.stability(tmp_path)


@pytest.mark.parametrize("drift", [0.05, -0.05])
def test_stability_fails_when_not_settled(tmp_path, drift):
    second_order_record(tmp_path / "stability_0.txt", 0.5)
    second_order_record(tmp_path / "stability_1.txt", 0.5, drift=drift)
    write_values(tmp_path / "stability_values.txt", t_step=1e-6)
    with pytest.raises(MeasureError, match="stability_1.txt: not settled"):
        measure.stability(tmp_path)


def test_stability_fails_when_moving_before_step(tmp_path):
    time = np.linspace(0, 1.5e-6, 1501)
    elapsed = np.clip(time - 1e-6, 0, None)
    v = 1.2 + 0.001 * time / 1e-6 + 0.05 * (1 - np.exp(-elapsed / 20e-9))
    write_table(tmp_path / "stability_0.txt", time=time, node=v)
    write_values(tmp_path / "stability_values.txt", t_step=1e-6)
    with pytest.raises(MeasureError, match="not level"):
        measure.stability(tmp_path)


def test_stability_accepts_response_to_the_edge(tmp_path):
    # The input edge starts before its middle t_step, so the node may move just before it
    second_order_record(tmp_path / "stability_0.txt", 0.5)
    table = measure.load(tmp_path / "stability_0.txt")
    lead = (table["time"] > 0.98e-6) & (table["time"] < 1e-6)
    table["node"][lead] += 0.02 * 0.05 * (table["time"][lead] - 0.98e-6) / 0.02e-6
    write_table(tmp_path / "stability_0.txt", **table)
    write_values(tmp_path / "stability_values.txt", t_step=1e-6)
    assert measure.stability(tmp_path)["phase_margin_deg"] == pytest.approx(51.8, abs=0.5)


def test_stability_fails_without_records(tmp_path):
    write_values(tmp_path / "stability_values.txt", t_step=1e-6)
    with pytest.raises(MeasureError, match="missing"):
        measure.stability(tmp_path)


def test_stability_fails_without_step_time(tmp_path):
    second_order_record(tmp_path / "stability_0.txt", 0.5)
    with pytest.raises(MeasureError, match="stability_values.txt: missing"):
        measure.stability(tmp_path)


@pytest.mark.parametrize("line", ["1.6e-06 0.5 0.5", "1.6e-06 x", "1.6e-06 nan"])
def test_stability_fails_on_garbled_record(tmp_path, line):
    for i in range(2):
        second_order_record(tmp_path / f"stability_{i}.txt", 0.5)
    path = tmp_path / "stability_1.txt"
    path.write_text(path.read_text() + line + "\n")
    write_values(tmp_path / "stability_values.txt", t_step=1e-6)
    with pytest.raises(MeasureError, match="stability_1.txt"):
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
