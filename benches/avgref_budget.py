"""Mismatch budget of the averaging reference Iref against the IBIAS pin current.

Usage: avgref_budget.py [RUN_FOLDER]   (default $SIGNOFF_DIR)

RUN_FOLDER is one run of benches/blocks/avgref_sens.sp: for each state (chop, d) of 00, 01, 10 and
11, current_STATE with its current into sum and sens_STATE with its vth0 sensitivities, next to run.sp
and cells.spice. Over a window the loop sees the mean of the four states: the gain is
(up_low + up_high - down_low - down_high) / 4 and the offset (up + down) / 4, each linear in every
device's vth0, so their sensitivities are the same means of the states' sensitivities. Each MOS
then adds its sensitivity times the kit's threshold sigma in quadrature, as in offset_budget.py.
"""

import math
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from offset_budget import BudgetError, kit_transistors, read_circuits, read_sensitivities, threshold_sigma  # noqa: E402

STATES = ("00", "01", "10", "11")
# weights of each state (chop, d) in the window's gain and offset; d high takes current out of sum
GAIN = {"00": 0.25, "01": -0.25, "10": 0.25, "11": -0.25}
OFFSET = {"00": 0.25, "01": 0.25, "10": 0.25, "11": 0.25}
# one chop state alone, to show what chopping removes
UNCHOPPED = {"00": 0.5, "01": -0.5, "10": 0.0, "11": 0.0}
CURRENT = re.compile(r"\s*i\(vsum\)\s*=\s*(\S+)\s*$")


def read_current(path):
    """The state's current into sum, A, as print wrote it."""
    found = []
    for line in Path(path).read_text().split("\n"):
        match = CURRENT.match(line)
        if match:
            found.append(match[1])
    if len(found) != 1:
        raise BudgetError(f"{path}: {len(found)} lines of i(vsum), expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise BudgetError(f"{path}: i(vsum) is {found[0]}") from None
    if not math.isfinite(value) or value == 0:
        raise BudgetError(f"{path}: i(vsum) is {found[0]}")
    return value


def combine(states, weights):
    """{instance path: (kind, weighted sum of the states' sensitivities)}."""
    paths = set(states[STATES[0]][1])
    for state in STATES:
        if set(states[state][1]) != paths:
            raise BudgetError(f"state {state} lists other devices than state {STATES[0]}")
    combined = {}
    for path in paths:
        kind = states[STATES[0]][1][path][0]
        combined[path] = (kind, sum(weights[s] * states[s][1][path][1] for s in STATES))
    return combined


def sigma(sensitivities, transistors):
    """(sigma in A, {device: sigma in A}) of a linear combination of vth0 draws."""
    for path in sensitivities:
        if path not in transistors:
            raise BudgetError(f"{path}: no instance of a kit MOS at this path in the deck")
    devices = defaultdict(float)
    for path, (kind, parameters) in transistors.items():
        if path not in sensitivities:
            raise BudgetError(f"{path}: no vth0 sensitivity")
        sensed_kind, value = sensitivities[path]
        if sensed_kind != kind:
            raise BudgetError(f"{path}: sensitivity of {sensed_kind}, deck has {kind}")
        devices[path] += (value * threshold_sigma(path, kind, parameters)) ** 2
    return math.sqrt(sum(devices.values())), {name: math.sqrt(total) for name, total in devices.items()}


def budget(folder):
    folder = Path(folder)
    states = {}
    for state in STATES:
        states[state] = (read_current(folder / f"current_{state}"), read_sensitivities(folder / f"sens_{state}"))
    if any(states[s][0] <= 0 for s in ("00", "10")) or any(states[s][0] >= 0 for s in ("01", "11")):
        raise BudgetError("a state's current has the wrong sign: " + ", ".join(f"{s} {states[s][0]:.4g} A" for s in STATES))
    transistors = kit_transistors(read_circuits([folder / "run.sp", folder / "cells.spice"]))
    gain = sum(GAIN[s] * states[s][0] for s in STATES)
    offset = sum(OFFSET[s] * states[s][0] for s in STATES)
    gain_sigma, devices = sigma(combine(states, GAIN), transistors)
    offset_sigma, _ = sigma(combine(states, OFFSET), transistors)
    unchopped_gain = sum(UNCHOPPED[s] * states[s][0] for s in STATES)
    unchopped_sigma, _ = sigma(combine(states, UNCHOPPED), transistors)
    unchopped_offset_sigma, _ = sigma(combine(states, {"00": 0.5, "01": 0.5, "10": 0.0, "11": 0.0}), transistors)
    return {
        "iref_ua": gain * 1e6,
        "offset_na": offset * 1e9,
        "gain_sigma_pct": 100 * gain_sigma / gain,
        "gain_3sigma_pct": 300 * gain_sigma / gain,
        "offset_sigma_na": offset_sigma * 1e9,
        "unchopped_gain_sigma_pct": 100 * unchopped_sigma / unchopped_gain,
        "unchopped_offset_sigma_na": unchopped_offset_sigma * 1e9,
    }, {name: 100 * value / gain for name, value in devices.items()}


def groups(devices):
    """{group: sigma in %}: devices summed in quadrature over the digits of their paths.

    The units of the stacked diode and of the copies then show as one line each
    (xb.xnr01.xu1 and xb.xnr04.xu3 both in xb.xnr.xu).
    """
    totals = defaultdict(float)
    for name, value in devices.items():
        totals[re.sub(r"\d+", "", name)] += value ** 2
    return {name: math.sqrt(total) for name, total in totals.items()}


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(__doc__.split("\n")[2], file=sys.stderr)
        return 1
    try:
        figures, devices = budget(folder)
    except (BudgetError, OSError) as error:
        print(f"avgref_budget.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    for name, value in sorted(groups(devices).items(), key=lambda item: -item[1])[:8]:
        print(f"# {value:7.3f} %  {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
