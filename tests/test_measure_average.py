import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure_average  # noqa: E402
from measure_average import MeasureError  # noqa: E402

PERIOD = 1e-6
CYCLES = 8
FIRST = 5e-6
LEVEL = 2 * (CYCLES + 1) * PERIOD
CINT = 56e-12
VMID = 1.65
VDDL = 1.8
SWITCH = 5e-9
RAMP = 1e-9
STEP = 2e-9
OFFSET_INPUTS = (0.0, 10e-6, -10e-6)
NINE = tuple(np.linspace(-10e-6, 10e-6, 9))


def loop_run(inputs, iref, ibias, extra, charge=0.0, supply=3.3, sides=((1.0, 1.0), (1.0, 1.0))):
    """Ideal inverting charge-balance loop over the deck's timeline: the columns of avgblock.txt.

    Each input holds for one level of 2 (CYCLES + 1) cycles from FIRST, stepped with a RAMP ramp
    STEP after the level's first edge; chop is high in the second half of each level. The
    reference switches SWITCH after each rising edge; d is the inverse of comp, taken at
    mid-cycle, and d high takes iref out of sum. extra(level) is a current into sum that is not
    input. sides[chop] scales iref up (d low) and down (d high) in each chop state.
    """
    stop = FIRST + len(inputs) * LEVEL + 150e-9
    cycles = int(stop / PERIOD) + 1

    def stepped(t, values):
        k = int((t - FIRST) // LEVEL) if t >= FIRST else 0
        k = min(k, len(values) - 1)
        now = values[k]
        if k == 0 or t < FIRST:
            return now
        phase = t - (FIRST + k * LEVEL)
        before = values[k - 1]
        if phase <= STEP:
            return before
        if phase >= STEP + RAMP:
            return now
        return before + (now - before) * (phase - STEP) / RAMP

    extras = [extra(level) for level in inputs]

    def applied(t):
        return stepped(t, inputs)

    def level_of_cycle(k):
        return applied(k * PERIOD + 0.5 * PERIOD)

    def chop(t):
        if t < FIRST:
            return 0.0
        phase = (t - FIRST) % LEVEL
        return VDDL if (CYCLES + 1) * PERIOD + STEP < phase or phase < STEP and t > FIRST + LEVEL / 2 else 0.0

    def signed(k, d):
        up, down = sides[int(chop(k * PERIOD + 0.5 * PERIOD) > 0)]
        return iref * (up if d == 0 else -down)

    # d in each cycle from vint at the previous mid-cycle
    d_of_cycle = []
    q = charge
    d = 1
    for k in range(cycles):
        d_of_cycle.append(d)
        level = level_of_cycle(k)
        leak = stepped(k * PERIOD + 0.5 * PERIOD, extras)
        q_mid = q + (level + leak + signed(k, d)) * PERIOD / 2
        d = 0 if VMID - q_mid / CINT > VMID else 1
        q += (level + leak + signed(k, d_of_cycle[-1])) * PERIOD

    grid = []
    for k in range(cycles):
        base = k * PERIOD
        grid += [base, base + STEP, base + STEP + RAMP, base + SWITCH, base + SWITCH + RAMP]
        grid += list(base + np.linspace(0.05, 0.95, 19) * PERIOD)
    time = np.array(sorted(t for t in set(grid) if t <= stop))

    def reference(t):
        k = int(t // PERIOD)
        now = signed(k, d_of_cycle[k])
        before = signed(k - 1, d_of_cycle[k - 1]) if k > 0 else now
        phase = t - k * PERIOD
        if phase <= SWITCH:
            return before
        if phase >= SWITCH + RAMP:
            return now
        return before + (now - before) * (phase - SWITCH) / RAMP

    source = np.array([applied(t) for t in time])
    steer = np.array([applied(t) + stepped(t, extras) for t in time])
    reference_current = np.array([reference(t) for t in time])
    current = steer + reference_current
    charge_in = charge + np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    d_column = np.array([VDDL * d_of_cycle[int(t // PERIOD)] if t % PERIOD > SWITCH else
                         VDDL * d_of_cycle[max(int(t // PERIOD) - 1, 0)] for t in time])
    return {
        "time": time,
        "vint": VMID - charge_in / CINT,
        "vsum": np.full(time.size, VMID),
        "d": d_column,
        "chop": np.array([chop(t) for t in time]),
        "vdda_read": np.full(time.size, supply),
        "iin": source,
        "ibias": np.full(time.size, ibias),
        "isteer": steer,
        "iref": reference_current,
    }


def write_case(folder, inputs=OFFSET_INPUTS, gain=1.0, extra=lambda level: 0.0, ibias=10e-6, charge=0.0,
               change=None, sides=((1.0, 1.0), (1.0, 1.0))):
    """Writes avgblock_values.txt, avgblock_records.txt and avgblock.txt; change edits the table."""
    folder = Path(folder)
    table = loop_run(inputs, 1.25 * ibias * gain, ibias, extra, charge, sides=sides)
    if change:
        change(table)
    names = list(table)
    rows = [" ".join(names)]
    rows += [" ".join(f"{table[name][i]:.12e}" for name in names) for i in range(table["time"].size)]
    (folder / "avgblock.txt").write_text("\n".join(rows) + "\n")
    lines = ["record input edge chop"]
    for k, level in enumerate(inputs):
        edge_a = FIRST + k * LEVEL + PERIOD
        lines.append(f"{2 * k} {level:g} {edge_a:.6e} 0")
        lines.append(f"{2 * k + 1} {level:g} {edge_a + (CYCLES + 1) * PERIOD:.6e} 1")
    (folder / "avgblock_records.txt").write_text("\n".join(lines) + "\n")
    (folder / "avgblock_values.txt").write_text(
        f"vdd_corner = 3.3\nrecord_cycles = {CYCLES}\nperiod = {PERIOD}\n")
    return folder


def test_known_average_with_charge_on_cint(tmp_path):
    # 3.3 uA is no multiple of Iref/8, so the charge left on Cint carries part of the answer
    write_case(tmp_path, inputs=(3.3e-6,), charge=0.2e-12)
    table = measure_average.load_record(tmp_path / "avgblock.txt")
    edge = measure_average.load_records(tmp_path / "avgblock_records.txt")[0][2]
    delay = measure_average.switching_delay(table, edge, 2 * CYCLES, PERIOD)
    record = measure_average.record_average(table, edge, CYCLES, PERIOD, delay, 12.5e-6, 12.5e-6)
    assert record["average"] == pytest.approx(3.3e-6, abs=1e-12)
    assert record["seen"] == pytest.approx(3.3e-6, abs=1e-12)
    assert record["cint"] == pytest.approx(CINT, rel=1e-6)
    assert record["delay"] == pytest.approx(SWITCH + RAMP / 2, abs=1e-11)
    count_only = 12.5e-6 * (2 * record["count"] - CYCLES) / CYCLES
    assert abs(count_only - 3.3e-6) > 100e-9


def test_ideal_loop_has_no_offset_or_gain_error(tmp_path):
    figures = measure_average.figures(measure_average.measure(write_case(tmp_path)))
    assert figures["offset_na"] == pytest.approx(0, abs=1e-3)
    assert figures["gain_error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["cint_pf"] == pytest.approx(56, rel=1e-6)
    assert "linearity_pct" not in figures


@pytest.mark.parametrize("leak", [30e-9, -30e-9])
def test_offset_keeps_its_sign(tmp_path, leak):
    figures = measure_average.figures(measure_average.measure(write_case(tmp_path, extra=lambda level: leak)))
    assert figures["offset_na"] == pytest.approx(1e9 * leak, abs=1e-3)
    assert figures["offset_abs_na"] == pytest.approx(abs(1e9 * leak), abs=1e-3)


@pytest.mark.parametrize("gain, expected", [(1.01, 1 / 1.01 - 1), (0.98, 1 / 0.98 - 1)])
def test_gain_against_ibias(tmp_path, gain, expected):
    # Iref 1 % above 1.25 IBIAS reads 1 % low; IBIAS itself off nominal changes nothing
    figures = measure_average.figures(measure_average.measure(write_case(tmp_path, gain=gain, ibias=10.005e-6)))
    assert figures["gain_error_pct"] == pytest.approx(100 * expected, rel=1e-4)
    assert figures["offset_na"] == pytest.approx(0, abs=1e-3)


def test_reference_asymmetry_cancelled_by_chop(tmp_path):
    # up 1 % strong and down 1 % weak with chop low, the reverse with chop high: a long window
    # reads no offset, although the two records' counts need not match
    sides = ((1.01, 0.99), (0.99, 1.01))
    results = measure_average.measure(write_case(tmp_path, sides=sides))
    figures = measure_average.figures(results)
    assert figures["offset_na"] == pytest.approx(0, abs=1e-3)
    # the unequal ramps move the reference's zero crossing by picoseconds
    assert figures["gain_error_pct"] == pytest.approx(0, abs=1e-4)
    up, down = results[0]["currents"][0]
    assert up == pytest.approx(1.01 * 12.5e-6, rel=1e-9) and down == pytest.approx(0.99 * 12.5e-6, rel=1e-9)


@pytest.mark.parametrize("up, sign", [(1.02, 1), (0.98, -1)])
def test_reference_asymmetry_left_by_chop(tmp_path, up, sign):
    # up 2 % off in both chop states: d high in up / (up + down) of a long window at zero input,
    # so the average reads Iref (up - down) / (up + down), +124 nA or -126 nA
    sides = ((up, 1.0), (up, 1.0))
    figures = measure_average.figures(measure_average.measure(write_case(tmp_path, sides=sides)))
    expected = 12.5e-6 * (up - 1.0) / (up + 1.0)
    assert figures["offset_na"] == pytest.approx(1e9 * expected, rel=1e-6)
    assert sign * figures["offset_na"] > 100


@pytest.mark.parametrize("worst", [0, 8])
def test_linearity_finds_the_worst_input_at_either_end(tmp_path, worst):
    bow = {NINE[worst]: 40e-9}
    figures = measure_average.figures(measure_average.measure(
        write_case(tmp_path, inputs=NINE, extra=lambda level: bow.get(level, 0.0))))
    applied = np.array(NINE)
    average = applied + np.array([bow.get(level, 0.0) for level in NINE])
    residual = average - np.polyval(np.polyfit(applied, average, 1), applied)
    assert figures["linearity_pct"] == pytest.approx(100 * np.max(np.abs(residual)) / 10e-6, rel=1e-6)
    assert figures["linearity_pct"] > 0.2


def test_swapped_d_fails(tmp_path):
    def swap(table):
        table["d"] = VDDL - table["d"]
    with pytest.raises(MeasureError, match="wrong sense|wrong way"):
        measure_average.measure(write_case(tmp_path, change=swap))


def test_input_not_as_claimed_fails(tmp_path):
    def low(table):
        table["iin"] = np.where(np.abs(table["iin"] - 10e-6) < 1e-12, table["iin"] * 0.99, table["iin"])
    with pytest.raises(MeasureError, match="input read back"):
        measure_average.measure(write_case(tmp_path, change=low))


def test_ibias_not_nominal_fails(tmp_path):
    with pytest.raises(MeasureError, match="IBIAS"):
        measure_average.measure(write_case(tmp_path, ibias=10.5e-6))


def test_supply_not_the_corner_fails(tmp_path):
    folder = write_case(tmp_path)
    with pytest.raises(MeasureError, match="corner"):
        measure_average.measure(folder, supply=3.0)


def test_chop_not_high_in_second_record_fails(tmp_path):
    def stuck(table):
        table["chop"] = np.zeros_like(table["chop"])
    with pytest.raises(MeasureError, match="chop"):
        measure_average.measure(write_case(tmp_path, change=stuck))


def test_missing_column_fails(tmp_path):
    folder = write_case(tmp_path)
    text = (folder / "avgblock.txt").read_text().splitlines()
    kept = [" ".join(word for i, word in enumerate(line.split()) if i != 7) for line in text]
    (folder / "avgblock.txt").write_text("\n".join(kept) + "\n")
    with pytest.raises(MeasureError, match="missing column ibias"):
        measure_average.measure(folder)


def test_missing_record_and_garbled_value_fail(tmp_path):
    folder = write_case(tmp_path)
    (folder / "avgblock_records.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        measure_average.measure(folder)
    folder = write_case(tmp_path)
    (folder / "avgblock.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        measure_average.measure(folder)
    folder = write_case(tmp_path)
    text = (folder / "avgblock.txt").read_text().replace("e-06", "e-0x", 1)
    (folder / "avgblock.txt").write_text(text)
    with pytest.raises(MeasureError, match="not a number"):
        measure_average.measure(folder)
    assert measure_average.main(["measure_average.py", str(folder)]) == 1


def test_wrong_set_of_inputs_fails(tmp_path):
    with pytest.raises(MeasureError, match="inputs"):
        measure_average.figures(measure_average.measure(write_case(tmp_path, inputs=(0.0, 10e-6, -5e-6))))
    with pytest.raises(MeasureError, match="inputs"):
        measure_average.figures(measure_average.measure(write_case(tmp_path, inputs=(0.0, 10e-6))))


def test_main_prints_the_figures(tmp_path, capsys):
    assert measure_average.main(["measure_average.py", str(write_case(tmp_path))]) == 0
    printed = capsys.readouterr().out
    assert "offset_abs_na = " in printed and "gain_error_abs_pct = " in printed
