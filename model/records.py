"""Long records of the model: THD against amplitude, nonlinearity over the grid, calibration statistics.

Usage:
  records.py thd RUN_FOLDER PNG                 THD against Iy amplitude at Ix = 10 uA
  records.py grid RUN_FOLDER PNG                model and transistor deviation over the 11 x 11 grid
  records.py calibration PNG RUN_FOLDER ...     10,000 offset draws through the start-up search, per corner
  records.py averaging RUN_FOLDER PNG           averaging: window error, real power, energy, bursts

RUN_FOLDER is the folder of one corner's run of the model bench (model_parameters.json), of
model_calibration (calibration_parameters.json) or of model_average (model_parameters.json with
the averaging loop's parameters).
"""

import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import averaging  # noqa: E402
import fit  # noqa: E402
from calibration import BITS, RESET_CODE, TrimDac, calibrate, draws  # noqa: E402
from fit import FitError, measure  # noqa: E402
from multiplier import FS, IB, Multiplier, NoiseDensity, harmonics, thd  # noqa: E402

THD_IX = 10e-6
AMPLITUDES_PP = np.arange(2, 21, 2) * 1e-6
DRAWS = 10_000
SEED = 20_250
OFFSET_LIMIT = 150e-9
NOISE_LOW = 1e3
# averaging records
DC_SPAN = 12.5e-6
DC_STEP = 0.25e-6
FINE_SPAN = 0.2e-6
FINE_STEP = 2e-9
PHASES = np.arange(0, 91, 10)
FREQUENCIES = (1e3, 10e3, 100e3)
ENERGY_WINDOWS = 100
ENERGY_FREQUENCY = 10e3
ENERGY_PHASE = 30.0
BURSTS = ((20e-6, 10), (20e-6, 33), (20e-6, 100), (20e-6, 300), (-20e-6, 100), (12e-6, 100))


class RecordError(Exception):
    pass


def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def model_from(folder):
    corner, core, stage, dac, rest = fit.load(Path(folder) / "model_parameters.json")
    if "trim_code" not in rest:
        raise RecordError(f"{folder}: model_parameters.json has no trim_code")
    return corner, Multiplier(stage, core, dac), int(rest["trim_code"])


def thd_record(folder, png):
    corner, model, code = model_from(folder)
    rows = []
    for peak_to_peak in AMPLITUDES_PP:
        amplitudes = harmonics(lambda ix, iy: model.output(ix, iy, code), THD_IX, peak_to_peak / 2)
        rows.append((peak_to_peak, thd(amplitudes), amplitudes[1] / amplitudes[0], amplitudes[2] / amplitudes[0]))

    print(f"THD against amplitude, model at {corner}, Ix = 10 uA, trim code {code}")
    print("| Iy (uA p-p) | THD (%) | HD2 (%) | HD3 (%) |")
    print("|---|---|---|---|")
    for peak_to_peak, total, second, third in rows:
        print(f"| {peak_to_peak * 1e6:.0f} | {total * 100:.3f} | {second * 100:.3f} | {third * 100:.3f} |")

    plt = pyplot()
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    x = [row[0] * 1e6 for row in rows]
    axis.plot(x, [row[1] * 100 for row in rows], "o-", label="THD")
    axis.plot(x, [row[2] * 100 for row in rows], "s--", label="HD2")
    axis.plot(x, [row[3] * 100 for row in rows], "^--", label="HD3")
    axis.axhline(1.0, color="grey", linewidth=0.8)
    axis.set_xlabel("Iy amplitude (uA peak to peak)")
    axis.set_ylabel("distortion (%)")
    axis.set_title(f"Model at {corner}, Ix = 10 uA", fontsize=10)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)


