"""Error model of the zarwatt multiplier: input stage, four loops, subtractor, offset and noise."""

import math

import numpy as np
from scipy.interpolate import CubicSpline

IB = 10e-6
FS = 10e-6
LOOPS = ("1a", "1b", "2a", "2b")

# Injected current of each loop against (Ix, Iy): squarer 1 gets +-(Ix+Iy), squarer 2 +-(Ix-Iy)
IDEAL_INJECTION = {"1a": (1, 1), "1b": (-1, -1), "2a": (1, -1), "2b": (-1, 1)}


class ModelError(Exception):
    pass


def square_law_loop(current, bias=IB, dk=0.0):
    """IP + IN - 2 IB of one loop fed IP - IN = current, both signal devices in saturation.

    Kp = K (1 + dk) and Kn = K (1 - dk), so the loop holds
    sqrt(IB/Kp) + sqrt(IB/Kn) = sqrt(IP/Kp) + sqrt(IN/Kn)
    ("Design of a high-linear, high-precision analog multiplier, free from body effect",
    Section 3.2, Eq. 19). Solved exactly for sqrt(IN); with dk = 0 it gives current^2/(8 IB).
    """
    current = np.asarray(current, dtype=float)
    p = 1 / math.sqrt(1 + dk)
    n = 1 / math.sqrt(1 - dk)
    c = (p + n) * math.sqrt(bias)
    head = c * c - p * p * current
    discriminant = c * c * n * n - (n * n - p * p) * head
    if np.any(head < 0) or np.any(discriminant < 0):
        raise ModelError("injected current beyond the loop's range")
    root_n = head / (c * n + np.sqrt(discriminant))
    i_n = root_n**2
    i_p = i_n + current
    if np.any(i_p < 0):
        raise ModelError("injected current beyond the loop's range")
    return i_p + i_n - 2 * bias


class Loop:
    """One loop as ocore sees it: output current against injected current, through the loop's
    M12 and folded M10 copies and its side of the subtractor (squarer 2 with a minus sign).

    The curve is the simulated one, approach to cut-off included, interpolated by a cubic spline.
    terms() splits it the way Section 3 of the paper does.
    """

    def __init__(self, current, output):
        current = np.asarray(current, dtype=float)
        output = np.asarray(output, dtype=float)
        if current.ndim != 1 or current.shape != output.shape or current.size < 9:
            raise ModelError("a loop needs at least 9 points of current and output")
        if not (np.all(np.isfinite(current)) and np.all(np.isfinite(output))):
            raise ModelError("loop curve holds nan or inf")
        if np.any(np.diff(current) <= 0):
            raise ModelError("loop current is not strictly increasing")
        if not np.allclose(current, -current[::-1], atol=1e-12):
            raise ModelError("loop current is not symmetric about zero")
        self.current = current
        self.output = output
        self.curve = CubicSpline(current, output)
        self.reach = current[-1]

    def __call__(self, current):
        current = np.asarray(current, dtype=float)
        # A few percent past the sweep is extrapolated from the end cubic
        if np.any(np.abs(current) > 1.05 * self.reach):
            raise ModelError(f"injected current beyond the loop's sweep of {self.reach * 1e6:g} uA")
        return self.curve(current)

    def terms(self, reach=2 * FS):
        """Pedestal, square-law gain, dk, copy imbalance, and the cut-off term at +-reach.

        Even part: pedestal + gain*u^2/(8 IB) + cut-off term (u^4 and u^6 of a fit).
        Odd part, from Eq. 20 expanded to first order in dk:
        gain*(dk*(u/2 - u^3/(32 IB^2)) + imbalance*u/2), where imbalance is the relative gain
        difference of the folded M10 copy and the M12 copy. The approach to cut-off also has an
        odd part, which the fit counts into dk. Squarer 2's loops have a negative gain.
        """
        u = self.current[self.current >= 0]
        plus, minus = self.curve(u), self.curve(-u)
        even, odd = (plus + minus) / 2, (plus - minus) / 2
        x = u / IB

        a = np.linalg.lstsq(np.column_stack([x**0, x**2, x**4, x**6]), even, rcond=None)[0]
        b = np.linalg.lstsq(np.column_stack([x, x**3, x**5]), odd, rcond=None)[0]
        gain = a[1] * 8 / IB
        dk = -32 * b[1] / IB / gain
        imbalance = 2 * b[0] / IB / gain - dk
        edge = reach / IB
        cutoff = a[2] * edge**4 + a[3] * edge**6
        return {"pedestal": a[0], "gain": gain, "dk": dk, "imbalance": imbalance, "cutoff": cutoff}


