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


def phase_error_lsb(t_ref, t_fb, t_lo, t_mid, taps=64):
    """DLL phase error of one conversion at the detector's inputs, in LSB of (t_mid - t_lo)/64.

    t_ref and t_fb are the rising edges at the detector's reference and feedback inputs. The reference path
    copies the launch path, so at lock t_fb - t_ref = 64 tau - (t_mid - t_lo) = 0. Positive when the line
    is slow (its last tap later than the end of the reference window).
    """
    window = t_mid - t_lo
    if not window > 0:
        raise ValueError("the mid pulse must fall after the lo pulse")
    return (t_fb - t_ref) / (window / taps)


def line_gain_lsb(t_first, t_last, t_lo, t_mid, taps=64):
    """The line against the window: (t_last - t_first) - (t_mid - t_lo), in LSB of (t_mid - t_lo)/64.

    t_first is the launch stage's output (t0) and t_last the last tap (t64), so the figure is
    64 tau - T_A without the launch and reference paths.
    """
    window = t_mid - t_lo
    if not window > 0:
        raise ValueError("the mid pulse must fall after the lo pulse")
    return ((t_last - t_first) - window) / (window / taps)


def path_skew_lsb(t_pulse, t_d, t_launch, t_first, t_lo, t_mid, taps=64):
    """The samplers' d path against the line's launch path, in LSB of (t_mid - t_lo)/64.

    t_pulse is the input pulse's fall at the converter, t_d the same fall at a sampler's d input; t_launch is
    the lo pulse's fall and t_first the launch stage's output (t0). The fine count reads this much high when
    the figure is positive: the d input falls late against the taps.
    """
    window = t_mid - t_lo
    if not window > 0:
        raise ValueError("the mid pulse must fall after the lo pulse")
    if not (t_d > t_pulse and t_first > t_launch):
        raise ValueError("an edge arrives before its cause")
    return ((t_d - t_pulse) - (t_first - t_launch)) / (window / taps)


def static_error_lsb(errors, settled=4):
    """Static phase error at the end of a lock run: the mean of its last `settled` errors, in LSB.

    None when any of them is missing (nan).
    """
    e = np.asarray(errors, dtype=float)
    if e.size < settled:
        raise ValueError(f"the lock run needs at least {settled} conversions")
    tail = e[-settled:]
    if not np.all(np.isfinite(tail)):
        return None
    return float(np.mean(tail))


def conversion_edges(edges):
    """Checks the edges of one conversion; returns them, or None for a failed conversion.

    edges maps lo, mid (pulse falls), din, t0, t64 (line launch and taps) and ref (detector reference)
    to a time or None. A conversion fails when an edge is missing or out of order: lo < mid,
    lo < din < t0 < t64, mid < ref.
    """
    names = ("lo", "mid", "din", "t0", "t64", "ref")
    if any(edges.get(name) is None for name in names):
        return None
    e = {name: float(edges[name]) for name in names}
    if not all(np.isfinite(list(e.values()))):
        return None
    in_order = e["lo"] < e["mid"] < e["ref"] and e["lo"] < e["din"] < e["t0"] < e["t64"]
    return e if in_order else None


def lock_cycles(errors, limit=0.5, run=4):
    """Conversions until lock: the number (from 1) of the first conversion of the last run under limit.

    The run must hold at least `run` conversions in a row and last to the end of the record; otherwise the
    loop did not lock and the result is None. A failed conversion (nan) counts as over the limit.
    """
    e = np.asarray(errors, dtype=float)
    if e.size == 0:
        raise ValueError("no conversions")
    under = np.isfinite(e) & (np.abs(np.where(np.isfinite(e), e, 0.0)) < limit)
    over = np.nonzero(~under)[0]
    first = int(over[-1] + 1) if over.size else 0
    if e.size - first < run:
        return None
    return first + 1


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


def lock_figures(lock_errors, later_errors, settled=4, limit=0.5, run=4):
    """Lock, residual and overshoot of a lock run followed by later conversions at the same preset.

    Returns (cycles, residual, overshoot), each None unless the lock run locked (lock_cycles) and every
    conversion was measured: an unlocked loop gets no residual or overshoot, since a diverging error never
    changes sign. residual is the largest |error| over the lock run's last `settled` conversions and the
    later ones.
    """
    lock = np.asarray(lock_errors, dtype=float)
    later = np.asarray(later_errors, dtype=float)
    if lock.size < settled:
        raise ValueError(f"the lock run needs at least {settled} conversions")
    if not (np.all(np.isfinite(lock)) and np.all(np.isfinite(later))):
        return None, None, None
    cycles = lock_cycles(lock, limit, run)
    if cycles is None:
        return None, None, None
    residual = largest_size(np.concatenate((lock[-settled:], later)))
    return cycles, residual, overshoot(lock)


def loop_gains(errors, floor=1.0):
    """Loop gain of each conversion from the error sequence, G_n = 1 - e(n+1)/e(n).

    A first-order loop shrinks the error by (1 - G) a conversion. Only conversions with |e(n)| >= floor LSB
    and both errors measured are used, since near lock the ratio is set by noise and the static error.
    """
    e = np.asarray(errors, dtype=float)
    gains = []
    for now, after in zip(e[:-1], e[1:]):
        if np.isfinite(now) and np.isfinite(after) and abs(now) >= floor:
            gains.append(1.0 - after / now)
    return gains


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
