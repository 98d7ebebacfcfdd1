"""Averaging mode of zarwatt: the charge-balancing loop half a cycle at a time, and zw_avg's windows."""

from dataclasses import dataclass

import numpy as np

PERIOD = 1e-6
IREF = 12.5e-6
AVG_FULL = 16384  # AVG of +Iref
RUN_LIMIT = 32


class AveragingError(Exception):
    pass


@dataclass
class Integrator:
    """Cint from sum to vint; vint (from VMID) moves by -q/cint for charge q into sum.

    leak: conductance that pulls vint back to VMID (finite gain and sum-node load), S.
    low, high: where the amplifier clamps vint, V from VMID; charge beyond them is lost.
    """
    cint: float
    leak: float = 0.0
    low: float = -np.inf
    high: float = np.inf

    def __post_init__(self):
        if not self.cint > 0 or self.leak < 0 or not self.low < 0 < self.high:
            raise AveragingError("integrator needs cint > 0, leak >= 0 and low < 0 < high")

    def step(self, v, current, time):
        """vint after current (into sum) flows for time."""
        v = v - current * time / self.cint - v * self.leak * time / self.cint
        return min(max(v, self.low), self.high)


@dataclass
class Reference:
    """Iref into sum with d low (up) and out of it with d high (down), for chop low and high."""
    up: tuple = (IREF, IREF)
    down: tuple = (IREF, IREF)

    def __call__(self, d, chop):
        return -self.down[chop] if d else self.up[chop]


def window_length(win):
    if win not in (0, 1, 2, 3):
        raise AveragingError(f"WIN {win} is not 0 to 3")
    return 256 << (2 * win)


def scaled(count, win):
    """AVG of a window: (2 count - N) 16384 / N."""
    return (count << (7 - 2 * win)) - AVG_FULL


@dataclass
class Window:
    average: int
    over: bool
    count: int

    @property
    def current(self):
        """AVG as a current, A."""
        return self.average / AVG_FULL * IREF


class Loop:
    """The analog loop and zw_avg cycle by cycle, from entry into averaging mode.

    Each cycle: d is set at the rising edge from the comparator's decision at the last falling
    edge (d follows the inverse of comp, comp high when vint is above VMID + threshold), chop is
    high through the second half of the window, and after a window with over one cycle holds
    Cint shorted before the next window starts with d low.
    """

    def __init__(self, integrator, reference=None, threshold=0.0):
        self.integrator = integrator
        self.reference = reference or Reference()
        self.threshold = threshold

    def run(self, current, win):
        """current: mean input current into sum for each half cycle (A), an even count.

        Returns the ended windows and, for each counted cycle, d and vint at its end.
        """
        current = np.asarray(current, dtype=float)
        if current.ndim != 1 or current.size % 2 or not np.all(np.isfinite(current)):
            raise AveragingError("input needs finite currents for whole cycles, two a cycle")
        length = window_length(win)
        half = PERIOD / 2
        v = 0.0
        d, comp = 0, 0
        cycle, count, run, last_d, overrun, hold = 0, 0, 0, 0, False, False
        windows, trace = [], []
        for k in range(current.size // 2):
            first, second = current[2 * k], current[2 * k + 1]
            if hold:
                # Cint shorted; neither counted nor compared
                v, hold, d, cycle, count, run, overrun = 0.0, False, 0, 0, 0, 0, False
                continue
            chop = int(cycle >= length // 2)
            reference = self.reference(d, chop)
            v = self.integrator.step(v, first + reference, half)
            comp = int(v > self.threshold)
            v = self.integrator.step(v, second + reference, half)
            trace.append((d, v))
            run = run + 1 if cycle and d == last_d else 1
            overrun |= run > RUN_LIMIT
            count += d
            last_d = d
            if cycle == length - 1:
                over = overrun or count in (0, length)
                windows.append(Window(scaled(count, win), over, count))
                cycle, count, run, overrun = 0, 0, 0, False
                hold = over
                d = 0 if over else 1 - comp
            else:
                cycle += 1
                d = 1 - comp
        return windows, trace


def charge_balance(trace, integrator, v_start=0.0, reference=None, chop=0):
    """Mean input over a record from its d count and vint's change: what the transistor benches compute.

    trace: (d, vint at the cycle's end) for each cycle of the record. With a reference, each cycle's
    Iref is its up or down current at chop; without, both are IREF, as AVG assumes.
    """
    if not trace:
        raise AveragingError("empty record")
    reference = reference or Reference()
    cycles = len(trace)
    into = sum(reference(d, chop) for d, _ in trace)
    v_end = trace[-1][1]
    return -(integrator.cint * (v_end - v_start) / PERIOD + into) / cycles


def half_cycle_means(function, cycles, points=8):
    """Mean of function(t) over each half cycle, by the midpoint rule at points a half cycle."""
    step = PERIOD / 2 / points
    t = (np.arange(cycles * 2 * points) + 0.5) * step
    return function(t).reshape(cycles * 2, points).mean(axis=1)


def real_power(multiplier, code, frequency, phase_deg, loop, cycles=1024, amplitude=10e-6):
    """AVG of one 1024-cycle window (WIN 1) for Ix = A sin(wt), Iy = A sin(wt + phase) through the
    multiplier model. Returns it, the ideal A^2 cos(phase)/(2 IB), and the mean of the model's own
    product over the window, which differs from the ideal by the window's part-periods; all in A."""
    w = 2 * np.pi * frequency
    phase = np.radians(phase_deg)

    def product(t):
        return multiplier.output(amplitude * np.sin(w * t), amplitude * np.sin(w * t + phase), code)

    current = half_cycle_means(product, cycles)
    windows, _ = loop.run(current, win=1)
    if len(windows) != 1:
        raise AveragingError(f"{len(windows)} windows in one window's record")
    ideal = amplitude**2 * np.cos(phase) / (2 * 10e-6)
    return windows[0].current, ideal, float(current.mean())


def overload(loop, burst=20e-6, burst_cycles=100, win=2, start_window=1):
    """Zero input with a burst of twice full scale for burst_cycles in the middle of one window.

    Returns (OVER of the burst's window, AVG of the next window as a current in A).
    """
    length = window_length(win)
    cycles = (start_window + 3) * length
    current = np.zeros(2 * cycles)
    first = start_window * length + length // 2 - burst_cycles // 2
    current[2 * first:2 * (first + burst_cycles)] = burst
    windows, _ = loop.run(current, win)
    if len(windows) < start_window + 2:
        raise AveragingError("overload record ended before the window after the burst")
    return windows[start_window].over, windows[start_window + 1].current


def burst_recovery(loop, burst=20e-6, burst_cycles=10, before=32, after=32):
    """A burst into the loop at zero input, as the block transient of the overload runs it.

    Returns the extreme of vint (V from VMID) from the burst to a cycle after it, and the whole
    cycles after the burst until vint stays within one step (Iref T / Cint) of its range before it,
    both from vint at the cycle ends.
    """
    current = np.zeros(2 * (before + burst_cycles + after))
    current[2 * before:2 * (before + burst_cycles)] = burst
    _, trace = loop.run(current, win=3)
    v = np.array([value for _, value in trace])
    normal = v[before // 2:before]
    step = IREF * PERIOD / loop.integrator.cint
    low, high = normal.min() - step, normal.max() + step
    during = v[before:before + burst_cycles + 1]
    extreme = during[np.argmax(np.abs(during))]
    outside = (v < low) | (v > high)
    for k in range(after):
        if not outside[before + burst_cycles + k:].any():
            return float(extreme), k
    raise AveragingError("vint not back within one step of its range by the end of the record")
