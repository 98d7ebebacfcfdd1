"""Pre-trim offset sigma from DC sensitivities and the kit's threshold mismatch.

Usage: offset_budget.py SENS_FILE DECK [SPICE_FILE ...]

SENS_FILE is ngspice's 'print all' after 'sens i(...)'. The deck and the SPICE files give each
instance's W, L and mult. Each MOS adds d(Iout)/d(vth0) times its threshold sigma, in quadrature.

Mismatch as the sky130A combined models apply it (models_fet.spice, constants in
models_global.spice): each MOS subcircuit adds
    sw_mm_vth0_<device> * mismatch_factor * MC_MM_SWITCH * AGAUSS(0,1.0,1) / sqrt(l*w*mult)
to delvto. AGAUSS(0,1.0,1) is one Gaussian draw of unit sigma per instance, mismatch_factor is 1,
and w is the total width (nf does not enter), so sigma(Vth) = sw_mm_vth0 / sqrt(W L mult).
nfet_01v8 carries the term inside swx_vth, which its delvto scales by
(0.008*8/l + 0.992)(0.035*7/w + 0.965)(0.001*56/(w*l) + 0.999). The mobility and oxide terms
(mulu0, deltox) are commented out in the kit, so vth0 is the only parameter that varies.
ngspice gives no usable delvto sensitivity (nan); that of the model's vth0 is the same derivative.

The kit's mult divides the area in the mismatch term only: it does not multiply the device.
Copies made with m share one draw and their vth0 sensitivity already counts them all, so m is
not read.

Checked against sampled mismatch on the schematic of the sens bench's circuit, with op in place
of sens (signoff sim --samples 400): 858, 1038 and 721 nA at tt, ss_cold and ff_hot, where this
budget gives 860, 1040 and 723 nA. Seeds 1 to 10 alone give 640, 768 and 538 nA, which is the
1.35 ratio once seen against ten samples: every corner repeats the same ten draws. No part of
that gap is left unexplained.
"""

import math
import re
import sys
from collections import defaultdict
from pathlib import Path

# sw_mm_vth0_sky130_fd_pr__<kind> of sky130A, V um
THRESHOLD_SPREAD = {
    "nfet_g5v0d10v5": 8.2e-3,
    "pfet_g5v0d10v5": 12e-3,
    "nfet_01v8": 3.356e-3,
    "pfet_01v8": 5.856e-3,
}
KIT = "sky130_fd_pr__"
SENSITIVITY = re.compile(r"\s*m\.(\S+)\.msky130_fd_pr__(\w+?):vth0\s*=\s*(\S+)\s*$")


class BudgetError(Exception):
    pass


def read_circuits(paths):
    """{subcircuit or '' for the top: {instance: (master, {parameter: text})}}."""
    circuits = defaultdict(dict)
    for path in paths:
        current = ""
        for line in logical_lines(Path(path).read_text()):
            words = line.split()
            if words[0].lower() == ".subckt":
                current = words[1].lower()
                circuits.setdefault(current, {})
            elif words[0].lower() == ".ends":
                current = ""
            elif words[0][0].lower() == "x":
                parameters = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line))
                master = [word for word in words[1:] if "=" not in word][-1]
                circuits[current][words[0].lower()] = (master.lower(), {k.lower(): v for k, v in parameters.items()})
    return circuits


def logical_lines(text):
    """Lines with continuations joined, less comments and blanks."""
    lines = []
    for line in text.split("\n"):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def kit_transistors(circuits, owner="", prefix=""):
    """{instance path: (kind, parameters)} of every kit MOS below owner."""
    found = {}
    for name, (master, parameters) in circuits[owner].items():
        path = prefix + name
        if master.startswith(KIT):
            if "fet" in master:
                found[path] = (master[len(KIT):], parameters)
        elif master in circuits:
            found.update(kit_transistors(circuits, master, path + "."))
        else:
            raise BudgetError(f"{path}: no subcircuit {master}")
    return found


def number(path, parameters, name, default=None):
    text = parameters.get(name)
    if text is None:
        if default is None:
            raise BudgetError(f"{path}: no {name}")
        return default
    try:
        value = float(text)
    except ValueError:
        raise BudgetError(f"{path}: {name}={text} is not a plain number") from None
    if not value > 0:
        raise BudgetError(f"{path}: {name}={text} is not positive")
    return value


def threshold_sigma(path, kind, parameters):
    """Sigma of the kit's delvto draw, V."""
    if kind not in THRESHOLD_SPREAD:
        raise BudgetError(f"{path}: no threshold spread for {KIT}{kind}")
    width = number(path, parameters, "w")
    length = number(path, parameters, "l")
    mult = number(path, parameters, "mult", 1.0)
    spread = THRESHOLD_SPREAD[kind]
    if kind == "nfet_01v8":
        # kit scales the draw through swx_vth
        spread *= (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
    return spread / math.sqrt(width * length * mult)


def budget(sensitivities, circuits):
    """Returns (sigma in A, {group: sigma in A}); a group is an instance path less its trailing digits."""
    if not sensitivities:
        raise BudgetError("no vth0 sensitivity found")
    transistors = kit_transistors(circuits)
    for path in sensitivities:
        if path not in transistors:
            raise BudgetError(f"{path}: no instance of a kit MOS at this path in the deck")
    groups = defaultdict(float)
    for path, (kind, parameters) in transistors.items():
        if path not in sensitivities:
            raise BudgetError(f"{path}: no vth0 sensitivity")
        sensed_kind, value = sensitivities[path]
        if sensed_kind != kind:
            raise BudgetError(f"{path}: sensitivity of {KIT}{sensed_kind}, deck has {KIT}{kind}")
        groups[re.sub(r"\d+$", "", path)] += (value * threshold_sigma(path, kind, parameters)) ** 2
    return math.sqrt(sum(groups.values())), {name: math.sqrt(total) for name, total in groups.items()}


def read_sensitivities(path):
    """{instance path: (kind, d(Iout)/d(vth0) in A/V)}."""
    found = {}
    for line in Path(path).read_text().split("\n"):
        match = SENSITIVITY.match(line)
        if not match:
            continue
        try:
            value = float(match[3])
        except ValueError:
            raise BudgetError(f"{path}: {match[1]} has no number but {match[3]}") from None
        if not math.isfinite(value):
            raise BudgetError(f"{path}: {match[1]} has no finite sensitivity")
        if match[1] in found:
            raise BudgetError(f"{path}: {match[1]} listed twice")
        found[match[1]] = (match[2], value)
    return found


def main(argv):
    if len(argv) < 3:
        print(__doc__.split("\n")[2], file=sys.stderr)
        return 1
    try:
        total, groups = budget(read_sensitivities(argv[1]), read_circuits(argv[2:]))
    except (BudgetError, OSError) as error:
        print(f"offset_budget.py: {error}", file=sys.stderr)
        return 1
    print(f"sigma_na = {total * 1e9:.4g}")
    for name, sigma in sorted(groups.items(), key=lambda item: -item[1])[:20]:
        print(f"{sigma * 1e9:8.1f} nA  {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
