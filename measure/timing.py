"""Edge times, DLL phase error and lock figures from sampled waveforms."""

import numpy as np


def crossings(t, v, level, edge):
    """Times at which v crosses level, linearly interpolated; edge is 'rise' or 'fall'."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("time and value arrays must be one-dimensional, equal and longer than 1")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("non-finite sample")
    if np.any(np.diff(t) < 0):
        raise ValueError("time must not decrease")
    above = v > level
    if edge == "rise":
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_in(times, start, stop):
    """First time in [start, stop), or None."""
    sel = [x for x in times if start <= x < stop]
    return sel[0] if sel else None


def phase_error_lsb(t_din, t_last, t_lo, t_mid, taps=64):
    """DLL phase error of one conversion: (t64 - t_din) - (t_mid - t_lo), in LSB of (t_mid - t_lo)/64.

    Positive when the line is slow (its last tap later than the end of the reference window).
    """
    window = t_mid - t_lo
    if not window > 0:
        raise ValueError("the mid pulse must fall after the lo pulse")
    return ((t_last - t_din) - window) / (window / taps)


def lock_cycles(errors, limit=0.5):
    """Number of the first conversion (from 1) from which |error| stays under limit to the end.

    Returns None when the last conversion is not under the limit: the run did not lock.
    """
    e = np.abs(np.asarray(errors, dtype=float))
    if e.size == 0 or not np.all(np.isfinite(e)):
        raise ValueError("errors must be non-empty and finite")
    if e[-1] >= limit:
        return None
    above = np.nonzero(e >= limit)[0]
    return int(above[-1] + 2) if above.size else 1


def largest_size(errors):
    """Largest |error|."""
    e = np.asarray(errors, dtype=float)
    if e.size == 0 or not np.all(np.isfinite(e)):
        raise ValueError("errors must be non-empty and finite")
    return float(np.max(np.abs(e)))


def overshoot(errors):
    """Largest |error| past the first change of sign; 0 when the sign never changes."""
    e = np.asarray(errors, dtype=float)
    if e.size == 0 or not np.all(np.isfinite(e)):
        raise ValueError("errors must be non-empty and finite")
    sign = np.sign(e)
    start = sign[np.nonzero(sign)[0][0]] if np.any(sign) else 0
    flips = np.nonzero(sign == -start)[0] if start else np.array([], dtype=int)
    if flips.size == 0:
        return 0.0
    return float(np.max(np.abs(e[flips[0]:])))


def mean_power(t, v, i, start, stop):
    """Mean power that one source delivers over [start, stop].

    ngspice gives a source that delivers power a negative branch current, so the power is -v i.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    if t.shape != v.shape or t.shape != i.shape:
        raise ValueError("time, voltage and current arrays must be of one length")
    if not stop > start or t[0] > start or t[-1] < stop:
        raise ValueError("averaging window outside the record")
    sel = (t >= start) & (t <= stop)
    if not (np.all(np.isfinite(v[sel])) and np.all(np.isfinite(i[sel]))):
        raise ValueError("non-finite sample")
    return float(np.trapezoid(-v[sel] * i[sel], t[sel]) / (t[sel][-1] - t[sel][0]))