def grid_record(folder, png):
    corner, model, code = model_from(folder)
    transistor = measure.load(Path(folder) / "whole" / "linearity.txt", ("ix", "iy", "iout"))
    figures = measure.linearity(Path(folder) / "whole")
    ix, iy = np.meshgrid(fit.GRID, fit.GRID)
    ix, iy = ix.ravel(), iy.ravel()
    modelled = model.output(ix, iy, code)
    product = ix * iy / IB
    k_model = np.sum(modelled * product) / np.sum(product * product)

    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    colours = plt.cm.viridis(np.linspace(0, 1, fit.GRID.size))
    for colour, level in zip(colours, fit.GRID):
        mine = np.isclose(iy, level, atol=measure.GRID_TOLERANCE)
        theirs = np.isclose(transistor["iy"], level, atol=measure.GRID_TOLERANCE)
        order = np.argsort(transistor["ix"][theirs])
        deviation = transistor["iout"][theirs] - figures["gain_k"] * transistor["ix"][theirs] * transistor["iy"][theirs] / IB
        axis.plot(transistor["ix"][theirs][order] * 1e6, deviation[order] / (figures["gain_k"] * FS) * 100, "-", color=colour,
                  label=f"{level * 1e6:+.0f}")
        axis.plot(ix[mine] * 1e6, (modelled[mine] - k_model * product[mine]) / (k_model * FS) * 100, "o", color=colour, markersize=3)
    axis.set_xlabel("Ix (uA)")
    axis.set_ylabel("deviation from k Ix Iy / IB (% of FS)")
    axis.set_title(f"{corner}: whole circuit (lines, extracted core) and model (dots)", fontsize=9)
    axis.legend(title="Iy (uA)", fontsize=7, title_fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)
    print(f"{corner}: nonlinearity {figures['nonlinearity_pct']:.3f} % whole circuit, "
          f"{np.abs(modelled - k_model * product).max() / (k_model * FS) * 100:.3f} % model")


def loop_from(folder):
    """The multiplier model, its trim code and the averaging loop of a model_average run."""
    corner, model, code = model_from(folder)
    data = json.loads((Path(folder) / "model_parameters.json").read_text())
    if "averaging" not in data:
        raise RecordError(f"{folder}: model_parameters.json has no averaging loop; is it a model_average run?")
    try:
        parameters = data["averaging"]
        integrator = averaging.Integrator(cint=float(parameters["cint"]), leak=float(parameters["leak"]),
                                          low=float(parameters["low"]), high=float(parameters["high"]))
        reference = averaging.Reference(up=tuple(map(float, parameters["up"])),
                                        down=tuple(map(float, parameters["down"])))
        loop = averaging.Loop(integrator, reference, float(parameters["threshold"]))
    except (KeyError, TypeError, ValueError, averaging.AveragingError) as error:
        raise RecordError(f"{folder}: averaging parameters: {error}") from None
    return corner, model, code, loop


def window_error(loop, current, win=0):
    """AVG of the second window at a DC input against the input (A), and that window's OVER."""
    length = averaging.window_length(win)
    # a third window's input, since a window with OVER costs a cycle of clearing after it
    windows, _ = loop.run(np.full(6 * length, current), win)
    if len(windows) < 2:
        raise RecordError(f"{len(windows)} windows at {current * 1e6:+.3f} uA")
    return windows[1].current - current, windows[1].over


