"""Output codes of the converter from its thermometer and coarse outputs."""

import numpy as np

TAPS = 64
FINE_STEP = 32          # codes a coarse unit moves the window
CODE_MAX = 127
SPAN_LOW_V = 0.6
LSB_V = 0.4 / 128


def digitize(voltages, vdd):
    """Logic levels of sampled outputs: 1 above vdd/2, else 0.

    Raises ValueError on an empty array, a non-finite sample or a level outside -0.1 V .. vdd + 0.1 V,
    which a settled CMOS output never reaches.
    """
    v = np.asarray(voltages, dtype=float)
    if v.size == 0:
        raise ValueError("no samples")
    if not np.all(np.isfinite(v)):
        raise ValueError("non-finite sample")
    if np.any(v < -0.1) or np.any(v > vdd + 0.1):
        raise ValueError("sample outside the supply range")
    return (v > vdd / 2).astype(int)


def fine_count(th):
    """Fine count 0..64 of one thermometer word th[0] = th1 .. th[63] = th64.

    Bubble correction by a 3-input majority with virtual ends th0 = 1 and th65 = 0, then a count of ones,
    so a single flipped bit inside the run of ones or zeros does not move the result.
    """
    bits = np.asarray(th)
    if bits.shape != (TAPS,):
        raise ValueError(f"expected {TAPS} thermometer bits, got shape {bits.shape}")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("thermometer bits must be 0 or 1")
    padded = np.concatenate(([1], bits, [0]))
    votes = padded[:-2] + padded[1:-1] + padded[2:]
    return int(np.sum(votes >= 2))


def output_code(fine, k):
    """code = min(127, fine + 32 k) for a fine count 0..64 and a coarse shift k in 0..2."""
    if not 0 <= fine <= TAPS:
        raise ValueError(f"fine count {fine} outside 0..{TAPS}")
    if k not in (0, 1, 2):
        raise ValueError(f"coarse shift {k} outside 0..2")
    return min(CODE_MAX, fine + FINE_STEP * k)


def coarse_shift(kreg0, kreg1):
    """k = klo + khi from the two coarse register bits (a thermometer pair)."""
    if kreg0 not in (0, 1) or kreg1 not in (0, 1):
        raise ValueError("coarse bits must be 0 or 1")
    return kreg0 + kreg1


def level_codes(count=16):
    """Code centres n = 4 + 8 i of the DC levels."""
    return [4 + 8 * i for i in range(count)]


def level_voltage(n):
    """Input voltage at the centre of code n: 0.6 V + (n + 0.5) LSB."""
    return SPAN_LOW_V + (n + 0.5) * LSB_V


def worst_code_error(codes, targets):
    """Largest |code - target| over all levels, in LSB."""
    c = np.asarray(codes, dtype=float)
    t = np.asarray(targets, dtype=float)
    if c.size == 0 or c.shape != t.shape:
        raise ValueError("codes and targets must be non-empty and of one length")
    return float(np.max(np.abs(c - t)))
