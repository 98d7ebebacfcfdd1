"""Model bench: block simulations at the corner, the fitted model, and the model against the whole circuit.

Usage: bench.py [model|calibration|average|average_record]
"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import averaging  # noqa: E402
import decks  # noqa: E402
import fit  # noqa: E402
from calibration import RESET_CODE, calibrate  # noqa: E402
from fit import ROOT, measure  # noqa: E402
from multiplier import LOOPS, Multiplier, SquareLawLoop, harmonics, thd  # noqa: E402

THD_IX = 10e-6
THD_AMPLITUDE = 10e-6

# Log lines that void a run. 'print all' after sens reports model parameters that a device
# lacks as GET ERROR, which is expected.
FAILURE = re.compile(r"(?i)(^(?!GET ERROR).*\berror\b|transient op|timestep too small|aborted|singular matrix|no such file|cannot open)")
# sens perturbs every model parameter, and some perturbations give a channel length or width
# below zero; the threshold sensitivities that the budget reads are unaffected.
SENS_NOISE = re.compile(r"^Fatal error: BSIM4v5: mosfet \S+, model \S+: Effective channel (length|width)( for C-V| for S/D junctions)? <= 0$")
TRIM_CODE = re.compile(r"^trim_code = (\d+)\s*$", re.MULTILINE)


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{' '.join(missing)} not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    for path in (folder, header, netlist):
        if not path.exists():
            raise BenchError(f"{path}: missing")
    return folder, header, netlist, os.environ["SIGNOFF_CORNER"]


def simulate(folder, name, text, expected=None):
    """Writes name.sp, runs ngspice on it in folder and returns the log; any sign of failure raises,
    except lines that expected matches."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{name}.sp: ngspice exit {result.returncode}")
    bad = [line.strip() for line in log.splitlines()
           if FAILURE.search(line) and not (expected and expected.search(line))]
    if bad:
        raise BenchError(f"{name}.sp: {bad[0]}")
    return log


def nonlinearity(folder, ix, iy, iout):
    """Nonlinearity and gain of a grid by the linearity row's own measure."""
    folder.mkdir(exist_ok=True)
    lines = ["ix iy iout"] + [f"{a:.12e} {b:.12e} {c:.12e}" for a, b, c in zip(ix, iy, iout)]
    (folder / "linearity.txt").write_text("\n".join(lines) + "\n")
    return measure.linearity(folder)


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise BenchError("no values to pick the worst of")
    return max(values, key=abs)


def spread(values):
    """Largest over smallest magnitude, less one."""
    magnitudes = [abs(value) for value in values]
    if not magnitudes or min(magnitudes) == 0:
        raise BenchError("no spread of an empty list or of a zero")
    return max(magnitudes) / min(magnitudes) - 1


def agreement(model_pct, transistor_pct):
    """|model nonlinearity - transistor nonlinearity|, percentage points."""
    return abs(model_pct - transistor_pct)


def model_grid(model, code):
    ix, iy = np.meshgrid(fit.GRID, fit.GRID)
    ix, iy = ix.ravel(), iy.ravel()
    return ix, iy, model.output(ix, iy, code)


def search_blocks(folder, header, netlist):
    """Trim DAC, preamp and comparator decks, and their fits."""
    simulate(folder, "trim", decks.trim(header, netlist))
    dac, weight_sigmas, zero_sigma, superposition = fit.trim_dac(folder, folder / "trim.sp", [Path(netlist)])
    simulate(folder, "preamp", decks.preamp(header, netlist))
    simulate(folder, "comparator", decks.comparator(header, netlist))
    comparator = fit.comparator(folder, folder / "comparator.sp", [Path(netlist)])
    return dac, weight_sigmas, zero_sigma, superposition, comparator


def multiplier_blocks(folder, header, netlist):
    """Core loops and input stage: their fits and the input fit's residual."""
    simulate(folder, "core", decks.core(header, netlist, LOOPS))
    core, voltages = fit.core(folder)
    simulate(folder, "input", decks.input_stage(header, netlist, voltages))
    stage, input_residual = fit.input_stage(folder)
    return core, stage, input_residual


