"""Trim DAC, comparator and the start-up search of zw_sar, over many offset draws."""

import numpy as np

BITS = 6
RESET_CODE = 0b100000
LSB = 40e-9


class CalibrationError(Exception):
    pass


class TrimDac:
    """Current that zw_trimdac adds to what leaves ocore: zero + sum of the weights of the set bits.

    zero is the current at code 0 (the fixed sink, about -31.5 LSB), weights[k] that of bit k, and
    half the half-LSB sink (negative), on only during calibration. Each may be an array over draws.
    """

    def __init__(self, zero, weights, half):
        self.zero = np.asarray(zero, dtype=float)
        self.weights = [np.asarray(weight, dtype=float) for weight in weights]
        self.half = np.asarray(half, dtype=float)
        if len(self.weights) != BITS:
            raise CalibrationError(f"the trim DAC has {BITS} weights, got {len(self.weights)}")
        for value in [self.zero, self.half, *self.weights]:
            if not np.all(np.isfinite(value)):
                raise CalibrationError("trim DAC current is not a number")

    @classmethod
    def ideal(cls):
        return cls(-31.5 * LSB, [LSB * 2**bit for bit in range(BITS)], -LSB / 2)

    def current(self, code):
        code = np.asarray(code)
        if np.any(code < 0) or np.any(code > 2**BITS - 1):
            raise CalibrationError("trim code outside 0 to 63")
        total = self.zero + 0 * code
        for bit, weight in enumerate(self.weights):
            total = total + ((code >> bit) & 1) * weight
        return total

    def lsb(self):
        """Mean step over the 64 codes."""
        return float(np.mean(sum(self.weights))) / (2**BITS - 1)


def search(offset, dac, threshold, noise=None):
    """Trim code after the start-up search, as zw_sar makes it.

    offset: current out of ocore at zero input with the DAC at code 0 taken away, A.
    threshold: current out of ocore at which comp turns high (the comparator's offset referred
    to current through the sense resistor), A. noise: optional (draws, 6) array added to the
    threshold at each decision. The code resets to 100000; each decision clears the trial bit
    when comp is high, keeps it when comp is low, and sets the next lower bit to try.
    """
    offset = np.asarray(offset, dtype=float)
    threshold = np.broadcast_to(np.asarray(threshold, dtype=float), offset.shape)
    trim = np.full(offset.shape, RESET_CODE, dtype=np.int64)
    trial = RESET_CODE
    for decision in range(BITS):
        level = threshold if noise is None else threshold + noise[..., decision]
        comp = offset + dac.current(trim) + dac.half > level
        lower = trial >> 1
        trim = np.where(comp, (trim & ~trial) | lower, trim | lower)
        trial = lower
    return trim


def calibrate(offset, dac, threshold, noise=None):
    """Codes and the residual offset in run mode (half-LSB cell off)."""
    codes = search(offset, dac, threshold, noise)
    return codes, offset + dac.current(codes)


def draws(count, seed, offset_mean, offset_sigma, threshold_mean, threshold_sigma,
          weight_sigmas, zero_sigma, dac, decision_sigma=0.0):
    """Fixed-seed draws of offset, comparator threshold, DAC weights and decision noise.

    Returns (offset, dac, threshold, noise) for calibrate(). weight_sigmas[k] is the sigma of
    weight k, zero_sigma that of the fixed sink and half cell.
    """
    if len(weight_sigmas) != BITS:
        raise CalibrationError(f"need {BITS} weight sigmas")
    generator = np.random.default_rng(seed)
    offset = offset_mean + offset_sigma * generator.standard_normal(count)
    threshold = threshold_mean + threshold_sigma * generator.standard_normal(count)
    weights = [dac.weights[bit] + weight_sigmas[bit] * generator.standard_normal(count) for bit in range(BITS)]
    zero = dac.zero + zero_sigma * generator.standard_normal(count)
    noise = decision_sigma * generator.standard_normal((count, BITS))
    return offset, TrimDac(zero, weights, dac.half), threshold, noise