def averaging_record(folder, png):
    corner, model, code, loop = loop_from(folder)
    lsb = averaging.IREF / averaging.AVG_FULL * 128  # one count of a 256-cycle window

    coarse = np.round(np.arange(-DC_SPAN, DC_SPAN + DC_STEP / 2, DC_STEP), 12)
    fine = np.round(np.arange(-FINE_SPAN, FINE_SPAN + FINE_STEP / 2, FINE_STEP), 12)
    dc = [(level, *window_error(loop, level)) for level in coarse]
    near_zero = [(level, *window_error(loop, level)) for level in fine]
    inside = [error for level, error, over in dc if abs(level) <= 10e-6]
    print(f"Averaging records, model at {corner}, WIN 0 unless stated")
    print()
    print("| Record | Figure |")
    print("|---|---|")
    print(f"| window error, DC input within +-10 uA, {np.sum(np.abs(coarse) <= 10e-6)} inputs | "
          f"{max(inside) * 1e9:+.1f} to {min(inside) * 1e9:+.1f} nA; one count is {lsb * 1e9:.1f} nA |")
    beyond = [(level, error, over) for level, error, over in dc if abs(level) > 10e-6]
    flagged = [level for level, _, over in beyond if over]
    print(f"| window error, 10 to 12.5 uA either way, {len(beyond)} inputs | largest "
          f"{max(abs(error) for _, error, _ in beyond) * 1e9:.1f} nA; OVER at "
          f"{', '.join(f'{level * 1e6:+.2f}' for level in flagged) or 'none'} uA |")
    errors = np.array([error for _, error, _ in near_zero])
    print(f"| window error, fine sweep over +-{FINE_SPAN * 1e9:.0f} nA in {FINE_STEP * 1e9:.0f} nA steps | "
          f"{errors.min() * 1e9:+.1f} to {errors.max() * 1e9:+.1f} nA; largest run of inputs read as one AVG: "
          f"{longest_flat(near_zero) * 1e9:.0f} nA |")

    rows = []
    for frequency in FREQUENCIES:
        for phase in PHASES:
            read, ideal, product = averaging.real_power(model, code, frequency, phase, loop)
            rows.append((frequency, phase, read, ideal, product))
    worst = max(rows, key=lambda row: abs(row[2] - row[3]))
    averager = max(rows, key=lambda row: abs(row[2] - row[4]))
    print(f"| real power, 10 uA peaks, {len(FREQUENCIES)} frequencies x {len(PHASES)} phases, WIN 1 | worst against "
          f"5 cos(phase) uA {(worst[2] - worst[3]) * 1e9:+.1f} nA at {worst[0] / 1e3:g} kHz, {worst[1]:g} deg; against "
          f"the window's mean product {(averager[2] - averager[4]) * 1e9:+.1f} nA |")

    total, reported, windows = energy_record(model, code, loop)
    print(f"| energy, {ENERGY_WINDOWS} consecutive windows of {ENERGY_FREQUENCY / 1e3:g} kHz at {ENERGY_PHASE:g} deg | "
          f"input {total * 1e12:.2f} pC, windows {reported * 1e12:.2f} pC, difference "
          f"{(reported - total) * 1e12:+.3f} pC = {(reported - total) / (averaging.IREF * averaging.PERIOD):+.2f} Iref T |")

    for burst, cycles in BURSTS:
        over, next_current = averaging.overload(loop, burst, cycles, 2)
        print(f"| burst of {burst * 1e6:+g} uA for {cycles} cycles at zero input, WIN 2 | OVER {int(over)}, next window "
              f"{next_current * 1e9:+.1f} nA |")

    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    left.plot(coarse * 1e6, [error * 1e9 for _, error, _ in dc], "o-", markersize=2.5)
    left.axvspan(-12.5, -10, color="grey", alpha=0.15)
    left.axvspan(10, 12.5, color="grey", alpha=0.15)
    left.set_xlabel("DC input (uA)")
    left.set_ylabel("window error (nA)")
    left.set_title(f"Window against DC input, WIN 0, {corner}", fontsize=9)
    left.grid(alpha=0.3)
    for frequency in FREQUENCIES:
        mine = [row for row in rows if row[0] == frequency]
        right.plot([row[1] for row in mine], [row[2] * 1e6 for row in mine], "o-", markersize=3,
                   label=f"{frequency / 1e3:g} kHz")
    right.plot(PHASES, 5 * np.cos(np.radians(PHASES)), "k--", linewidth=0.8, label="5 cos(phase)")
    right.set_xlabel("phase of Iy against Ix (deg)")
    right.set_ylabel("AVG (uA)")
    right.set_title("Real power, 10 uA peaks, one 1024-cycle window", fontsize=9)
    right.legend(fontsize=7)
    right.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)


def longest_flat(record):
    """Widest span of inputs (A) in a sweep that all read the same AVG: a dead zone."""
    widest, start = 0.0, 0
    reads = [level + error for level, error, _ in record]
    for k in range(1, len(record) + 1):
        if k == len(record) or abs(reads[k] - reads[start]) > 1e-15:
            widest = max(widest, record[k - 1][0] - record[start][0])
            start = k
    return widest


def energy_record(model, code, loop):
    """Charge of the input and of the windows' AVG over ENERGY_WINDOWS consecutive 256-cycle windows (C)."""
    length = averaging.window_length(0)
    cycles = (ENERGY_WINDOWS + 1) * length
    w = 2 * np.pi * ENERGY_FREQUENCY
    phase = np.radians(ENERGY_PHASE)

    def product(t):
        return model.output(10e-6 * np.sin(w * t), 10e-6 * np.sin(w * t + phase), code)

    current = averaging.half_cycle_means(product, cycles)
    windows, _ = loop.run(current, win=0)
    if len(windows) < ENERGY_WINDOWS + 1:
        raise RecordError(f"energy record: {len(windows)} windows")
    # the first window starts the loop from rest; count from the second
    span = current[2 * length:2 * (ENERGY_WINDOWS + 1) * length]
    total = float(span.sum() * averaging.PERIOD / 2)
    reported = float(sum(window.current for window in windows[1:ENERGY_WINDOWS + 1]) * length * averaging.PERIOD)
    return total, reported, windows


def calibration_parameters(folder):
    path = Path(folder) / "calibration_parameters.json"
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    try:
        data = json.loads(path.read_text())
        dac = TrimDac(data["dac"]["zero"], data["dac"]["weights"], data["dac"]["half"])
        noise = NoiseDensity(data["noise"]["white"], data["noise"]["flicker"])
        values = {name: float(data[name]) for name in ("offset_mean", "offset_sigma", "zero_sigma")}
        weight_sigmas = [float(value) for value in data["weight_sigmas"]]
        comparator = {name: float(data["comparator"][name]) for name in ("threshold", "sigma", "pole", "resistance")}
        corner = str(data["corner"])
    except (ValueError, KeyError, TypeError) as error:
        raise RecordError(f"{path}: {error}") from None
    return corner, dac, noise, values, weight_sigmas, comparator


