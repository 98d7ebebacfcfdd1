"""Figures of the averaging block bench (benches/avgblock.sp) from the charge balance of its records."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, increasing, load, load_values  # noqa: E402

IB = 10e-6
IREF_RATIO = 1.25
FS = 10e-6
COLUMNS = ("time", "vint", "vsum", "d", "chop", "vdda_read", "iin", "ibias", "isteer", "iref")
OFFSET_INPUTS = (0.0, 10e-6, -10e-6)
LINEARITY_INPUTS = tuple(np.linspace(-10e-6, 10e-6, 9))
INPUT_TOLERANCE = 1e-10
IBIAS_TOLERANCE = 1e-3
SUPPLY_TOLERANCE = 1e-3
LOGIC_HIGH = 1.0
LOGIC_MARGIN = 0.1
CINT_RANGE = (20e-12, 100e-12)
SENSE_INPUT = 5e-6
SWITCH_SEARCH = 100e-9
REF_SETTLED = 5e-6
SETTLED_SPAN = (0.2, 0.95)  # part of a cycle clear of the reference's switching
BOUNDARY_LEAD = 20e-9


# Input files

def load_record(path):
    """The deck's wrdata table: name -> array, every column of COLUMNS, time increasing."""
    table = load(path, COLUMNS)
    increasing(table["time"], f"{Path(path).name} time")
    return table


