"""Figures of the averaging integrator's benches, from the tables that their decks write into $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, increasing, load, load_values, loop_margin, report, time_mean

FS = 10e-6
IREF = 12.5e-6
SUPPLY_TOLERANCE = 1e-3
INPUT_TOLERANCE = 0.01 * FS
ZERO_CURRENT = 0.5e-6
FULL_CURRENT_TOLERANCE = 0.1
BURST = 2 * FS
BURST_TOLERANCE = 0.02
CYCLE = 1e-6


def check_supply(values, name):
    """The deck's read-back VDDA against the corner's, from SIGNOFF_VDD."""
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    if abs(values["vdda"] - float(text)) > SUPPLY_TOLERANCE:
        raise MeasureError(f"{name}: vdda {values['vdda']:.4g} V is not the corner's {float(text):.4g} V")


# Loop gain

def stability(folder):
    """loop_0.txt, loop_1.txt, loop_2.txt: columns frequency (Hz), tre and tim, the
    return ratio of the integrator's loop.

    avgstability_values.txt: vdda (V), and for each record N ix_N, iy_N (A, the
    input pins' ammeters) and icint_N (A, the DC current through Cint's path).
    Record 0 is zero input; records 1 and 2 are full scale with the reference
    adding, one each way through Cint, so Ix and Iy at +-10 uA and the current
    through Cint at 22.5 uA within 10 %. phase_margin_deg, worst_record and
    unity_gain_mhz are those of the worst record; unity_gain_zero_mhz is that of
    record 0.
    """
    names = ["vdda"] + [f"{what}_{n}" for n in range(3) for what in ("ix", "iy", "icint")]
    values = load_values(folder / "avgstability_values.txt", names)
    check_supply(values, "avgstability_values.txt")

    if max(abs(values["ix_0"]), abs(values["iy_0"])) > INPUT_TOLERANCE:
        raise MeasureError("record 0: the inputs are not at zero")
    if abs(values["icint_0"]) > ZERO_CURRENT:
        raise MeasureError(f"record 0: {values['icint_0'] * 1e6:.3g} uA through Cint at zero input")
    for n in (1, 2):
        for what in ("ix", "iy"):
            if abs(abs(values[f"{what}_{n}"]) - FS) > INPUT_TOLERANCE:
                raise MeasureError(f"record {n}: {what} is not within 1 % of +-10 uA")
        if abs(abs(values[f"icint_{n}"]) / (FS + IREF) - 1) > FULL_CURRENT_TOLERANCE:
            raise MeasureError(f"record {n}: {values[f'icint_{n}'] * 1e6:.3g} uA through Cint, not 22.5 uA")
    if values["icint_1"] * values["icint_2"] >= 0:
        raise MeasureError("records 1 and 2 do not carry Cint's current both ways")

    records = []
    for n in range(3):
        name = f"loop_{n}.txt"
        table = load(folder / name, ("frequency", "tre", "tim"))
        crossover, margin, _ = loop_margin(table["frequency"], table["tre"] + 1j * table["tim"], name)
        records.append((margin, n, crossover))
    margin, worst, crossover = min(records)
    return {"phase_margin_deg": margin, "worst_record": worst, "unity_gain_mhz": crossover / 1e6,
            "unity_gain_zero_mhz": records[0][2] / 1e6}


# Overload

def sample(time, value, instants, name):
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError(f"{name}: sampling instants outside the record")
    return np.interp(instants, time, value)


def overload(folder):
    """swing.txt: columns time (s), vint, sum, vmid (V) and icore (A, the core feed's
    ammeter into the sum node).

    swing_values.txt: vdda (V); balance_start, burst_start, burst_stop and
    record_stop (s), on clock cycle boundaries. Before burst_start the loop runs
    at zero input. icore, as a mean over each clock cycle, must be 20 uA within
    2 % from burst_start to burst_stop and zero within 0.5 uA outside. The normal
    range is the span of vint - vmid from balance_start to burst_start, and one
    step the median change of vint from one cycle boundary to the next there
    (Iref T / Cint at zero input, whichever way d goes).

    Figures: overload_clamp_mv, the extreme of vint - vmid from burst_start to a
    cycle after burst_stop; overload_sum_mv, the largest |sum - vmid| from
    burst_start on; overload_recovery_cycles, whole cycles after burst_stop until
    vint - vmid stays within one step of the normal range to the end; step_mv and
    the range's ends.
    """
    table = load(folder / "swing.txt", ("time", "vint", "sum", "vmid", "icore"))
    names = ("vdda", "balance_start", "burst_start", "burst_stop", "record_stop")
    values = load_values(folder / "swing_values.txt", names)
    check_supply(values, "swing_values.txt")
    time = increasing(table["time"], "swing.txt time")
    balance_start, burst_start, burst_stop, record_stop = (values[name] for name in names[1:])
    if not time[0] <= balance_start < burst_start < burst_stop < record_stop <= time[-1] + 1e-12:
        raise MeasureError("swing_values.txt: instants out of order or outside the record")
    cycles = [(burst_start - balance_start) / CYCLE, (burst_stop - burst_start) / CYCLE,
              (record_stop - burst_stop) / CYCLE]
    if any(abs(count - round(count)) > 1e-6 or round(count) < 2 for count in cycles):
        raise MeasureError("swing_values.txt: windows are not whole numbers of at least 2 cycles")

    # Cycle means: the sum node's moves at each reference edge charge ocore through the gate
    starts = balance_start + CYCLE * np.arange(round(sum(cycles)))
    means = np.array([time_mean(time, table["icore"], start, start + CYCLE) for start in starts])
    inside = (starts >= burst_start - 1e-12) & (starts < burst_stop - 1e-12)
    if np.any(np.abs(means[inside] / BURST - 1) > BURST_TOLERANCE):
        raise MeasureError("swing.txt: icore is not 20 uA within 2 % in every cycle of the burst")
    if np.any(np.abs(means[~inside]) > ZERO_CURRENT):
        raise MeasureError("swing.txt: icore is not zero within 0.5 uA in every cycle outside the burst")

    vint = table["vint"] - table["vmid"]
    balanced = (time >= balance_start) & (time <= burst_start)
    low, high = vint[balanced].min(), vint[balanced].max()
    # d changes at the clock's rise, so the charge between two rises is one whole step
    instants = balance_start + CYCLE * np.arange(round(cycles[0]) + 1)
    levels = sample(time, vint, instants, "swing.txt")
    if levels.size < 3:
        raise MeasureError("swing.txt: fewer than 3 cycles to measure a step")
    step = np.median(np.abs(np.diff(levels)))
    if step <= 0:
        raise MeasureError("swing.txt: vint does not move at zero input")

    # the edge that ends the burst takes vint further for a moment
    during = (time >= burst_start) & (time <= burst_stop + CYCLE)
    extreme = vint[during][np.argmax(np.abs(vint[during]))]
    excursion = np.max(np.abs(table["sum"] - table["vmid"])[time >= burst_start])

    after = round(cycles[2])
    outside_band = (vint < low - step) | (vint > high + step)
    recovery = None
    for k in range(after):
        start = burst_stop + k * CYCLE
        if not np.any(outside_band[(time >= start) & (time <= record_stop)]):
            recovery = k
            break
    if recovery is None or recovery > after - 3:
        raise MeasureError("swing.txt: vint not back within one step for 3 cycles before the record ends")
    return {"overload_clamp_mv": extreme * 1e3, "overload_sum_mv": excursion * 1e3,
            "overload_recovery_cycles": recovery, "step_mv": step * 1e3,
            "normal_low_mv": low * 1e3, "normal_high_mv": high * 1e3}


BENCHES = {
    "stability": stability,
    "overload": overload,
}


def main(argv):
    bench = argv[1] if len(argv) == 2 else ""
    try:
        if bench not in BENCHES:
            raise MeasureError(f"usage: measure_integrator.py {'|'.join(BENCHES)}")
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        figures = BENCHES[bench](Path(folder))
    # Any failure must fail the check, never leave a figure out
    except Exception as error:
        message = " ".join(str(error).split())
        print(f"measure_integrator.py {bench}: {type(error).__name__}: {message}", file=sys.stderr)
        return 1
    return report(figures, f"measure_integrator.py {bench}")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