def calibration_statistics(folder, seed=SEED, count=DRAWS):
    corner, dac, noise, values, weight_sigmas, comparator = calibration_parameters(folder)
    decision = noise.through_pole(NOISE_LOW, comparator["pole"])
    offset, drawn_dac, threshold, decision_noise = draws(
        count, seed, values["offset_mean"], values["offset_sigma"], comparator["threshold"], comparator["sigma"],
        weight_sigmas, values["zero_sigma"], dac, decision)
    codes, after = calibrate(offset, drawn_dac, threshold, decision_noise)
    before = offset + drawn_dac.current(RESET_CODE)
    reach_low, reach_high = -drawn_dac.current(2**BITS - 1), -drawn_dac.current(0)
    return {
        "corner": corner,
        "parameters": {"offset_mean": values["offset_mean"], "offset_sigma": values["offset_sigma"],
                       "comparator_threshold": comparator["threshold"], "comparator_sigma": comparator["sigma"],
                       "decision_noise": decision, "lsb": dac.lsb(), "weight5_sigma": weight_sigmas[-1],
                       "zero_sigma": values["zero_sigma"]},
        "before": before, "after": after, "codes": codes,
        "beyond": float(np.mean((offset < reach_low) | (offset > reach_high))),
        "saturated": float(np.mean((codes == 0) | (codes == 2**BITS - 1))),
        "over_limit": float(np.mean(np.abs(after) > OFFSET_LIMIT)),
    }


def calibration_record(png, folders):
    results = [calibration_statistics(folder) for folder in folders]

    print(f"Calibration over {DRAWS} fixed-seed draws a corner (seed {SEED}), model")
    print("| Corner | offset sigma (nA) | comparator sigma (nA) | decision noise (nA rms) | LSB (nA) |")
    print("|---|---|---|---|---|")
    for result in results:
        p = result["parameters"]
        print(f"| {result['corner']} | {p['offset_sigma'] * 1e9:.0f} | {p['comparator_sigma'] * 1e9:.1f} | "
              f"{p['decision_noise'] * 1e9:.1f} | {p['lsb'] * 1e9:.2f} |")
    print()
    print("| Corner | before: sigma, worst (nA) | beyond the trim range | after: mean, sigma (nA) | after: 99.9 %, worst (nA) | over 150 nA |")
    print("|---|---|---|---|---|---|")
    for result in results:
        before, after = result["before"], result["after"]
        print(f"| {result['corner']} | {np.std(before) * 1e9:.0f}, {np.abs(before).max() * 1e9:.0f} | "
              f"{result['beyond'] * 100:.2f} % | {np.mean(after) * 1e9:.1f}, {np.std(after) * 1e9:.1f} | "
              f"{np.quantile(np.abs(after), 0.999) * 1e9:.0f}, {np.abs(after).max() * 1e9:.0f} | {result['over_limit'] * 100:.2f} % |")

    plt = pyplot()
    figure, axes = plt.subplots(2, len(results), figsize=(3.2 * len(results), 4.6), dpi=100, squeeze=False)
    for column, result in enumerate(results):
        axes[0][column].hist(result["before"] * 1e6, bins=60, color="tab:blue")
        axes[0][column].set_title(f"{result['corner']}: before trim", fontsize=9)
        axes[0][column].set_xlabel("offset (uA)", fontsize=8)
        axes[1][column].hist(result["after"] * 1e9, bins=60, color="tab:green")
        for limit in (-150, 150):
            axes[1][column].axvline(limit, color="grey", linewidth=0.8)
        axes[1][column].set_title(f"{result['corner']}: after calibration", fontsize=9)
        axes[1][column].set_xlabel("offset (nA)", fontsize=8)
        for axis in (axes[0][column], axes[1][column]):
            axis.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(png)
    return results


def main(argv):
    try:
        if len(argv) == 4 and argv[1] == "thd":
            thd_record(argv[2], argv[3])
        elif len(argv) == 4 and argv[1] == "grid":
            grid_record(argv[2], argv[3])
        elif len(argv) >= 4 and argv[1] == "calibration":
            calibration_record(argv[2], argv[3:])
        elif len(argv) == 4 and argv[1] == "averaging":
            averaging_record(argv[2], argv[3])
        else:
            print(__doc__.split("\n\n")[1], file=sys.stderr)
            return 1
    except (RecordError, FitError, measure.MeasureError, averaging.AveragingError, OSError) as error:
        print(f"records.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
