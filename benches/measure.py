"""Figures of the zarwatt benches, from the tables that each deck writes into $SIGNOFF_DIR."""

import math
import os
import sys
from pathlib import Path

import numpy as np

IB = 10e-6
FS = 10e-6
GRID_TOLERANCE = 1e-9
IDEAL_STEP = 2e-6
NOISE_BAND = (1e3, 1e6)
HEADROOM_REFERENCE = 0.4
HEADROOM_TOLERANCE = 0.01 * FS
HEADROOM_INPUT_TOLERANCE = 0.01
HEADROOM_STEP = 5e-3
HEADROOM_SLOPE_SPAN = 0.05
HEADROOM_COLLAPSE = 1e-6
SMALLEST_STEP = 1e-6


class MeasureError(Exception):
    pass


# Input files

def read_lines(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: missing")
    lines = path.read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path.name}: empty")
    return lines


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def load(path, columns=()):
    """Table written by wrdata with wr_singlescale and wr_vecnames set.

    The first line holds the vector names and every further line one point, each
    row with one number a name. A name may repeat only with the same values (the
    scale under 'wrdata all'). Returns name -> array and refuses anything else.
    """
    name = Path(path).name
    lines = read_lines(path)
    header = lines[0].split()
    if any(is_number(word) for word in header):
        raise MeasureError(f"{name}: no header of vector names (set wr_vecnames)")
    if len(lines) < 2:
        raise MeasureError(f"{name}: no data rows")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{name}:{number}: {len(words)} columns, header has {len(header)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{name}:{number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{name}:{number}: nan or inf: {line.strip()}")
        rows.append(row)
    data = np.array(rows).T

    table = {}
    for column, vector in zip(header, data):
        if column in table and not np.array_equal(table[column], vector):
            raise MeasureError(f"{name}: column {column} repeated with other values")
        table[column] = vector
    missing = [column for column in columns if column not in table]
    if missing:
        raise MeasureError(f"{name}: missing column {' '.join(missing)}")
    return table


def load_values(path, names):
    """Scalars that a deck echoes into a file, one 'name = number' a line."""
    file_name = Path(path).name
    values = {}
    for number, line in enumerate(read_lines(path), 1):
        name, equals, text = line.partition("=")
        name = name.strip()
        if not equals or not name or name in values or not is_number(text):
            raise MeasureError(f"{file_name}:{number}: not 'name = number': {line.strip()}")
        values[name] = float(text)
        if not math.isfinite(values[name]):
            raise MeasureError(f"{file_name}:{number}: nan or inf: {line.strip()}")
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{file_name}: missing {' '.join(missing)}")
    return values


def increasing(vector, name):
    if vector.size < 2 or np.any(np.diff(vector) <= 0):
        raise MeasureError(f"{name} is not strictly increasing")
    return vector


def time_mean(time, value, start, stop):
    """Time average of value over [start, stop], ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the record")
    inside = (time > start) & (time < stop)
    window = np.concatenate(([start], time[inside], [stop]))
    return np.trapezoid(np.interp(window, time, value), window) / (stop - start)


# Figures

def transfer(folder):
    """transfer.txt: columns ix, iy and iout (A), one row a DC point.

    error_pct is the worst |iout - ix*iy/IB| over the four full-scale points, in %
    of FS. A full-scale point has |ix| = |iy| = FS within 1 nA, and each of the
    four sign pairs must appear exactly once. Other rows are ignored.
    """
    table = load(folder / "transfer.txt", ("ix", "iy", "iout"))
    ix, iy, iout = table["ix"], table["iy"], table["iout"]

    corner = (np.abs(np.abs(ix) - FS) <= GRID_TOLERANCE) & (np.abs(np.abs(iy) - FS) <= GRID_TOLERANCE)
    signs = sorted(zip(np.sign(ix[corner]).tolist(), np.sign(iy[corner]).tolist()))
    if signs != [(-1, -1), (-1, 1), (1, -1), (1, 1)]:
        raise MeasureError(f"transfer.txt: full-scale sign pairs {signs}, need each of the four once")

    error = np.abs(iout - ix * iy / IB)[corner]
    return {"error_pct": error.max() / FS * 100}


def linearity(folder):
    """linearity.txt: columns ix, iy and iout (A), a full grid of DC points.

    Both ix and iy must span -FS to +FS, with every pair of their levels once.
    gain_k is the least-squares k of iout = k*ix*iy/IB through the origin, and
    nonlinearity_pct the largest |iout - k*ix*iy/IB| in % of k*FS.
    """
    table = load(folder / "linearity.txt", ("ix", "iy", "iout"))
    ix, iy, iout = table["ix"], table["iy"], table["iout"]

    levels_x = np.round(ix / GRID_TOLERANCE).astype(np.int64)
    levels_y = np.round(iy / GRID_TOLERANCE).astype(np.int64)
    full = round(FS / GRID_TOLERANCE)
    for levels, name in ((levels_x, "ix"), (levels_y, "iy")):
        if levels.min() != -full or levels.max() != full:
            raise MeasureError(f"linearity.txt: {name} does not span -10 uA to +10 uA")
    pairs = set(zip(levels_x, levels_y))
    if len(pairs) != ix.size or ix.size != np.unique(levels_x).size * np.unique(levels_y).size:
        raise MeasureError("linearity.txt: points do not form a full grid")

    product = ix * iy / IB
    k = np.sum(iout * product) / np.sum(product * product)
    if k <= 0:
        raise MeasureError(f"linearity.txt: best-fit gain {k:g} is not positive")
    deviation = np.abs(iout - k * product).max()
    return {"nonlinearity_pct": deviation / (k * FS) * 100, "gain_k": k}


def step(folder):
    """step.txt: columns time (s) and iout (A). step_values.txt: t_step (s), the Iy edge.

    With T the record length, the level before is the time average of iout over
    [t_step - 0.2 T, t_step] and the level after over the last 0.2 T. step_ua is
    after minus before in uA, and step_error_pct its error against +2 uA in %.
    """
    table = load(folder / "step.txt", ("time", "iout"))
    t_step = load_values(folder / "step_values.txt", ("t_step",))["t_step"]
    time, iout = increasing(table["time"], "step.txt time"), table["iout"]

    window = 0.2 * (time[-1] - time[0])
    if time[-1] - window < t_step:
        raise MeasureError("step.txt: the last 20 % of the record starts before t_step")
    before = time_mean(time, iout, t_step - window, t_step)
    after = time_mean(time, iout, time[-1] - window, time[-1])

    change = after - before
    return {"step_error_pct": abs(change - IDEAL_STEP) / IDEAL_STEP * 100, "step_ua": change * 1e6}


def falls_3db(frequency, mag, name):
    """Lowest frequency at which mag has fallen to 1/sqrt(2) of its value at the
    first frequency, interpolated linearly in log frequency and dB."""
    frequency = increasing(frequency, f"{name} frequency")
    if np.any(mag <= 0):
        raise MeasureError(f"{name}: magnitude must be positive")

    gain_db = 20 * np.log10(mag)
    target = gain_db[0] - 10 * math.log10(2)
    below = np.flatnonzero(gain_db <= target)
    if below.size == 0:
        raise MeasureError(f"{name}: magnitude never falls by 3 dB")

    i = below[0]
    log_f = np.interp(target, gain_db[[i, i - 1]], np.log10(frequency[[i, i - 1]]))
    return 10**log_f


def ac(folder):
    """ac.txt: columns frequency (Hz) and mag (output current per unit Iy, linear).

    bandwidth_mhz is where mag has fallen by 3 dB from the first frequency.
    """
    table = load(folder / "ac.txt", ("frequency", "mag"))
    return {"bandwidth_mhz": falls_3db(table["frequency"], table["mag"], "ac.txt") / 1e6}


def noise(folder):
    """noise.txt: wrdata of the noise1 plot, with set sqrnoise, in A^2/Hz.

    Columns: frequency, onoise_spectrum (total) and the contributions, which are
    every other column except inoise_spectrum. Where both a device's total and its
    generators are present (onoise_r1 with onoise_r1_thermal, onoise.m.x1 with
    onoise.m.x1.id), only the generators count. Their signed sum must match
    onoise_spectrum within 0.1 % of the sum of their magnitudes, so a missing or
    doubled column fails.
    noise_na is the square root of the integral over 1 kHz to 1 MHz (trapezoidal,
    at the given points) of the sum of |contribution|, in nA rms. negative_na is
    the same over the negative parts alone.
    """
    table = load(folder / "noise.txt", ("frequency", "onoise_spectrum"))
    frequency = increasing(table["frequency"], "noise.txt frequency")

    names = [name for name in table if name not in ("frequency", "inoise_spectrum", "onoise_spectrum")]
    parents = {name[:i] for name in names for i, char in enumerate(name) if char in "._"}
    leaves = [name for name in names if name not in parents]
    if not leaves:
        raise MeasureError("noise.txt: no contributions")
    density = np.array([table[name] for name in leaves])
    if np.any(np.abs(density.sum(axis=0) - table["onoise_spectrum"]) > 1e-3 * np.abs(density).sum(axis=0)):
        raise MeasureError("noise.txt: contributions do not add up to onoise_spectrum")

    low, high = NOISE_BAND
    band = (frequency >= low * (1 - 1e-6)) & (frequency <= high * (1 + 1e-6))
    if not band.any() or not np.isclose(frequency[band][0], low) or not np.isclose(frequency[band][-1], high):
        raise MeasureError("noise.txt: no points at 1 kHz and 1 MHz")
    in_band = density[:, band]
    total = np.trapezoid(np.abs(in_band).sum(axis=0), frequency[band])
    negative = np.trapezoid(np.clip(-in_band, 0, None).sum(axis=0), frequency[band])
    return {"noise_na": math.sqrt(total) * 1e9, "negative_na": math.sqrt(negative) * 1e9}


# Stability: every translinear loop at zero and the four full-scale inputs
STABILITY_LOOPS = ("xs1_xa", "xs1_xb", "xs2_xa", "xs2_xb")
STABILITY_POINTS = ((0.0, 0.0), (-FS, -FS), (FS, -FS), (FS, FS), (-FS, FS))
STABILITY_INPUT_TOLERANCE = 0.01 * FS
SUPPLY_TOLERANCE = 1e-3
LOW_PHASE_RANGE = (-135.0, 45.0)


def double_injection(tv, ti):
    """Loop gain from the voltage and current injection ratios at one break (Middlebrook)."""
    return (tv * ti - 1) / (tv + ti + 2)


def loop_margin(frequency, loop, name):
    """Crossover (Hz), phase margin (deg) and number of crossings of |T| = 1 of a loop gain T(f).

    T is positive at low frequency for negative feedback, but for the lag of a dominant pole,
    so its phase at the lowest frequency must lie within -135 to +45 deg, and |T| there above 1.
    The phase is unwrapped from there. The crossover is the lowest frequency where |T| falls
    through 1, interpolated in log f, and the margin 180 deg plus the phase there. Every pass
    of |T| through 1 in the sweep counts as a crossing.
    """
    frequency = increasing(frequency, f"{name} frequency")
    loop = np.asarray(loop)
    if not np.all(np.isfinite(loop)):
        raise MeasureError(f"{name}: loop gain is not a number at some frequency")
    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise MeasureError(f"{name}: loop gain is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if not LOW_PHASE_RANGE[0] < phase[0] < LOW_PHASE_RANGE[1]:
        raise MeasureError(f"{name}: phase {phase[0]:.4g} deg at the lowest frequency, not negative feedback")
    if magnitude[0] <= 1:
        raise MeasureError(f"{name}: |T| is {magnitude[0]:.3g} at the lowest frequency, no loop gain")

    level = np.log10(magnitude)
    above = level > 0
    crossings = int(np.count_nonzero(above[1:] != above[:-1]))
    if crossings == 0:
        raise MeasureError(f"{name}: |T| never falls to 1")
    k = int(np.flatnonzero(~above)[0])
    share = level[k - 1] / (level[k - 1] - level[k])
    log_f = np.log10(frequency)
    crossover = 10 ** (log_f[k - 1] + share * (log_f[k] - log_f[k - 1]))
    phase_there = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return crossover, 180.0 + phase_there, crossings


def check_supply(vdda, name):
    """A read-back VDDA against the corner's, from SIGNOFF_VDD."""
    corner = os.environ.get("SIGNOFF_VDD")
    if corner is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    if abs(vdda - float(corner)) > SUPPLY_TOLERANCE:
        raise MeasureError(f"{name}: VDDA reads {vdda:.4g} V, not the corner's {float(corner):.4g} V")


def stability(folder):
    """loop_P_LOOP.txt for each input point P of STABILITY_POINTS and each LOOP of STABILITY_LOOPS:
    columns frequency (Hz), tv_re, tv_im, ti_re and ti_im, the voltage and current injection
    ratios at the break between the loop's node y and its level-shift follower's gate.

    stability_values.txt: trim_code, the code that the trim search set, and for each point P
    vdda_P (V), ix_P and iy_P (A, the input pins' ammeters) and code_P, the code read back from
    the trim pins. The inputs must be the point's within 1 % of full scale, the codes the trim
    code, and VDDA the corner's. Each record's loop gain is read by loop_margin.
    phase_margin_deg is the least margin, and crossover_mhz, worst_loop (index into
    STABILITY_LOOPS) and worst_input (index into STABILITY_POINTS) are that record's;
    most_crossings is the largest number of crossings of |T| = 1 in any record. Each record's
    margin and crossover are printed too.
    """
    names = ["trim_code"] + [f"{what}_{point}" for point in range(len(STABILITY_POINTS))
                             for what in ("vdda", "ix", "iy", "code")]
    values = load_values(folder / "stability_values.txt", names)
    code = values["trim_code"]
    if code != round(code) or not 0 <= code <= 63:
        raise MeasureError(f"stability_values.txt: trim code {code:g} is not one of 0 to 63")
    for point, wanted in enumerate(STABILITY_POINTS):
        check_supply(values[f"vdda_{point}"], f"point {point}")
        if values[f"code_{point}"] != code:
            raise MeasureError(f"point {point}: the trim pins read code {values[f'code_{point}']:g}, not {code:g}")
        for what, current in zip(("ix", "iy"), wanted):
            read = values[f"{what}_{point}"]
            if abs(read - current) > STABILITY_INPUT_TOLERANCE:
                raise MeasureError(f"point {point}: {what} reads {read * 1e6:.4g} uA, not {current * 1e6:.4g} uA")

    figures = {}
    records = []
    for point in range(len(STABILITY_POINTS)):
        for index, loop in enumerate(STABILITY_LOOPS):
            name = f"loop_{point}_{loop}.txt"
            table = load(folder / name, ("frequency", "tv_re", "tv_im", "ti_re", "ti_im"))
            gain = double_injection(table["tv_re"] + 1j * table["tv_im"], table["ti_re"] + 1j * table["ti_im"])
            crossover, margin, crossings = loop_margin(table["frequency"], gain, name)
            figures[f"margin_{point}_{loop}_deg"] = margin
            figures[f"crossover_{point}_{loop}_mhz"] = crossover / 1e6
            records.append((margin, crossover, index, point, crossings))
    margin, crossover, index, point, _ = min(records)
    return {"phase_margin_deg": margin, "crossover_mhz": crossover / 1e6, "worst_loop": index,
            "worst_input": point, "most_crossings": max(record[4] for record in records),
            "trim_code": code, **figures}


def headroom(folder):
    """headroom_0.txt to headroom_3.txt: columns vdda (V), ix, iy and iout (A), one
    DC sweep of VDDA at each full-scale point, read back from the ammeters.

    headroom_values.txt: v_corner (V), the corner supply. Every record must hold
    its ix and iy within 1 % of +-FS at every point, the four sign pairs once each,
    on one VDDA axis of steps no coarser than 5 mV. The reference is the point
    nearest v_corner + 0.4 V. v_min is the lowest vdda reached from there
    downwards with every output within 1 % of FS of its reference value at each
    point on the way, and margin_mv = (v_corner - v_min) in mV.
    sensitivity_pct_per_v is the largest slope of an output against vdda over
    v_corner +- 50 mV, in % of that output at v_corner per volt. collapse_v is the
    highest vdda below the reference at which an output has moved 1 uA.
    """
    v_corner = load_values(folder / "headroom_values.txt", ("v_corner",))["v_corner"]
    records = [load(folder / f"headroom_{n}.txt", ("vdda", "ix", "iy", "iout")) for n in range(4)]

    signs = []
    for n, record in enumerate(records):
        name = f"headroom_{n}.txt"
        if not np.array_equal(record["vdda"], records[0]["vdda"]):
            raise MeasureError(f"{name}: vdda is not that of headroom_0.txt")
        for column in ("ix", "iy"):
            level = np.median(record[column])
            if np.any(np.abs(record[column] - math.copysign(FS, level)) > HEADROOM_INPUT_TOLERANCE * FS):
                raise MeasureError(f"{name}: {column} is not within 1 % of +-10 uA at every point")
        signs.append((math.copysign(1, np.median(record["ix"])), math.copysign(1, np.median(record["iy"]))))
    if sorted(signs) != [(-1, -1), (-1, 1), (1, -1), (1, 1)]:
        raise MeasureError(f"headroom: full-scale sign pairs {sorted(signs)}, need each of the four once")

    order = np.argsort(-records[0]["vdda"], kind="stable")
    vdda = records[0]["vdda"][order]
    current = np.array([record["iout"][order] for record in records])
    if np.any(np.diff(vdda) >= 0) or np.any(-np.diff(vdda) > HEADROOM_STEP + 1e-9):
        raise MeasureError("headroom: vdda steps are not distinct and at most 5 mV")
    if not vdda[-1] - 1e-6 <= v_corner + HEADROOM_REFERENCE <= vdda[0] + 1e-6:
        raise MeasureError("headroom: the sweep does not reach v_corner + 0.4 V")
    if vdda[-1] >= v_corner:
        raise MeasureError("headroom: the sweep does not go below v_corner")

    reference = np.argmin(np.abs(vdda - (v_corner + HEADROOM_REFERENCE)))
    moved = np.abs(current - current[:, [reference]])
    within = np.all(moved <= HEADROOM_TOLERANCE, axis=0)
    lowest = reference
    while lowest + 1 < vdda.size and within[lowest + 1]:
        lowest += 1
    if lowest + 1 == vdda.size:
        raise MeasureError("headroom: the outputs never leave 1 % of FS, so the sweep ends above the limit")

    collapsed = np.flatnonzero(np.any(moved[:, reference:] >= HEADROOM_COLLAPSE, axis=0))
    if collapsed.size == 0:
        raise MeasureError("headroom: no output moves 1 uA within the sweep")

    near = np.abs(vdda - v_corner) <= HEADROOM_SLOPE_SPAN + 1e-9
    if np.count_nonzero(near) < 5:
        raise MeasureError("headroom: fewer than 5 points within 50 mV of v_corner")
    at_corner = np.argmin(np.abs(vdda - v_corner))
    slopes = [np.polyfit(vdda[near], output[near], 1)[0] / abs(output[at_corner]) for output in current]
    return {"margin_mv": (v_corner - vdda[lowest]) * 1000,
            "sensitivity_pct_per_v": max(abs(slope) for slope in slopes) * 100,
            "collapse_v": vdda[reference + collapsed[0]]}


def power(folder):
    """power.txt: columns time (s), ivdda and ivddl (A, supply source currents).

    power_values.txt: vdda and vddl (V). power_windows.txt: columns t0 and t1 (s),
    one window a row. power_mw is the largest time average over a window of
    vdda*|ivdda| + vddl*|ivddl|, in mW.
    """
    table = load(folder / "power.txt", ("time", "ivdda", "ivddl"))
    supply = load_values(folder / "power_values.txt", ("vdda", "vddl"))
    windows = load(folder / "power_windows.txt", ("t0", "t1"))
    time = increasing(table["time"], "power.txt time")

    drawn = supply["vdda"] * np.abs(table["ivdda"]) + supply["vddl"] * np.abs(table["ivddl"])
    means = [time_mean(time, drawn, start, stop) for start, stop in zip(windows["t0"], windows["t1"])]
    return {"power_mw": max(means) * 1e3}


def review(folder):
    """review_dc.txt: columns iin, loop and pair (A). review_ac.txt: frequency and zmag.

    loop is one loop's M12 current against its injected current iin, pair the
    sum of both M12 currents of a squarer fed +iin and -iin. The output of one
    loop is loop - iin/2, whose fitted parabola has its vertex at vertex_loop_ua;
    the pair's parabola has its vertex at vertex_pair_ua. edge_ua is the smaller
    signal-device current at |iin| = 20 uA: M12 at -20 uA, or M10 (loop - iin)
    at +20 uA. injection_pole_mhz is where the injection node's impedance falls
    by 3 dB. input_resistance_kohm is the largest dV/dI at IX or IY at +-10 uA
    (review_rin_x.txt, review_rin_y.txt).
    """
    table = load(folder / "review_dc.txt", ("iin", "loop", "pair"))
    iin = table["iin"]
    full = [np.argmin(np.abs(iin - edge)) for edge in (-2 * FS, 2 * FS)]
    if not all(np.isclose(iin[index], edge, atol=GRID_TOLERANCE) for index, edge in zip(full, (-2 * FS, 2 * FS))):
        raise MeasureError("review_dc.txt: iin does not reach -20 uA and +20 uA")

    def vertex(output):
        a, b, _ = np.polyfit(iin, output, 2)
        if a <= 0:
            raise MeasureError("review_dc.txt: output is not a parabola opening upward")
        return -b / (2 * a)

    edge = min(table["loop"][full[0]], table["loop"][full[1]] - iin[full[1]])
    figures = {"vertex_loop_ua": vertex(table["loop"] - iin / 2) * 1e6,
               "vertex_pair_ua": vertex(table["pair"]) * 1e6,
               "edge_ua": edge * 1e6}
    impedance = load(folder / "review_ac.txt", ("frequency", "zmag"))
    figures["injection_pole_mhz"] = falls_3db(impedance["frequency"], impedance["zmag"], "review_ac.txt") / 1e6
    figures["input_resistance_kohm"] = max(input_resistance(folder / name) for name in ("review_rin_x.txt", "review_rin_y.txt")) / 1e3
    return figures


def input_resistance(path):
    """Largest dV/dI at a pin at -FS and +FS, from a DC sweep of its current (columns i-sweep and vin)."""
    table = load(path, ("i-sweep", "vin"))
    current = increasing(table["i-sweep"], f"{Path(path).name}: i-sweep")
    slopes = []
    for edge in (-FS, FS):
        index = int(np.argmin(np.abs(current - edge)))
        if not math.isclose(current[index], edge, abs_tol=GRID_TOLERANCE) or not 0 < index < current.size - 1:
            raise MeasureError(f"{Path(path).name}: the sweep does not straddle {edge * 1e6:+g} uA")
        slopes.append((table["vin"][index + 1] - table["vin"][index - 1]) / (current[index + 1] - current[index - 1]))
    if min(slopes) <= 0:
        raise MeasureError(f"{Path(path).name}: the pin voltage does not rise with its current")
    return max(slopes)


# Averaging mode

PERIOD = 1e-6
IREF_RATIO = 1.25
AVERAGE_PHASE = 0.25      # d and vint read a quarter into each cycle, clear of the edges and the clock
AVERAGE_POINTS = ((0.0, 0.0), (FS, FS), (FS, -FS), (-FS, FS), (-FS, -FS))
AVERAGE_RUN_WINDOWS = ((15.0e-6, 15.5e-6), (16.5e-6, 17.0e-6), (18.0e-6, 18.5e-6), (19.5e-6, 20.0e-6), (21.0e-6, 21.5e-6))
AVERAGE_FIRST_CYCLE = 24  # averaging segments of 38 cycles from here, one a point
AVERAGE_SEGMENT = 38
AVERAGE_SETTLE = 3
AVERAGE_CYCLES = 32
AVERAGE_INPUT_TOLERANCE = 0.01
AVERAGE_DONE_BY = 14e-6
AVERAGE_CINT_SPAN = (2e-6, 90e-6)
AVERAGE_SUPPLY_TOLERANCE = 1e-3  # V, VDDA read back against the corner's


def charge_balance(time, d, vint, start, least, last, up, down, cint, phase=AVERAGE_PHASE):
    """Mean current into the sum node from all but the reference, over whole cycles from cycle start.

    d and vint (V from VMID) are read phase into each cycle. The reference reaches sum tens of ns
    after each d edge; the lag cancels between a rising and a falling edge, so the record ends on
    the d value that it starts with, after least cycles or more, and not past cycle last.
    up: Iref into sum with d low; down: Iref out of sum with d high (A). Returns the mean (A), the
    cycles and the count of d high.
    """
    if not 0 < phase < 1 or least < 1 or last < start + least:
        raise MeasureError("charge balance: bad record bounds")
    samples = (np.arange(start, last + 1) + phase) * PERIOD
    if samples[0] < time[0] or samples[-1] > time[-1]:
        raise MeasureError(f"charge balance: cycles {start} to {last} are not all in the record")
    level = np.interp(samples, time, d)
    high = level.max()
    if high < 1.0:
        raise MeasureError(f"charge balance: d never reaches a logic high in cycles {start} to {last}")
    bits = (level > high / 2).astype(int)
    ends = [k for k in range(least, bits.size) if bits[k] == bits[0]]
    if not ends:
        raise MeasureError(f"charge balance: d does not return to its first value by cycle {last}")
    cycles = ends[0]
    bits = bits[:cycles + 1]
    weights = np.ones(bits.size)
    weights[0], weights[-1] = 1 - phase, phase
    into = np.where(bits == 1, -down, up)
    v_start, v_end = np.interp(samples[[0, cycles]], time, vint)
    mean = -(cint * (v_end - v_start) + PERIOD * float(np.sum(weights * into))) / (cycles * PERIOD)
    return mean, cycles, int(bits[1:].sum())


def majority_start(time, d, first, last, phase=AVERAGE_PHASE):
    """First cycle from first whose d is the more common value over cycles first to last."""
    level = np.interp((np.arange(first, last + 1) + phase) * PERIOD, time, d)
    bits = (level > level.max() / 2).astype(int)
    common = int(2 * bits.sum() >= bits.size)
    return first + int(np.argmax(bits == common))


def average(folder):
    """average.txt: columns time (s), ix, iy, ibias, iout, ivdda, ivddl (A), vdda_v, vddl_v (V), the
    logic levels done, mode, avg, hold, d and chop (V), vint and vsum (V from VMID) and vcref (V).

    Calibration at zero input, then run mode at the five AVERAGE_POINTS, then MODE high and the same
    points again, AVERAGE_SEGMENT cycles each. avg_error_pct is the largest |average - Iout| over the
    points, % of FS, where Iout is IOUT's mean over the point's run window and the average is the charge
    balance with Iref = 1.25 x the IBIAS pin current, as AVG scales it. Cint is read from its own cell,
    fed 1 uA (vcref). avg_power_mw is the largest mean of vdda |ivdda| + vddl |ivddl| over a record.
    """
    table = load(folder / "average.txt", ("time", "ix", "iy", "ibias", "iout", "ivdda", "ivddl", "vdda_v", "vddl_v",
                                          "done_level", "mode_level", "avg_level", "hold_level", "d_level",
                                          "chop_level", "vint", "vsum", "vcref"))
    time = increasing(table["time"], "average.txt time")
    rail = float(np.median(table["vddl_v"]))

    def level(name, at):
        return float(np.interp(at, time, table[name])) > rail / 2

    def readback(name, wanted, start, stop):
        read = time_mean(time, table[name], start, stop)
        if abs(read - wanted) > AVERAGE_INPUT_TOLERANCE * max(abs(wanted), FS):
            raise MeasureError(f"average.txt: {name} reads {read * 1e6:.4f} uA over {start * 1e6:g} to "
                               f"{stop * 1e6:g} us, not {wanted * 1e6:.4f} uA")
        return read

    corner = os.environ.get("SIGNOFF_VDD")
    if corner is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    supply = time_mean(time, table["vdda_v"], AVERAGE_RUN_WINDOWS[0][0], time[-1])
    if abs(supply - float(corner)) > AVERAGE_SUPPLY_TOLERANCE:
        raise MeasureError(f"average.txt: VDDA reads {supply:.4g} V, not the corner's {float(corner):.4g} V")
    if not level("done_level", AVERAGE_DONE_BY):
        raise MeasureError(f"average.txt: DONE is not high by {AVERAGE_DONE_BY * 1e6:g} us")
    ibias = readback("ibias", IB, AVERAGE_RUN_WINDOWS[0][0], time[-1])
    iref = IREF_RATIO * ibias

    start, stop = AVERAGE_CINT_SPAN
    slope = np.polyfit(time[(time >= start) & (time <= stop)], table["vcref"][(time >= start) & (time <= stop)], 1)[0]
    if not slope > 0:
        raise MeasureError("average.txt: Cint's reference cell does not charge")
    cint = 1e-6 / slope

    figures = {"cint_pf": cint * 1e12, "iref_ua": iref * 1e6}
    errors, powers = [], []
    drawn = table["vdda_v"] * np.abs(table["ivdda"]) + table["vddl_v"] * np.abs(table["ivddl"])
    for index, ((ix, iy), (run_start, run_stop)) in enumerate(zip(AVERAGE_POINTS, AVERAGE_RUN_WINDOWS)):
        for name, wanted in (("ix", ix), ("iy", iy)):
            readback(name, wanted, run_start, run_stop)
        if level("avg_level", run_stop) or level("mode_level", run_stop):
            raise MeasureError(f"average.txt: not in run mode at {run_stop * 1e6:g} us")
        iout = time_mean(time, table["iout"], run_start, run_stop)

        first = AVERAGE_FIRST_CYCLE + index * AVERAGE_SEGMENT + AVERAGE_SETTLE
        # the segment's last cycle is read a quarter into the next segment's input
        last = AVERAGE_FIRST_CYCLE + (index + 1) * AVERAGE_SEGMENT - 1
        begin = majority_start(time, table["d_level"], first, last - AVERAGE_CYCLES)
        mean, cycles, count = charge_balance(time, table["d_level"], table["vint"], begin, AVERAGE_CYCLES, last,
                                             iref, iref, cint)
        record = ((begin + AVERAGE_PHASE) * PERIOD, (begin + cycles + AVERAGE_PHASE) * PERIOD)
        for name, wanted in (("ix", ix), ("iy", iy)):
            readback(name, wanted, *record)
        for name, wanted in (("avg_level", True), ("mode_level", True), ("hold_level", False), ("chop_level", False)):
            if any(level(name, at) != wanted for at in np.linspace(*record, 5)):
                raise MeasureError(f"average.txt: {name.removesuffix('_level')} is not "
                                   f"{'high' if wanted else 'low'} through the record of point {index}")
        errors.append(abs(mean - iout) / FS * 100)
        powers.append(time_mean(time, drawn, *record))
        figures[f"average_{index}_na"] = mean * 1e9
        figures[f"iout_{index}_na"] = iout * 1e9
        figures[f"cycles_{index}"] = cycles
    figures["avg_error_pct"] = max(errors)
    figures["avg_power_mw"] = max(powers) * 1e3
    figures["vdda_v"] = supply
    return figures


POWERUP_RAMPS = (2e-6, 50e-6)
POWERUP_RAMP_TOLERANCE = 0.05
POWERUP_SUPPLY_TOLERANCE = 1e-3
POWERUP_PIN_ABOVE_VDDA = 0.01
POWERUP_INPUT_START = 14e-6
POWERUP_POINT = 3e-6
POWERUP_READ = 1e-6
POWERUP_READ_END = 0.1e-6
POWERUP_POINTS = ((0, 0), (FS, FS), (FS, -FS), (-FS, -FS), (-FS, FS), (0, 0))
POWERUP_INPUT_TOLERANCE = 0.01
POWERUP_IBIAS_TOLERANCE = 0.01


def first_rise(time, level, threshold, name, after=None):
    """First instant, after the given one, at which level rises through threshold, interpolated."""
    above = level > threshold
    begin = 0 if after is None else int(np.searchsorted(time, after))
    rising = np.flatnonzero(~above[begin:-1] & above[begin + 1:]) + begin
    if rising.size == 0:
        raise MeasureError(f"{name} never rises through {threshold:.3g} V")
    n = rising[0]
    return float(time[n] + (threshold - level[n]) * (time[n + 1] - time[n]) / (level[n + 1] - level[n]))


def powerup_record(path, ramp, wait, vdda, vddl):
    """Figures of one power-up record, checked against what the row claims of its inputs."""
    name = path.name
    table = load(path, ("time", "ix", "iy", "iref", "ibias", "iout", "vdda_v", "vddl_v", "rst_level",
                        "done_level", "saturated_level", "code", "vbn"))
    time = increasing(table["time"], f"{name} time")

    for supply, final in (("vdda_v", vdda), ("vddl_v", vddl)):
        if abs(table[supply][0]) > POWERUP_SUPPLY_TOLERANCE:
            raise MeasureError(f"{name}: {supply} starts at {table[supply][0]:.4g} V, not from 0 V")
        if abs(table[supply][-1] - final) > POWERUP_SUPPLY_TOLERANCE:
            raise MeasureError(f"{name}: {supply} ends at {table[supply][-1]:.4g} V, not at {final:.4g} V")
    up = [first_rise(time, table[supply], final - POWERUP_SUPPLY_TOLERANCE, f"{name} {supply}")
          for supply, final in (("vdda_v", vdda), ("vddl_v", vddl))]
    if max(abs(at - ramp) for at in up) > POWERUP_RAMP_TOLERANCE * ramp:
        raise MeasureError(f"{name}: supplies up at {up[0] * 1e6:.3g} and {up[1] * 1e6:.3g} us, "
                           f"not a ramp of {ramp * 1e6:g} us")
    above = np.max(table["vbn"] - table["vdda_v"])
    if above > POWERUP_PIN_ABOVE_VDDA:
        raise MeasureError(f"{name}: the IBIAS pin rises {above * 1e3:.3g} mV above VDDA")

    release = first_rise(time, table["rst_level"], vddl / 2, f"{name} RST_N")
    if release - max(up) < wait:
        raise MeasureError(f"{name}: RST_N released {(release - max(up)) * 1e6:.4g} us after the supplies are up, "
                           f"under the {wait * 1e6:g} us wait")
    done = first_rise(time, table["done_level"], vddl / 2, f"{name} DONE", after=release)
    start = release + POWERUP_INPUT_START
    if done >= start:
        raise MeasureError(f"{name}: DONE rises {(done - release) * 1e6:.4g} us after release, "
                           f"after the inputs start")
    if time[-1] < start + len(POWERUP_POINTS) * POWERUP_POINT:
        raise MeasureError(f"{name}: the record ends before its last point")
    after = time >= done + 100e-9
    codes = np.unique(np.round(table["code"][after]))
    if codes.size != 1 or not 0 <= codes[0] <= 63:
        raise MeasureError(f"{name}: trim code after DONE is not one code of 0 to 63: {codes.tolist()}")

    errors, offsets = [], []
    for index, (ix, iy) in enumerate(POWERUP_POINTS):
        end = start + (index + 1) * POWERUP_POINT - POWERUP_READ_END
        window = (end - POWERUP_READ, end)
        read = {column: time_mean(time, table[column], *window) for column in ("ix", "iy", "iref", "ibias", "iout")}
        for column, wanted in (("ix", ix), ("iy", iy)):
            if abs(read[column] - wanted) > POWERUP_INPUT_TOLERANCE * FS:
                raise MeasureError(f"{name}: {column} reads {read[column] * 1e6:.4f} uA in point {index}, "
                                   f"not {wanted * 1e6:g} uA")
        if abs(read["iref"] - IB) > POWERUP_IBIAS_TOLERANCE * IB:
            raise MeasureError(f"{name}: the IBIAS reference reads {read['iref'] * 1e6:.4f} uA in point {index}, "
                               f"not 10 uA")
        if ix == 0 and iy == 0:
            offsets.append(abs(read["iout"]))
        else:
            errors.append(abs(read["iout"] - ix * iy / IB))
    return {"error_pct": max(errors) / FS * 100, "offset_after_na": max(offsets) * 1e9,
            "code": float(codes[0]), "saturated": float(time_mean(time, table["saturated_level"], done + 1e-6,
                                                                  time[-1]) > vddl / 2),
            "cal_time_us": (done - release) * 1e6, "ibias_ua": read["ibias"] * 1e6}


def powerup(folder):
    """powerup_2.txt and powerup_50.txt: one power-up each, with VDDA, VDDL and the IBIAS reference
    ramped from 0 V in 2 and in 50 us; columns time (s), ix, iy, iref (the reference behind the
    IBIAS source's mirrors), ibias (the pin), iout (A), vdda_v, vddl_v, rst_level, done_level,
    saturated_level, vbn (the IBIAS pin) (V) and code (the trim code).
    powerup_values.txt: wait (s), how long RST_N stays low after both supplies are up.

    After DONE, from POWERUP_INPUT_START after RST_N rises, the inputs step through POWERUP_POINTS,
    POWERUP_POINT each, read over POWERUP_READ that ends POWERUP_READ_END before the next point. error_pct is the worst
    |iout - ix*iy/IB| at the four full-scale points, % of FS, and offset_after_na the worst |iout| at
    the zero points, over both records. A record fails unless its supplies rise from 0 V to the
    corner's in its ramp, the pin stays below VDDA, RST_N rises at least the wait after both supplies
    are up, DONE rises before the inputs start, and the inputs and the IBIAS reference read as
    claimed. ibias_ua, the pin's own current at the last point, is reported.
    """
    wait = load_values(folder / "powerup_values.txt", ("wait",))["wait"]
    if not wait > 0:
        raise MeasureError("powerup_values.txt: wait is not positive")
    supplies = [os.environ.get(name) for name in ("SIGNOFF_VDD", "SIGNOFF_VDDL")]
    if None in supplies:
        raise MeasureError("SIGNOFF_VDD or SIGNOFF_VDDL is not set")
    vdda, vddl = (float(value) for value in supplies)

    figures = {}
    for ramp in POWERUP_RAMPS:
        label = f"{ramp * 1e6:g}"
        record = powerup_record(folder / f"powerup_{label}.txt", ramp, wait, vdda, vddl)
        figures.update({f"{key}_{label}": value for key, value in record.items()})
    figures["error_pct"] = max(figures[f"error_pct_{ramp * 1e6:g}"] for ramp in POWERUP_RAMPS)
    figures["offset_after_na"] = max(figures[f"offset_after_na_{ramp * 1e6:g}"] for ramp in POWERUP_RAMPS)
    figures["wait_us"] = wait * 1e6
    return figures


BENCHES = {
    "transfer": transfer,
    "linearity": linearity,
    "step": step,
    "ac": ac,
    "noise": noise,
    "stability": stability,
    "headroom": headroom,
    "power": power,
    "review": review,
    "average": average,
    "powerup": powerup,
}


def report(figures, command):
    """Prints each figure as 'name = value'; a figure that is not a finite number fails the command."""
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        print(f"{command}: not a number: {' '.join(bad)}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv):
    bench = argv[1] if len(argv) == 2 else ""
    try:
        if bench not in BENCHES:
            raise MeasureError(f"usage: measure.py {'|'.join(BENCHES)}")
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        figures = BENCHES[bench](Path(folder))
    # Any failure must fail the check, never leave a figure out
    except Exception as error:
        message = " ".join(str(error).split())
        print(f"measure.py {bench}: {type(error).__name__}: {message}", file=sys.stderr)
        return 1
    return report(figures, f"measure.py {bench}")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
