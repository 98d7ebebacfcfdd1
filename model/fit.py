"""Model parameters from the tables that the model bench's decks write, and their JSON form."""

import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import offset_budget  # noqa: E402
from calibration import BITS, CalibrationError, TrimDac  # noqa: E402
from decks import COMPARATOR_RANGE, LOOP_REACH, LOOP_STEP, TRIM_NAMES, UNIT_N, UNIT_P  # noqa: E402
from multiplier import LOOPS, Core, InputStage, Loop, ModelError, NoiseDensity  # noqa: E402

GRID = np.arange(-5, 6) * 2e-6
NOISE_BAND = (1e3, 1e6)
SUPERPOSITION_TOLERANCE = 2e-9

# Input pairs of zw_preamp and zw_latch in the comparator deck, four devices a side
PREAMP_PAIR = (["xp.xa1", "xp.xa2", "xp.xa3", "xp.xa4"], ["xp.xb1", "xp.xb2", "xp.xb3", "xp.xb4"])
LATCH_PAIR = (["xl.xi1", "xl.xi2", "xl.xi3", "xl.xi4"], ["xl.xi5", "xl.xi6", "xl.xi7", "xl.xi8"])


class FitError(Exception):
    pass


def on_levels(values, levels, name):
    """Index of each value in levels; every value must sit on a level within 1 nA."""
    index = np.argmin(np.abs(values[:, None] - levels[None, :]), axis=1)
    if np.any(np.abs(values - levels[index]) > measure.GRID_TOLERANCE):
        raise FitError(f"{name} is off the grid")
    return index


def core(folder):
    """Core, its zero-input offset and the injection-node voltages, from core_op.txt and loop_*.txt."""
    names = ("zero",) + tuple(f"v{loop}" for loop in LOOPS)
    operating = measure.load(folder / "core_op.txt", names)
    if operating["zero"].size != 1:
        raise FitError("core_op.txt: expected one operating point")
    count = round(2 * LOOP_REACH / LOOP_STEP) + 1
    loops = {}
    for loop in LOOPS:
        table = measure.load(folder / f"loop_{loop}.txt", ("i-sweep", "iout"))
        current = table["i-sweep"]
        if current.size != count or not np.allclose(current, np.linspace(-LOOP_REACH, LOOP_REACH, count), atol=measure.GRID_TOLERANCE):
            raise FitError(f"loop_{loop}.txt: sweep is not -{LOOP_REACH * 1e6:g} to {LOOP_REACH * 1e6:g} uA in {count} points")
        loops[loop] = Loop(current, table["iout"])
    voltages = {f"v{loop}": float(operating[f"v{loop}"][0]) for loop in LOOPS}
    return Core(loops, float(operating["zero"][0])), voltages


def input_stage(folder):
    """Input stage fitted to the 11 x 11 grid of input.txt; also returns the worst fit residual."""
    table = measure.load(folder / "input.txt", ("ix", "iy") + tuple(f"i{loop}" for loop in LOOPS))
    ix, iy = table["ix"], table["iy"]
    pairs = set(zip(on_levels(ix, GRID, "input.txt ix"), on_levels(iy, GRID, "input.txt iy")))
    if len(pairs) != GRID.size**2 or ix.size != GRID.size**2:
        raise FitError("input.txt: points do not form the 11 x 11 grid")
    return InputStage.fit(ix, iy, {loop: table[f"i{loop}"] for loop in LOOPS})


def noise(folder):
    """Output noise density fitted over 1 kHz to 1 MHz, the .noise integral there, and the worst fit error."""
    table = measure.load(folder / "noise.txt", ("frequency", "onoise_spectrum"))
    frequency = measure.increasing(table["frequency"], "noise.txt frequency")
    density = table["onoise_spectrum"]
    low, high = NOISE_BAND
    if not (math.isclose(frequency[0], low, rel_tol=1e-6) and math.isclose(frequency[-1], high, rel_tol=1e-6)):
        raise FitError("noise.txt: does not run from 1 kHz to 1 MHz")
    if np.any(density <= 0):
        raise FitError("noise.txt: density is not positive")
    fitted, error = NoiseDensity.fit(frequency, density)
    simulated = math.sqrt(np.trapezoid(density, frequency))
    return fitted, simulated, error