def load_records(path):
    """The deck's record frame: (record, input, edge, chop) in the order the deck ran them."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["record", "input", "edge", "chop"]:
        raise MeasureError(f"{path.name}: no header 'record input edge chop'")
    records = []
    for words in lines[1:]:
        if len(words) != 4:
            raise MeasureError(f"{path.name}: bad line {' '.join(words)}")
        try:
            number, level, edge, chop = int(words[0]), float(words[1]), float(words[2]), int(words[3])
        except ValueError:
            raise MeasureError(f"{path.name}: bad line {' '.join(words)}") from None
        if chop not in (0, 1) or not all(math.isfinite(value) for value in (level, edge)):
            raise MeasureError(f"{path.name}: bad line {' '.join(words)}")
        records.append((number, level, edge, chop))
    if not records:
        raise MeasureError(f"{path.name}: no records")
    return records


# Charge balance

def at(table, name, time):
    if not table["time"][0] <= time <= table["time"][-1]:
        raise MeasureError(f"{name} at {time:.4g} s: outside the record")
    return float(np.interp(time, table["time"], table[name]))


def window(table, start, stop):
    """Time and a function giving a column cut to [start, stop], both ends interpolated."""
    time = table["time"]
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (time > start) & (time < stop)
    cut = np.concatenate(([start], time[inside], [stop]))
    return cut, lambda name: np.interp(cut, time, table[name])


def time_mean(table, name, start, stop):
    cut, column = window(table, start, stop)
    return float(np.trapezoid(column(name), cut) / (stop - start))


def logic_level(value, name, time):
    if value < LOGIC_MARGIN * LOGIC_HIGH:
        return 0
    if value > LOGIC_HIGH:
        return 1
    raise MeasureError(f"{name} at {time:.4g} s is {value:.3g} V, between the logic levels")


def cint_from_charge(table, start, stop):
    """Cint as the slope of the charge into sum against the voltage across Cint."""
    cut, column = window(table, start, stop)
    current = column("isteer") + column("iref")
    charge = np.concatenate(([0.0], np.cumsum(np.diff(cut) * (current[1:] + current[:-1]) / 2)))
    across = column("vsum") - column("vint")
    if np.ptp(across) < 1e-3:
        raise MeasureError("vint does not move in the record, so Cint cannot be measured")
    slope = np.polyfit(across, charge, 1)[0]
    if not CINT_RANGE[0] <= slope <= CINT_RANGE[1]:
        raise MeasureError(f"Cint measured as {slope:.4g} F, outside {CINT_RANGE}")
    return float(slope)


def switching_delay(table, edge, cycles, period):
    """Median delay from a rising clock edge to the zero crossing of the reference's current,
    over cycles clock edges from edge.

    The records' boundaries sit before the edge, so each count is corrected by this delay. It is
    taken over the whole run, since near full scale a short record may hold no switching.
    """
    delays = []
    for k in range(cycles + 1):
        time = edge + k * period
        inside = (table["time"] >= time) & (table["time"] <= time + SWITCH_SEARCH)
        current = table["iref"][inside]
        times = table["time"][inside]
        flips = np.nonzero(np.sign(current[1:]) != np.sign(current[:-1]))[0]
        if len(flips) and abs(current[0]) > REF_SETTLED and abs(current[-1]) > REF_SETTLED and current[0] * current[-1] < 0:
            i = flips[0]
            delays.append(times[i] - current[i] * (times[i + 1] - times[i]) / (current[i + 1] - current[i]) - time)
    if not delays:
        raise MeasureError(f"the reference never switches in the run from {edge:.4g} s")
    return float(np.median(delays))


def record_times(table, edge, cycles, period, delay):
    """Cycles' d and the time with the reference up and down in the record of cycles periods from
    the rising clock edge at edge.

    The record runs from BOUNDARY_LEAD before that edge, where every current has settled. d is
    read at the middle of each cycle, and each cycle's d acts from the reference's switching
    after its edge, so the record also holds lead plus that delay of the cycle before it and
    misses as much of its last cycle.
    """
    def d_at(time):
        return logic_level(at(table, "d", time), "d", time)

    d = [d_at(edge + (k + 0.5) * period) for k in range(cycles)]
    before = d_at(edge - 0.5 * period)
    count = sum(d)
    boundary = BOUNDARY_LEAD + delay
    up = period * (cycles - count) + boundary * ((1 - before) - (1 - d[-1]))
    down = period * count + boundary * (before - d[-1])
    return d, up, down


def reference_currents(table, frame, cycles, period):
    """Settled reference current into sum with d low (up) and out of it with d high (down) in each
    chop state, the mean over the SETTLED_SPAN of every record cycle of that state."""
    currents = {0: {0: [], 1: []}, 1: {0: [], 1: []}}
    for _, _, edge, chop in frame:
        for k in range(cycles):
            begin = edge + k * period
            d = logic_level(at(table, "d", begin + 0.5 * period), "d", begin + 0.5 * period)
            current = time_mean(table, "iref", begin + SETTLED_SPAN[0] * period, begin + SETTLED_SPAN[1] * period)
            currents[chop][d].append(current if d == 0 else -current)
    out = {}
    for chop, sides in currents.items():
        for d, values in sides.items():
            if not values:
                raise MeasureError(f"no record cycle with d {'high' if d else 'low'} and chop {'high' if chop else 'low'}")
            if min(values) <= 0:
                raise MeasureError(f"the reference runs the wrong way with d {'high' if d else 'low'} and chop "
                                   f"{'high' if chop else 'low'}")
        out[chop] = (float(np.mean(sides[0])), float(np.mean(sides[1])))
    return out


def record_average(table, edge, cycles, period, delay, up, down):
    """Charge balance of one record, and the average that a long window reports in its chop state.

    The integrator inverts: charge into sum lowers vint, so the charge left on Cint is Cint times
    the rise of (vsum - vint). Less the reference's charge at its settled currents up and down,
    that gives the mean current that the loop saw from all else (seen): the input, leakage and
    the reference's edges. A long window in this chop state holds d high in the share p of
    cycles that balances it, seen + up (1 - p) - down p = 0, and the logic reports
    Iref (2 p - 1), Iref being 1.25 times the IBIAS pin current. A count over a short record
    would instead hold a fraction of a cycle of the reference's error up and down.
    """
    start = edge - BOUNDARY_LEAD
    stop = start + cycles * period
    d, time_up, time_down = record_times(table, edge, cycles, period, delay)
    cint = cint_from_charge(table, start, stop)
    left = (at(table, "vsum", stop) - at(table, "vint", stop)) - (at(table, "vsum", start) - at(table, "vint", start))
    seen = (cint * left - up * time_up + down * time_down) / (cycles * period)
    ibias = time_mean(table, "ibias", start, stop)
    iref = IREF_RATIO * ibias
    share = (seen + up) / (up + down)
    return {
        "average": iref * (2 * share - 1),
        "seen": seen,
        "count": sum(d),
        "cint": cint,
        "delay": delay,
        "ibias": ibias,
        "input": time_mean(table, "iin", start, stop),
        "supply": time_mean(table, "vdda_read", start, stop),
        "chop": [logic_level(at(table, "chop", edge + (k + 0.5) * period), "chop", edge + (k + 0.5) * period)
                 for k in range(cycles)],
    }


def check_record(record, claimed, supply, chop):
    if abs(record["input"] - claimed) > INPUT_TOLERANCE:
        raise MeasureError(f"input read back as {record['input']:.6g} A, the deck claims {claimed:.6g} A")
    if abs(record["ibias"] / IB - 1) > IBIAS_TOLERANCE:
        raise MeasureError(f"IBIAS read back as {record['ibias']:.6g} A, not {IB:.3g} A")
    if abs(record["supply"] - supply) > SUPPLY_TOLERANCE:
        raise MeasureError(f"VDDA read back as {record['supply']:.5g} V, the corner has {supply:.5g} V")
    if any(state != chop for state in record["chop"]):
        raise MeasureError(f"chop is not {'high' if chop else 'low'} through the record")


def measure(folder, supply=None):
    """Per input: read-back input, chopped average and error. Returns a list of dicts."""
    folder = Path(folder)
    values = load_values(folder / "avgblock_values.txt", ("vdd_corner", "record_cycles", "period"))
    frame = load_records(folder / "avgblock_records.txt")
    table = load_record(folder / "avgblock.txt")
    if supply is None:
        supply = values["vdd_corner"]
    elif abs(values["vdd_corner"] - supply) > SUPPLY_TOLERANCE:
        raise MeasureError(f"the deck ran at {values['vdd_corner']:.5g} V, the corner has {supply:.5g} V")
    cycles = int(round(values["record_cycles"]))
    if cycles < 1 or cycles != values["record_cycles"]:
        raise MeasureError(f"record_cycles is {values['record_cycles']}")
    period = values["period"]
    first = min(edge for _, _, edge, _ in frame)
    last = max(edge for _, _, edge, _ in frame)
    delay = switching_delay(table, first, int(round((last - first) / period)) + cycles - 1, period)
    currents = reference_currents(table, frame, cycles, period)
    levels = {}
    for number, claimed, edge, chop in frame:
        record = record_average(table, edge, cycles, period, delay, *currents[chop])
        check_record(record, claimed, supply, chop)
        levels.setdefault(claimed, {})
        if chop in levels[claimed]:
            raise MeasureError(f"two records at {claimed:.3g} A with chop {'high' if chop else 'low'}")
        levels[claimed][chop] = record
    results = []
    for claimed, records in levels.items():
        if set(records) != {0, 1}:
            raise MeasureError(f"the input {claimed:.3g} A has no record with chop {'high' if 0 in records else 'low'}")
        # d high takes Iref out of sum, so a positive input needs d high in more than half the cycles
        count = records[0]["count"] + records[1]["count"]
        if abs(claimed) >= SENSE_INPUT and (2 * count - 2 * cycles) * claimed <= 0:
            raise MeasureError(f"d high in {count} of {2 * cycles} cycles at {claimed:.3g} A: d has the wrong sense")
        average = (records[0]["average"] + records[1]["average"]) / 2
        applied = (records[0]["input"] + records[1]["input"]) / 2
        results.append({"claimed": claimed, "input": applied, "average": average, "error": average - applied,
                        "cint": records[0]["cint"], "counts": [records[0]["count"], records[1]["count"]],
                        "currents": currents})
    return sorted(results, key=lambda result: result["claimed"])


def pick(results, level):
    found = [result for result in results if abs(result["claimed"] - level) <= INPUT_TOLERANCE]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} records at {level:.3g} A, expected one")
    return found[0]


def figures(results):
    """Offset and gain from 0 and +-10 uA; linearity where the nine inputs over +-10 uA ran."""
    claimed = sorted(result["claimed"] for result in results)
    if len(claimed) == len(OFFSET_INPUTS):
        expected = sorted(OFFSET_INPUTS)
    elif len(claimed) == len(LINEARITY_INPUTS):
        expected = sorted(LINEARITY_INPUTS)
    else:
        raise MeasureError(f"{len(claimed)} inputs, expected {len(OFFSET_INPUTS)} or {len(LINEARITY_INPUTS)}")
    if any(abs(a - b) > INPUT_TOLERANCE for a, b in zip(claimed, expected)):
        raise MeasureError("inputs are not " + ", ".join(f"{level:.3g}" for level in expected))

    zero, high, low = pick(results, 0.0), pick(results, 10e-6), pick(results, -10e-6)
    gain = (high["average"] - low["average"]) / (high["input"] - low["input"])
    out = {
        "offset_na": 1e9 * zero["error"],
        "offset_abs_na": 1e9 * abs(zero["error"]),
        "gain_error_pct": 100 * (gain - 1),
        "gain_error_abs_pct": 100 * abs(gain - 1),
        "cint_pf": 1e12 * zero["cint"],
    }
    if len(claimed) == len(LINEARITY_INPUTS):
        applied = np.array([result["input"] for result in results])
        average = np.array([result["average"] for result in results])
        slope, intercept = np.polyfit(applied, average, 1)
        residual = average - (slope * applied + intercept)
        out["linearity_pct"] = 100 * float(np.max(np.abs(residual))) / FS
    return out


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure_average.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    supply = os.environ.get("SIGNOFF_VDD")
    try:
        results = measure(folder, float(supply) if supply else None)
        values = figures(results)
    except (MeasureError, OSError, ValueError) as error:
        print(f"measure_average.py: {error}", file=sys.stderr)
        return 1
    for chop, (up, down) in results[0]["currents"].items():
        print(f"# chop {'high' if chop else 'low'}: reference {1e6 * up:.4f} uA up, {1e6 * down:.4f} uA down")
    for result in results:
        print(f"# input {1e6 * result['claimed']:+.2f} uA: error {1e9 * result['error']:+.2f} nA, "
              f"d high in {result['counts'][0]} and {result['counts'][1]} cycles")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
