"""SNDR of a coherently sampled record and DNL of a ramp, from output codes.

SNDR: the record holds an integer number of input cycles, so no window is used. The power in DC (bin 0)
is removed, the fundamental is its own bin, and every other bin up to fs/2 is noise plus distortion.

DNL: from a code histogram of a slow linear ramp (code density) or from the input values at which a
monotonic ramp's code first reaches each code (transition points). Both leave out the end codes, whose
width includes the overrange.
"""

from pathlib import Path

import numpy as np


def read_codes(path):
    """Integer codes, one a line, from a text file; blank lines are skipped.

    Raises FileNotFoundError for a missing file and ValueError for an empty record or a line that is not
    one integer.
    """
    text = Path(path).read_text()
    values = []
    for number, line in enumerate(text.splitlines(), 1):
        field = line.strip()
        if not field:
            continue
        try:
            values.append(int(field))
        except ValueError:
            raise ValueError(f"{path}:{number}: not an integer code: {field!r}") from None
    if not values:
        raise ValueError(f"{path}: no codes")
    return np.array(values, dtype=float)


def _record(samples, least=8):
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1 or x.size < least:
        raise ValueError(f"expected a one-dimensional record of at least {least} samples")
    if not np.all(np.isfinite(x)):
        raise ValueError("non-finite sample")
    return x


def sndr_db(samples, cycles):
    """SNDR in dB of a record holding exactly `cycles` periods of a sine.

    Noise plus distortion is every bin from 1 to N/2 except the fundamental's. Raises ValueError when the
    fundamental is not the largest bin (a wrong cycle count or a garbled record) or when `cycles` is not
    inside 1 .. N/2 - 1.
    """
    x = _record(samples)
    n = x.size
    if not 1 <= cycles < n // 2:
        raise ValueError(f"cycle count {cycles} outside 1..{n // 2 - 1}")
    power = np.abs(np.fft.rfft(x - np.mean(x))) ** 2
    power[0] = 0.0
    # bins 1 .. N/2 - 1 stand for a positive and a negative frequency, an even record's Nyquist bin for one
    if n % 2 == 0:
        power[-1] /= 2
    if np.argmax(power) != cycles:
        raise ValueError(f"largest bin {int(np.argmax(power))} is not the fundamental bin {cycles}")
    signal = power[cycles]
    rest = np.sum(power) - signal
    if rest <= 0:
        raise ValueError("no noise or distortion in the record: an unquantised or constant input")
    return float(10 * np.log10(signal / rest))


def dnl_from_histogram(codes, first, last):
    """DNL of codes first..last (inclusive) from a slow linear ramp's code histogram, in LSB.

    Each code's width is its count over the mean count of those codes. A code never hit reads -1.
    Raises ValueError for an empty record, non-integer codes, or fewer than two codes in the range.
    """
    c = _record(codes, least=1)
    if np.any(c != np.round(c)):
        raise ValueError("codes must be integers")
    if last - first < 1:
        raise ValueError("need at least two codes")
    counts = np.array([np.count_nonzero(c == k) for k in range(first, last + 1)], dtype=float)
    mean = counts.mean()
    if mean == 0:
        raise ValueError(f"no sample in codes {first}..{last}")
    return counts / mean - 1.0


def dnl_from_transitions(inputs, codes, first, last, lsb):
    """DNL of codes first..last from a rising ramp: the input at which the code first reaches each code.

    Code k's width is T(k + 1) - T(k), where T(k) is the first input whose code is k or above; DNL is that
    width over lsb, minus 1. Raises ValueError for unequal or empty records, a falling input, or a
    transition that never occurs (the ramp did not pass both ends).
    """
    v = _record(inputs, least=2)
    c = _record(codes, least=2)
    if v.shape != c.shape:
        raise ValueError("inputs and codes must be of one length")
    if np.any(np.diff(v) < 0):
        raise ValueError("the ramp's input must not fall")
    if lsb <= 0:
        raise ValueError("lsb must be positive")
    reached = np.maximum.accumulate(c)
    edges = []
    for k in range(first, last + 2):
        hit = np.nonzero(reached >= k)[0]
        if hit.size == 0:
            raise ValueError(f"code {k} never reached: the ramp must pass the span's top")
        if hit[0] == 0:
            raise ValueError(f"code {k} reached at the first sample: the ramp must start below the span")
        edges.append(v[hit[0]])
    return np.diff(np.array(edges)) / lsb - 1.0


def worst(values):
    """Largest magnitude of a set of values (DNL or INL), with its index."""
    x = _record(values, least=1)
    i = int(np.argmax(np.abs(x)))
    return float(abs(x[i])), i


def ideal_quantiser(v, v_low, lsb, top):
    """Codes of an ideal quantiser: floor((v - v_low)/lsb) limited to 0..top."""
    return np.clip(np.floor((np.asarray(v, dtype=float) - v_low) / lsb), 0, top)