def run_model(folder, header, netlist, corner):
    header, netlist = str(header), str(netlist)

    core, stage, input_residual = multiplier_blocks(folder, header, netlist)
    simulate(folder, "chain", decks.chain(header, netlist, sensitivities=False))
    density, noise_simulated, noise_error = fit.noise(folder)
    dac, weight_sigmas, zero_sigma, superposition, comparator = search_blocks(folder, header, netlist)
    (folder / "whole").mkdir(exist_ok=True)
    whole_log = simulate(folder, "whole", decks.whole(header, netlist, ROOT))

    transistor = measure.linearity(folder / "whole")
    codes = TRIM_CODE.findall(whole_log)
    if len(codes) != 1:
        raise BenchError(f"whole.sp: {len(codes)} trim_code lines, expected one")

    model = Multiplier(stage, core, dac)
    code = model.trim_code()
    modelled = nonlinearity(folder / "grid", *model_grid(model, code))
    square_law = nonlinearity(folder / "grid_square_law", *model_grid(model.variant(SquareLawLoop), code))

    def trimmed(ix, iy):
        return model.output(ix, iy, code)

    amplitudes = harmonics(trimmed, THD_IX, THD_AMPLITUDE)
    offset = float(model.core_current(0.0, 0.0))
    cal_code, residual = calibrate(np.array([offset]), dac, comparator["threshold"])
    terms = {name: loop.terms() for name, loop in core.loops.items()}

    fit.dump(folder / "model_parameters.json", corner, core, stage, dac, {
        "trim_code": code,
        "comparator": comparator,
        "noise": {"white": density.white, "flicker": density.flicker},
        "weight_sigmas": weight_sigmas, "zero_sigma": zero_sigma,
    })

    figures = {
        "nl_delta_pp": agreement(modelled["nonlinearity_pct"], transistor["nonlinearity_pct"]),
        "thd_pct": thd(amplitudes) * 100,
        "nl_model_pct": modelled["nonlinearity_pct"],
        "nl_transistor_pct": transistor["nonlinearity_pct"],
        "gain_model": modelled["gain_k"],
        "gain_transistor": transistor["gain_k"],
        "trim_code_model": code,
        "trim_code_transistor": int(codes[0]),
        "hd2_pct": amplitudes[1] / amplitudes[0] * 100,
        "hd3_pct": amplitudes[2] / amplitudes[0] * 100,
        "offset_na": (offset + float(dac.current(RESET_CODE))) * 1e9,
        "cal_code": int(cal_code[0]),
        "cal_residual_na": float(residual[0]) * 1e9,
        "lsb_na": dac.lsb() * 1e9,
        "half_na": float(dac.half) * 1e9,
        "dac_superposition_na": superposition * 1e9,
        "comparator_na": comparator["threshold"] * 1e9,
        "comparator_sigma_na": comparator["sigma"] * 1e9,
        "comparator_sigma_mv": comparator["sigma_mv"],
        "sense_kohm": comparator["resistance"] / 1e3,
        "sense_pole_mhz": comparator["pole"] / 1e6,
        "noise_model_na": density.integrated(*fit.NOISE_BAND) * 1e9,
        "noise_simulated_na": noise_simulated * 1e9,
        "noise_fit_error_pct": noise_error * 100,
        "input_fit_na": input_residual * 1e9,
        "nl_square_law_pct": square_law["nonlinearity_pct"],
        "dk_worst": worst(term["dk"] for term in terms.values()),
        "imbalance_worst": worst(term["imbalance"] for term in terms.values()),
        "cutoff_worst_na": worst(term["cutoff"] / term["gain"] for term in terms.values()) * 1e9,
        "loop_gain_spread_pct": spread(term["gain"] for term in terms.values()) * 100,
    }
    return figures


def run_calibration(folder, header, netlist, corner):
    """Calibration parameters only: offset mean and sigma, trim DAC, comparator, noise."""
    header, netlist = str(header), str(netlist)
    simulate(folder, "chain", decks.chain(header, netlist, sensitivities=True), SENS_NOISE)
    operating = measure.load(folder / "chain_op.txt", ("zero",))
    if operating["zero"].size != 1:
        raise BenchError("chain_op.txt: expected one operating point")
    offset = float(operating["zero"][0])
    sigma, groups = fit.offset_sigma(folder, folder / "chain.sp", [Path(netlist)])
    density, _, _ = fit.noise(folder)
    dac, weight_sigmas, zero_sigma, _, comparator = search_blocks(folder, header, netlist)

    data = {
        "corner": corner,
        "offset_mean": offset, "offset_sigma": sigma,
        "offset_groups": dict(sorted(groups.items(), key=lambda item: -item[1])[:10]),
        "dac": {"zero": float(dac.zero), "weights": [float(weight) for weight in dac.weights], "half": float(dac.half)},
        "weight_sigmas": weight_sigmas, "zero_sigma": zero_sigma,
        "comparator": comparator,
        "noise": {"white": density.white, "flicker": density.flicker},
    }
    (folder / "calibration_parameters.json").write_text(json.dumps(data, indent=1) + "\n")
    return {
        "offset_mean_na": offset * 1e9,
        "offset_sigma_na": sigma * 1e9,
        "lsb_na": dac.lsb() * 1e9,
        "comparator_na": comparator["threshold"] * 1e9,
        "comparator_sigma_na": comparator["sigma"] * 1e9,
        "weight5_sigma_na": weight_sigmas[-1] * 1e9,
        "zero_sigma_na": zero_sigma * 1e9,
    }


