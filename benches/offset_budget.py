"""Pre-trim offset sigma from DC sensitivities: each MOS's d(Iout)/d(vth0) times its threshold sigma, in quadrature.

Usage: offset_budget.py SENS_FILE DECK [SPICE_FILE ...]
SENS_FILE is ngspice's 'print all' after 'sens i(...)'. The deck and the SPICE files give each
instance's W and L. The threshold sigma is the kit's sw_mm_vth0 over sqrt(W L), from
models_global.spice of sky130A.
"""

import math
import re
import sys
from collections import defaultdict
from pathlib import Path

# sw_mm_vth0 of sky130A, V um
THRESHOLD_SPREAD = {
    "nfet_g5v0d10v5": 8.2e-3,
    "pfet_g5v0d10v5": 12e-3,
    "nfet_01v8": 3.356e-3,
    "pfet_01v8": 5.856e-3,
}
SENSITIVITY = re.compile(r"\s*m\.(\S+)\.msky130_fd_pr__(\w+?):vth0\s*=\s*(\S+)\s*$")


class BudgetError(Exception):
    pass


def read_circuits(paths):
    """{subcircuit or '' for the top: {instance: (master, {parameter: text})}}."""
    circuits = defaultdict(dict)
    for path in paths:
        current = ""
        for line in Path(path).read_text().split("\n"):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = words[1].lower()
            elif words[0].lower() == ".ends":
                current = ""
            elif words[0][0].lower() == "x":
                parameters = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line))
                master = [word for word in words[1:] if "=" not in word][-1]
                circuits[current][words[0].lower()] = (master.lower(), {k.lower(): v for k, v in parameters.items()})
    return circuits


def device(circuits, path):
    """Master and parameters of the kit device at an instance path such as xc.xs1.xa.xm12."""
    parts = path.lower().split(".")
    owner = ""
    for part in parts[:-1]:
        if part not in circuits[owner]:
            raise BudgetError(f"{path}: no instance {part} in {owner or 'the deck'}")
        owner = circuits[owner][part][0]
    if parts[-1] not in circuits[owner]:
        raise BudgetError(f"{path}: no instance {parts[-1]} in {owner or 'the deck'}")
    return circuits[owner][parts[-1]]


def budget(sensitivities, circuits):
    """Returns (sigma in A, {group: sigma in A}); a group is an instance path less its trailing digits."""
    groups = defaultdict(float)
    for path, (kind, value) in sensitivities.items():
        master, parameters = device(circuits, path)
        if master != f"sky130_fd_pr__{kind}" or kind not in THRESHOLD_SPREAD:
            raise BudgetError(f"{path}: no threshold spread for {master}")
        area = float(parameters["w"]) * float(parameters["l"])
        groups[re.sub(r"\d+$", "", path)] += (value * THRESHOLD_SPREAD[kind] / math.sqrt(area)) ** 2
    if not groups:
        raise BudgetError("no vth0 sensitivity found")
    return math.sqrt(sum(groups.values())), {name: math.sqrt(total) for name, total in groups.items()}


def read_sensitivities(path):
    found = {}
    for line in Path(path).read_text().split("\n"):
        match = SENSITIVITY.match(line)
        if match:
            value = float(match[3])
            if not math.isfinite(value):
                raise BudgetError(f"{path}: {match[1]} has no finite sensitivity")
            found[match[1]] = (match[2], value)
    return found


def main(argv):
    if len(argv) < 3:
        print(__doc__.split("\n")[2], file=sys.stderr)
        return 1
    try:
        total, groups = budget(read_sensitivities(argv[1]), read_circuits(argv[2:]))
    except (BudgetError, OSError, KeyError, ValueError) as error:
        print(f"offset_budget.py: {error}", file=sys.stderr)
        return 1
    print(f"sigma_na = {total * 1e9:.4g}")
    for name, sigma in sorted(groups.items(), key=lambda item: -item[1])[:20]:
        print(f"{sigma * 1e9:8.1f} nA  {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
