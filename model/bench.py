"""Model bench: block simulations at the corner, the fitted model, and the model against the whole circuit.

Usage: bench.py [model|calibration]
"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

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


def run_model(folder, header, netlist, corner):
    header, netlist = str(header), str(netlist)

    simulate(folder, "core", decks.core(header, netlist, LOOPS))
    core, voltages = fit.core(folder)
    simulate(folder, "input", decks.input_stage(header, netlist, voltages))
    stage, input_residual = fit.input_stage(folder)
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


MODES = {"model": run_model, "calibration": run_calibration}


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