# Averaging mode: overload burst, real-power grid and the transistor record
OVERLOAD_BURST = 20e-6
OVERLOAD_CYCLES = 100
OVERLOAD_WIN = 2
REAL_POWER_FREQUENCIES = (1e3, 10e3, 100e3)
REAL_POWER_PHASES = (0.0, 30.0, 60.0, 90.0)
IB = 10e-6
FS = 10e-6
RECORD_IX = 8e-6
RECORD_IY = 5e-6
RECORD_RELEASE = 50e-9
RECORD_CYCLES = 16     # the charge balance is exact over any whole record; 12 to 24 cycles agree within 1 nA at tt
RECORD_SPARE = 11       # the longest run of one d value within full scale is about 11 cycles
RECORD_FIRST = 3        # cycles 0 to 2 settle from the hold's release
INPUT_TOLERANCE = 0.01


def average_blocks(folder, header, netlist):
    """Reference states, integrator and threshold at the corner, and the loop built from them."""
    simulate(folder, "reference", decks.average_reference(header, netlist))
    table = measure.load(folder / "reference.txt", ("chop", "d", "current"))
    states = {(int(c), int(d)): value for c, d, value in zip(table["chop"], table["d"], table["current"])}
    if sorted(states) != [(0, 0), (0, 1), (1, 0), (1, 1)]:
        raise BenchError(f"reference.txt: states {sorted(states)}, expected the four of chop and d")
    # into sum with d low, out of it with d high
    reference = averaging.Reference(up=(states[0, 0], states[1, 0]), down=(-states[0, 1], -states[1, 1]))
    if min(reference.up + reference.down) <= 0:
        raise BenchError(f"reference.txt: a state does not carry its current the right way: {states}")

    simulate(folder, "integrator", decks.average_integrator(header, netlist))
    values = measure.load_values(folder / "integrator_values.txt", ("vmid_v", "leak", "cint"))
    clamp = measure.load(folder / "integrator_clamp.txt", ("vint",))["vint"]
    integrator = averaging.Integrator(cint=values["cint"], leak=max(values["leak"], 0.0),
                                      low=float(clamp.min()), high=float(clamp.max()))

    simulate(folder, "threshold", decks.average_threshold(header, netlist))
    threshold = measure.load_values(folder / "threshold_values.txt", ("threshold",))["threshold"]
    if abs(threshold) >= 0.99 * decks.THRESHOLD_RANGE:
        raise BenchError(f"averaging threshold {threshold * 1e3:.2f} mV at the end of the bisected range")
    loop = averaging.Loop(integrator, reference, threshold)
    return loop, values["leak"]


def record_average(record, reference, cint, ix, iy):
    """Mean current into sum over a record from cycle RECORD_FIRST, by charge balance at chop low.

    record: time, ix, iy, ibias, d, vint (from VMID), vdda. The record ends on the d value that it
    starts with, RECORD_CYCLES to RECORD_CYCLES + RECORD_SPARE cycles later (measure.charge_balance).
    Returns the mean, VDDA, the count of d high and the cycles.
    """
    time = measure.increasing(record["time"], "time")
    first = (RECORD_FIRST + measure.AVERAGE_PHASE) * averaging.PERIOD
    longest = first + (RECORD_CYCLES + RECORD_SPARE) * averaging.PERIOD
    if time[0] > 0 or time[-1] < longest:
        raise BenchError(f"record spans {time[0]:.3g} to {time[-1]:.3g} s, not {first:.3g} to {longest:.3g} s")
    for name, wanted in (("ix", ix), ("iy", iy), ("ibias", IB)):
        read = float(np.interp(first, time, record[name]))
        if abs(read - wanted) > INPUT_TOLERANCE * abs(wanted):
            raise BenchError(f"record: {name} reads {read * 1e6:.4f} uA, not {wanted * 1e6:.4f} uA")
    rail = float(np.interp(first, time, record["vdda"]))
    try:
        mean, cycles, count = measure.charge_balance(time, record["d"], record["vint"], RECORD_FIRST, RECORD_CYCLES,
                                                     RECORD_FIRST + RECORD_CYCLES + RECORD_SPARE,
                                                     reference.up[0], reference.down[0], cint)
    except measure.MeasureError as error:
        raise BenchError(f"record: {error}") from None
    return mean, rail, count, cycles


