"""Stability bench: loop gain of each translinear loop of the extracted core, by double injection."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

FOLLOWER_MODEL = "sky130_fd_pr__pfet_g5v0d10v5"
FOLLOWER_WIDTH = 24.0
FOLLOWER_LENGTH = 1.0

SWEEP = "dec 40 1k 1g"

# Log lines that void a run
FAILURE = re.compile(r"(?i)(\berror\b|transient op|timestep too small|aborted|singular matrix|no such file|cannot open)")

DECK = """* zarwatt stability: loop gain of each translinear loop, broken at its level-shift follower's gate
.include @header@
.include @netlist@
.include @root@/benches/fixture.sp
.include @root@/benches/trim.sp

* source capacitance on the input pins
cixpin ix 0 0.5p
ciypin iy 0 0.5p

.control
set wr_singlescale
set wr_vecnames
let trim_code = $trimmed
print trim_code > stability_values.txt
@points@.endc
.end
"""

POINT = """
* point @point@
alterparam ix=@ix@
alterparam iy=@iy@
reset
op
let vdda_@point@ = v(vdda)
let ix_@point@ = i(vmx)
let iy_@point@ = i(vmy)
let code_@point@ = 0
@code@print vdda_@point@ ix_@point@ iy_@point@ code_@point@ >> stability_values.txt
@loops@"""

CODE_BIT = "let code_@point@ = code_@point@ + @weight@*(v(trim@bit@) gt v(vddl)/2)\n"

# Voltage injection, then current injection, at the same operating point. vinj runs from yg to y,
# so i(vinj) is the share of the injected current that goes into y, the driving side.
LOOP = """alter @v.xdut.xcore.vinj_@loop@[acmag] = 1
ac @sweep@
let tv = -v(xdut.xcore.@loop@_y)/v(xdut.xcore.@loop@_yg)
set voltage_plot = $curplot
alter @v.xdut.xcore.vinj_@loop@[acmag] = 0
alter @i.xdut.xcore.iinj_@loop@[acmag] = 1
ac @sweep@
let ti = i(v.xdut.xcore.vinj_@loop@)/(1 - i(v.xdut.xcore.vinj_@loop@))
let tv = {$voltage_plot}.tv
let tv_re = real(tv)
let tv_im = imag(tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_@point@_@loop@.txt tv_re tv_im ti_re ti_im
alter @i.xdut.xcore.iinj_@loop@[acmag] = 0
"""


def fill(text, **fields):
    for name, value in fields.items():
        text = text.replace(f"@{name}@", str(value))
    left = re.findall(r"@(\w+)@", text)
    if left:
        raise MeasureError(f"deck template has unfilled fields {' '.join(left)}")
    return text


def deck(header, netlist):
    """The whole deck: every loop at every point of measure.STABILITY_POINTS."""
    points = []
    for point, (ix, iy) in enumerate(measure.STABILITY_POINTS):
        code = "".join(fill(CODE_BIT, point=point, weight=2**bit, bit=bit) for bit in range(6))
        loops = "".join(fill(LOOP, loop=loop, sweep=SWEEP, point=point) for loop in measure.STABILITY_LOOPS)
        points.append(fill(POINT.replace("@code@", code).replace("@loops@", loops), point=point,
                           ix=f"{ix:g}", iy=f"{iy:g}"))
    return fill(DECK.replace("@points@", "".join(points)), header=header, netlist=netlist, root=ROOT)


def device_fields(line):
    """Name, nodes, model and parameters of a device line; None for lines that are no device."""
    words = line.split()
    if not words or words[0][0] not in "Xx":
        return None
    positional = [word for word in words[1:] if "=" not in word]
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            parameters[key.lower()] = value
    if not positional:
        return None
    return words[0], positional[:-1], positional[-1], parameters


def open_loops(text):
    """The netlist with each loop's level-shift follower gated from a net of its own, {loop}_yg,
    and the injection sources between {loop}_y and {loop}_yg inside zw_core.

    Every MOS gated from {loop}_y in the extracted zw_core must be a finger of the follower:
    the 5 V PMOS of L = 1 um between {loop}_fg and VSS with its bulk on {loop}_bw, its fingers
    adding to W = 24 um. Anything else fails, as does a netlist without the flat extracted core.
    """
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "zw_core"]]
    if len(starts) != 1:
        raise MeasureError(f"netlist: {len(starts)} definitions of zw_core, expected one")
    start = starts[0]
    ends = [i for i in range(start + 1, len(lines)) if lines[i].lower().split()[:1] == [".ends"]]
    if not ends:
        raise MeasureError("netlist: zw_core has no .ends")
    end = ends[0]
    if any(lines[i].lstrip().startswith("+") for i in range(start + 1, end)):
        raise MeasureError("netlist: continuation lines in zw_core")

    body = lines[start + 1:end]
    nets = {net for line in body if (fields := device_fields(line)) for net in fields[1]}
    for loop in measure.STABILITY_LOOPS:
        y, gate, fg, bw = (f"{loop}_{name}" for name in ("y", "yg", "fg", "bw"))
        if y not in nets:
            raise MeasureError(f"netlist: no net {y} in zw_core (the bench needs the extracted core)")
        if gate in nets:
            raise MeasureError(f"netlist: net {gate} exists already")
        width = 0.0
        fingers = 0
        for index, line in enumerate(body):
            fields = device_fields(line)
            if not fields or "fet" not in fields[2] or len(fields[1]) != 4 or fields[1][1] != y:
                continue
            name, (drain, _, source, bulk), model, parameters = fields
            if model != FOLLOWER_MODEL or {drain, source} != {fg, "VSS"} or bulk != bw:
                raise MeasureError(f"netlist: {name} is gated from {y} but is no finger of the follower")
            try:
                length, finger = float(parameters["l"]), float(parameters["w"])
            except (KeyError, ValueError):
                raise MeasureError(f"netlist: {name} has no readable w and l") from None
            if abs(length - FOLLOWER_LENGTH) > 1e-6:
                raise MeasureError(f"netlist: {name} is gated from {y} with L = {length:g} um")
            words = line.split()
            words[words.index(y, 1)] = gate
            body[index] = " ".join(words)
            width += finger
            fingers += 1
        if fingers == 0:
            raise MeasureError(f"netlist: nothing is gated from {y}")
        if abs(width - FOLLOWER_WIDTH) > 1e-6:
            raise MeasureError(f"netlist: the follower of {loop} has {fingers} fingers of W = {width:g} um "
                               f"in all, not {FOLLOWER_WIDTH:g} um")
        body.append(f"vinj_{loop} {gate} {y} dc 0 ac 0")
        body.append(f"iinj_{loop} VSS {gate} dc 0 ac 0")
    return "\n".join(lines[:start + 1] + body + lines[end:]) + "\n"


def main():
    try:
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise MeasureError(f"{' '.join(missing)} not set")
        folder = Path(os.environ["SIGNOFF_DIR"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        opened = folder / "stability_cells.spice"
        opened.write_text(open_loops(netlist.read_text()))
        (folder / "stability.sp").write_text(deck(os.environ["SIGNOFF_HEADER"], opened.name))
        result = subprocess.run(["ngspice", "-b", "stability.sp"], cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (folder / "stability.log").write_text(log)
        if result.returncode != 0:
            raise MeasureError(f"stability.sp: ngspice exit {result.returncode}")
        bad = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
        if bad:
            raise MeasureError(f"stability.sp: {bad[0]}")
        figures = measure.stability(folder)
    # Any failure must fail the bench, never leave a figure out
    except Exception as error:
        message = " ".join(str(error).split())
        print(f"stability.py: {type(error).__name__}: {message}", file=sys.stderr)
        return 1
    return measure.report(figures, "stability.py")


if __name__ == "__main__":
    sys.exit(main())