def trim_dac(folder, deck, netlists):
    """Trim DAC from trim_values.txt, the sigma of each weight and of the fixed sink (A), and the
    superposition error (code 63 with the half cell against the sum of the steps)."""
    names = ("zero", "full", "unit_p_gm", "unit_p_id", "unit_n_gm", "unit_n_id") + TRIM_NAMES
    values = measure.load_values(folder / "trim_values.txt", names)
    dac = TrimDac(values["zero"], [values[f"t{bit}"] for bit in range(BITS)], values["h"])
    superposition = values["full"] - (values["zero"] + sum(values[f"t{bit}"] for bit in range(BITS)) + values["h"])
    if abs(superposition) > SUPERPOSITION_TOLERANCE:
        raise FitError(f"trim DAC steps do not add up: {superposition * 1e9:.2f} nA off at code 63")
    if not (values["unit_p_id"] > 0 and values["unit_n_id"] > 0):
        raise FitError("trim DAC unit currents are not positive")

    # Each unit's current error is gm times its threshold error; the units of a weight add in quadrature
    transistors = offset_budget.kit_transistors(offset_budget.read_circuits([deck, *netlists]))
    unit = {}
    for path, side in ((UNIT_P, "p"), (UNIT_N, "n")):
        if path not in transistors:
            raise FitError(f"{deck.name}: no trim DAC unit {path}")
        kind, parameters = transistors[path]
        unit[side] = values[f"unit_{side}_gm"] * offset_budget.threshold_sigma(path, kind, parameters)
    weight_sigmas = [unit["p"] * math.sqrt(2**bit) for bit in range(BITS)]
    # 63 half-LSB units in the fixed sink and one in the half cell
    zero_sigma = unit["n"] * math.sqrt(2**BITS)
    return dac, weight_sigmas, zero_sigma, superposition


def pair_sigma(transistors, side_a, side_b):
    """Threshold mismatch sigma of a differential pair, V. Each side is a list of device paths in
    parallel, whose threshold is their mean."""
    sides = []
    for paths in (side_a, side_b):
        missing = [path for path in paths if path not in transistors]
        if missing:
            raise FitError(f"no device {' '.join(missing)}")
        sides.append(math.sqrt(sum(offset_budget.threshold_sigma(path, *transistors[path]) ** 2 for path in paths)) / len(paths))
    return math.hypot(*sides)


def comparator(folder, deck, netlists):
    """Comparator threshold and its mismatch sigma, both as ocore current, and the sense pole.

    The threshold is bisected on the ocore current. The mismatch sigma is that of the preamp's
    input pair, plus the latch's input pair referred back through the preamp's gain at 1 kHz.
    The preamp's loads and tail and the latch's cross-coupled devices are left out.
    """
    values = measure.load_values(folder / "comparator_values.txt", ("comp_low_v", "comp_high_v", "rail_v", "threshold"))
    half = values["rail_v"] / 2
    if not values["comp_low_v"] < half < values["comp_high_v"]:
        raise FitError(f"comparator threshold outside +-{COMPARATOR_RANGE * 1e9:g} nA of ocore current")

    table = measure.load(folder / "preamp_ac.txt", ("frequency", "rsense", "gain"))
    frequency = measure.increasing(table["frequency"], "preamp_ac.txt frequency")
    resistance, gain = table["rsense"][0], table["gain"][0]
    if not resistance > 0 or not gain > 1:
        raise FitError("preamp_ac.txt: sense resistance or preamp gain out of range")
    pole = measure.falls_3db(frequency, table["rsense"], "preamp_ac.txt rsense")

    transistors = offset_budget.kit_transistors(offset_budget.read_circuits([deck, *netlists]))
    preamp = pair_sigma(transistors, PREAMP_PAIR[0], PREAMP_PAIR[1])
    latch = pair_sigma(transistors, LATCH_PAIR[0], LATCH_PAIR[1])
    input_sigma = math.hypot(preamp, latch / gain)
    return {"threshold": values["threshold"], "sigma": input_sigma / resistance, "sigma_mv": input_sigma * 1e3,
            "resistance": resistance, "gain": gain, "pole": pole}


def offset_sigma(folder, deck, netlists):
    """Pre-trim offset sigma of input stage and core from chain_sens.txt, by the kit's threshold mismatch."""
    sigma, groups = offset_budget.budget(offset_budget.read_sensitivities(folder / "chain_sens.txt"),
                                         offset_budget.read_circuits([deck, *netlists]))
    return sigma, groups


# JSON form, for the long records

def dump(path, corner, core_model, stage, dac, extra):
    data = {
        "corner": corner,
        "core": {"zero": core_model.zero,
                 "loops": {name: {"current": loop.current.tolist(), "output": loop.output.tolist()}
                           for name, loop in core_model.loops.items()}},
        "input": {name: values.tolist() for name, values in stage.coefficients.items()},
        "dac": {"zero": float(dac.zero), "weights": [float(weight) for weight in dac.weights], "half": float(dac.half)},
    }
    data.update(extra)
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def load(path):
    """(corner, core, input stage, DAC, the rest) from a dump(); any missing or garbled part fails."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: missing")
    try:
        data = json.loads(path.read_text())
        core_model = Core({name: Loop(loop["current"], loop["output"]) for name, loop in data["core"]["loops"].items()},
                          float(data["core"]["zero"]))
        stage = InputStage(data["input"])
        dac = TrimDac(data["dac"]["zero"], data["dac"]["weights"], data["dac"]["half"])
        corner = data["corner"]
    except (ValueError, KeyError, TypeError, ModelError, CalibrationError) as error:
        raise FitError(f"{path.name}: {error}") from None
    rest = {key: value for key, value in data.items() if key not in ("corner", "core", "input", "dac")}
    return corner, core_model, stage, dac, rest