class InputStage:
    """Injected currents of zw_input: i = e + gx Ix + gy Iy + cx Ix^2 + cy Iy^2 for each loop.

    gx and gy are the copy gains 1 + dx and 1 + dy of Section 3.1 (Eqs. 11-12) with the signs of
    IDEAL_INJECTION; e is a loop's DC error, and cx, cy the change of a copy's gain with its level.
    """

    TERMS = ("error", "gain_x", "gain_y", "curve_x", "curve_y")

    def __init__(self, coefficients):
        self.coefficients = {}
        for loop in LOOPS:
            if loop not in coefficients:
                raise ModelError(f"input stage has no coefficients for loop {loop}")
            values = np.asarray(coefficients[loop], dtype=float)
            if values.shape != (5,) or not np.all(np.isfinite(values)):
                raise ModelError(f"input stage coefficients of loop {loop} are not five numbers")
            self.coefficients[loop] = values

    @classmethod
    def ideal(cls):
        return cls({loop: (0, sx, sy, 0, 0) for loop, (sx, sy) in IDEAL_INJECTION.items()})

    @classmethod
    def fit(cls, ix, iy, injected):
        """Least-squares coefficients from a grid; injected maps each loop to its currents.
        Returns the stage and the worst fit residual in A."""
        ix, iy = np.asarray(ix, dtype=float), np.asarray(iy, dtype=float)
        basis = np.column_stack([np.ones_like(ix), ix, iy, ix**2 / FS, iy**2 / FS])
        coefficients, worst = {}, 0.0
        for loop in LOOPS:
            values = np.linalg.lstsq(basis, injected[loop], rcond=None)[0]
            worst = max(worst, np.abs(basis @ values - injected[loop]).max())
            coefficients[loop] = values
        return cls(coefficients), worst

    def __call__(self, ix, iy):
        ix, iy = np.asarray(ix, dtype=float), np.asarray(iy, dtype=float)
        return {loop: e + gx * ix + gy * iy + (cx * ix**2 + cy * iy**2) / FS
                for loop, (e, gx, gy, cx, cy) in self.coefficients.items()}

    def mismatch(self):
        """dx, dy of each loop against its ideal copy gain of +-1."""
        return {loop: (values[1] / IDEAL_INJECTION[loop][0] - 1, values[2] / IDEAL_INJECTION[loop][1] - 1)
                for loop, values in self.coefficients.items()}


class Core:
    """Both squarers and the subtractor: ocore = zero + sum over loops of (loop(i) - loop(0)).

    zero is the simulated ocore current with nothing injected, the core's own offset. Each loop
    curve carries its side of the subtractor, so 2(S1 - S2) needs no further gain here.
    """

    def __init__(self, loops, zero):
        missing = [name for name in LOOPS if name not in loops]
        if missing:
            raise ModelError(f"core has no loop {' '.join(missing)}")
        if not math.isfinite(zero):
            raise ModelError("core offset is not a number")
        self.loops = dict(loops)
        self.zero = zero

    def __call__(self, injected):
        return self.zero + sum(self.loops[name](injected[name]) - self.loops[name](0.0) for name in LOOPS)