def run_average(folder, header, netlist, corner):
    header, netlist = str(header), str(netlist)
    loop, leak = average_blocks(folder, header, netlist)
    reference, integrator = loop.reference, loop.integrator

    core, stage, _ = multiplier_blocks(folder, header, netlist)
    simulate(folder, "trim", decks.trim(header, netlist))
    dac = fit.trim_dac(folder, folder / "trim.sp", [Path(netlist)])[0]
    model = Multiplier(stage, core, dac)
    code = model.trim_code()

    over, next_current = averaging.overload(loop, OVERLOAD_BURST, OVERLOAD_CYCLES, OVERLOAD_WIN)
    extreme, recovery = averaging.burst_recovery(loop, OVERLOAD_BURST)
    errors, averager_errors = [], []
    for frequency in REAL_POWER_FREQUENCIES:
        for phase in REAL_POWER_PHASES:
            read, ideal, product = averaging.real_power(model, code, frequency, phase, loop)
            errors.append(read - ideal)
            averager_errors.append(read - product)

    fit.dump(folder / "model_parameters.json", corner, core, stage, dac, {
        "trim_code": code,
        "averaging": {"up": list(reference.up), "down": list(reference.down), "cint": integrator.cint,
                      "leak": integrator.leak, "low": integrator.low, "high": integrator.high,
                      "threshold": loop.threshold},
    })

    iref = (sum(reference.up) + sum(reference.down)) / 4
    figures = {
        "iref_ratio": iref / IB,
        "iref_gain_pct": (iref / (1.25 * IB) - 1) * 100,
        "up_down_pct": worst((reference.up[c] - reference.down[c]) / iref * 100 for c in (0, 1)),
        "cint_pf": integrator.cint * 1e12,
        "leak_ns": leak * 1e9,
        "clamp_low_v": integrator.low,
        "clamp_high_v": integrator.high,
        "threshold_mv": loop.threshold * 1e3,
        "overload_over": int(over),
        "overload_next_na": abs(next_current) * 1e9,
        "burst_extreme_mv": extreme * 1e3,
        "burst_recovery_cycles": recovery,
        "real_power_worst_na": abs(worst(errors)) * 1e9,
        "real_power_averager_na": abs(worst(averager_errors)) * 1e9,
        "trim_code_model": code,
    }
    return figures


def run_average_record(folder, header, netlist, corner):
    """The whole circuit in averaging mode at one point against the model at the same trim code."""
    header, netlist = str(header), str(netlist)
    loop, _ = average_blocks(folder, header, netlist)
    reference, integrator = loop.reference, loop.integrator
    core, stage, _ = multiplier_blocks(folder, header, netlist)
    simulate(folder, "trim", decks.trim(header, netlist))
    model = Multiplier(stage, core, fit.trim_dac(folder, folder / "trim.sp", [Path(netlist)])[0])

    stop = (RECORD_FIRST + RECORD_CYCLES + RECORD_SPARE + measure.AVERAGE_PHASE) * averaging.PERIOD + 0.2e-6
    log = simulate(folder, "record", decks.average_record(header, netlist, ROOT, RECORD_IX, RECORD_IY,
                                                           RECORD_RELEASE, stop))
    codes = TRIM_CODE.findall(log)
    if len(codes) != 1:
        raise BenchError(f"record.sp: {len(codes)} trim_code lines, expected one")
    record = measure.load(folder / "record.txt", ("time", "ix", "iy", "ibias", "d", "vint", "vdda"))
    transistor, rail, count, cycles = record_average(record, reference, integrator.cint, RECORD_IX, RECORD_IY)

    modelled_input = float(model.output(RECORD_IX, RECORD_IY, int(codes[0])))
    _, trace = loop.run(np.full(2 * (RECORD_FIRST + cycles), modelled_input), win=0)
    modelled = averaging.charge_balance(trace[RECORD_FIRST:], integrator, trace[RECORD_FIRST - 1][1], reference)
    return {
        "trim_code": int(codes[0]),
        "vdda_v": rail,
        "d_count": count,
        "cycles": cycles,
        "transistor_na": transistor * 1e9,
        "model_na": modelled * 1e9,
        "agreement_pct": abs(modelled - transistor) / FS * 100,
    }


MODES = {"model": run_model, "calibration": run_calibration, "average": run_average,
         "average_record": run_average_record}


def main(argv):
    mode = argv[1] if len(argv) == 2 else "model" if len(argv) == 1 else ""
    try:
        if mode not in MODES:
            raise BenchError(f"usage: bench.py [{'|'.join(MODES)}]")
        folder, header, netlist, corner = environment()
        (folder / ".spiceinit").write_text(decks.SPICEINIT)
        figures = MODES[mode](folder, header, netlist, corner)
    # Any failure must fail the bench, never leave a figure out
    except Exception as error:
        message = " ".join(str(error).split())
        print(f"bench.py {mode}: {type(error).__name__}: {message}", file=sys.stderr)
        return 1
    return measure.report(figures, f"bench.py {mode}")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
