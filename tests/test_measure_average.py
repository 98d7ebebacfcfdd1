import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure_average  # noqa: E402
from measure_average import MeasureError  # noqa: E402

PERIOD = 1e-6
CYCLES = 8
CINT = 56e-12
VMID = 1.65
VDDL = 1.8
SWITCH = 5e-9
RAMP = 1e-9
OFFSET_INPUTS = (0.0, 10e-6, -10e-6)
NINE = tuple(np.linspace(-10e-6, 10e-6, 9))


def loop_record(level, iref, ibias, extra=0.0, charge=0.0, supply=3.3):
    """Ideal inverting charge-balance loop: columns of one record as avgblock.sp writes them.

    The reference switches SWITCH after each rising edge; d is the inverse of comp, taken at
    mid-cycle, and d high takes iref out of sum. extra is a current into sum that is not input.
    """
    edge_a = 7 * PERIOD
    edge_b = (9 + CYCLES) * PERIOD
    stop = (9 + 2 * CYCLES) * PERIOD + 150e-9
    chop_edge = edge_a + CYCLES * PERIOD + 2e-9
    grid = []
    for k in range(int(stop / PERIOD) + 1):
        base = k * PERIOD
        grid += [base, base + SWITCH, base + SWITCH + RAMP]
        grid += list(base + np.linspace(0.05, 0.95, 19) * PERIOD)
    time = np.array([t for t in grid if t <= stop])

    # d in each cycle from vint at the previous mid-cycle
    d_of_cycle = []
    q = charge
    d = 1
    for k in range(int(stop / PERIOD) + 1):
        d_of_cycle.append(d)
        # charge in the first half cycle decides the next d
        q_mid = q + (level + extra + iref * (1 - 2 * d)) * PERIOD / 2
        vint_mid = VMID - q_mid / CINT
        d = 0 if vint_mid > VMID else 1
        q += (level + extra + iref * (1 - 2 * d_of_cycle[-1])) * PERIOD

    def reference(t):
        k = int(t // PERIOD)
        now = iref * (1 - 2 * d_of_cycle[k])
        before = iref * (1 - 2 * d_of_cycle[k - 1]) if k > 0 else now
        phase = t - k * PERIOD
        if phase <= SWITCH:
            return before
        if phase >= SWITCH + RAMP:
            return now
        return before + (now - before) * (phase - SWITCH) / RAMP

    reference_current = np.array([reference(t) for t in time])
    current = level + extra + reference_current
    charge_in = charge + np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    d_column = np.array([VDDL * d_of_cycle[int(t // PERIOD)] if t % PERIOD > SWITCH else
                         VDDL * d_of_cycle[max(int(t // PERIOD) - 1, 0)] for t in time])
    return {
        "time": time,
        "vint": VMID - charge_in / CINT,
        "vsum": np.full(time.size, VMID),
        "d": d_column,
        "chop": np.where(time > chop_edge, VDDL, 0.0),
        "vdda_read": np.full(time.size, supply),
        "iin": np.full(time.size, level),
        "ibias": np.full(time.size, ibias),
        "isteer": np.full(time.size, level + extra),
        "iref": reference_current,
    }, edge_a, edge_b


def write_case(folder, inputs=OFFSET_INPUTS, gain=1.0, extra=lambda level: 0.0, ibias=10e-6, charge=0.0,
               change=None):
    """Writes avgblock_values.txt, avgblock_inputs.txt and one table a record; change edits a table."""
    folder = Path(folder)
    lines = ["record input"]
    for number, level in enumerate(inputs):
        table, edge_a, edge_b = loop_record(level, 1.25 * ibias * gain, ibias, extra(level), charge)
        if change:
            change(number, table)
        names = list(table)
        rows = [" ".join(names)]
        rows += [" ".join(f"{table[name][i]:.12e}" for name in names) for i in range(table["time"].size)]
        (folder / f"avgblock_{number}.txt").write_text("\n".join(rows) + "\n")
        lines.append(f"{number} {level:g}")
    (folder / "avgblock_inputs.txt").write_text("\n".join(lines) + "\n")
    (folder / "avgblock_values.txt").write_text(
        f"vdd_corner = 3.3\nrecord_cycles = {CYCLES}\nperiod = {PERIOD}\nedge_a = {edge_a}\nedge_b = {edge_b}\n")
    return folder


def test_known_average_with_charge_on_cint(tmp_path):
    # 3.3 uA is no multiple of Iref/8, so the charge left on Cint carries part of the answer
    write_case(tmp_path, inputs=(3.3e-6,), charge=0.2e-12)
    values = measure_average.load_values(tmp_path / "avgblock_values.txt")
    table = measure_average.load_record(tmp_path / "avgblock_0.txt")
    record = measure_average.record_average(table, values["edge_a"], CYCLES, PERIOD)
    assert record["average"] == pytest.approx(3.3e-6, abs=1e-12)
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
    # Iref 1 % above 1.25 IBIAS reads about 1 % low; the charge left on Cint over only eight cycles
    # is not scaled by the count, hence the loose match. IBIAS itself off nominal changes nothing.
    figures = measure_average.figures(measure_average.measure(write_case(tmp_path, gain=gain, ibias=10.005e-6)))
    assert figures["gain_error_pct"] == pytest.approx(100 * expected, rel=0.15)
    assert figures["offset_na"] == pytest.approx(0, abs=1e-3)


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
    def swap(number, table):
        table["d"] = VDDL - table["d"]
    with pytest.raises(MeasureError, match="wrong sense"):
        measure_average.measure(write_case(tmp_path, change=swap))


def test_input_not_as_claimed_fails(tmp_path):
    def low(number, table):
        if number == 1:
            table["iin"] = table["iin"] * 0.99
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
    def stuck(number, table):
        table["chop"] = np.zeros_like(table["chop"])
    with pytest.raises(MeasureError, match="chop"):
        measure_average.measure(write_case(tmp_path, change=stuck))


def test_missing_column_fails(tmp_path):
    folder = write_case(tmp_path)
    text = (folder / "avgblock_2.txt").read_text().splitlines()
    kept = [" ".join(word for i, word in enumerate(line.split()) if i != 7) for line in text]
    (folder / "avgblock_2.txt").write_text("\n".join(kept) + "\n")
    with pytest.raises(MeasureError, match="no column ibias"):
        measure_average.measure(folder)


def test_missing_record_and_garbled_value_fail(tmp_path):
    folder = write_case(tmp_path)
    (folder / "avgblock_1.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        measure_average.measure(folder)
    folder = write_case(tmp_path)
    text = (folder / "avgblock_0.txt").read_text().replace("e-06", "e-0x", 1)
    (folder / "avgblock_0.txt").write_text(text)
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