class SquareLawLoop:
    """A loop reduced to its pedestal, square law and odd terms: the curve with the cut-off term taken out."""

    def __init__(self, loop):
        self.terms = loop.terms()

    def __call__(self, current):
        t = self.terms
        u = np.asarray(current, dtype=float)
        return t["pedestal"] + t["gain"] * (u**2 / (8 * IB) + t["dk"] * (u / 2 - u**3 / (32 * IB**2)) + t["imbalance"] * u / 2)


class Multiplier:
    """Input stage into the core, plus the trim DAC at ocore (run mode, half-LSB cell off)."""

    def __init__(self, input_stage, core, dac):
        self.input_stage = input_stage
        self.core = core
        self.dac = dac

    def core_current(self, ix, iy):
        return self.core(self.input_stage(ix, iy))

    def output(self, ix, iy, code):
        return self.core_current(ix, iy) + self.dac.current(code)

    def trim_code(self, reset_code=32):
        """The code that the DC benches take: offset read at the reset code, rounded to LSBs."""
        offset = float(self.output(0.0, 0.0, reset_code))
        return int(min(63, max(0, reset_code - math.floor(offset / self.dac.lsb() + 0.5))))

    def variant(self, loop_kind):
        """The same multiplier with each loop reduced to loop_kind(loop), for example SquareLawLoop."""
        loops = {name: loop_kind(loop) for name, loop in self.core.loops.items()}
        return Multiplier(self.input_stage, Core(loops, self.core.zero), self.dac)


def harmonics(function, ix, amplitude, count=9, points=256):
    """Amplitudes of the fundamental and the next count-1 harmonics of function(ix, iy)
    with iy = amplitude*sin(wt), from one period of points samples."""
    phase = 2 * np.pi * np.arange(points) / points
    output = np.asarray(function(ix, amplitude * np.sin(phase)), dtype=float)
    if output.shape != (points,) or not np.all(np.isfinite(output)):
        raise ModelError("output over the period is not a finite sequence")
    spectrum = np.abs(np.fft.rfft(output)) * 2 / points
    return spectrum[1:count + 1]


def thd(amplitudes):
    """Total harmonic distortion of the amplitudes from harmonics(), as a fraction."""
    if amplitudes[0] <= 0:
        raise ModelError("no fundamental")
    return math.sqrt(float(np.sum(amplitudes[1:] ** 2))) / amplitudes[0]


class NoiseDensity:
    """Output current noise density S(f) = white + flicker/f, A^2/Hz, fitted to a .noise run."""

    def __init__(self, white, flicker):
        if not (white >= 0 and flicker >= 0 and math.isfinite(white) and math.isfinite(flicker)):
            raise ModelError("noise density terms must be finite and not negative")
        self.white = white
        self.flicker = flicker

    @classmethod
    def fit(cls, frequency, density):
        """Least squares on the relative error, so every decade counts alike.
        Returns the density and its worst relative error."""
        frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
        if frequency.size < 3 or np.any(frequency <= 0) or np.any(density <= 0):
            raise ModelError("noise density needs positive frequencies and densities")
        basis = np.column_stack([1 / density, 1 / (frequency * density)])
        white, flicker = np.linalg.lstsq(basis, np.ones_like(density), rcond=None)[0]
        fitted = cls(max(white, 0.0), max(flicker, 0.0))
        return fitted, float(np.abs(fitted(frequency) / density - 1).max())

    def __call__(self, frequency):
        return self.white + self.flicker / np.asarray(frequency, dtype=float)

    def integrated(self, low, high):
        """rms current from low to high, A."""
        return math.sqrt(self.white * (high - low) + self.flicker * math.log(high / low))

    def through_pole(self, low, pole):
        """rms current from low upwards through a single pole at pole, A."""
        white = self.white * pole * (math.pi / 2 - math.atan(low / pole))
        flicker = self.flicker * 0.5 * math.log(1 + (pole / low) ** 2)
        return math.sqrt(white + flicker)
