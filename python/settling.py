"""Settling extraction of a sampled step response.

settle_time():  the last exit of v(t) from a band of +/- band around the final value, after t0,
interpolated linearly between samples. The final value is given, or taken as the mean of v over
the last `final_window` seconds of the record. The returned time counts from t0.

A record that cannot give a time raises SettlingError: too few samples, non-finite values, a
final window longer than the part after t0, or a response still outside the band at the end of
the record (the exit would lie past the record).
"""
import numpy as np


class SettlingError(ValueError):
    pass


def final_value(t, v, window):
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if window <= 0:
        raise SettlingError("final window must be positive")
    if t[-1] - t[0] < window:
        raise SettlingError(f"record of {t[-1] - t[0]:.3g} s is shorter than the final window {window:.3g} s")
    sel = t >= t[-1] - window
    if np.count_nonzero(sel) < 2:
        raise SettlingError("fewer than two samples in the final window")
    # time-weighted mean (samples of a transient record are not evenly spaced)
    ts, vs = t[sel], v[sel]
    return float(np.trapezoid(vs, ts) / (ts[-1] - ts[0]))


def settle_time(t, v, t0, band, final=None, final_window=None):
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape:
        raise SettlingError("time and value must be 1-D arrays of equal length")
    if len(t) < 8:
        raise SettlingError(f"record of {len(t)} samples is too short")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise SettlingError("record holds non-finite values")
    if np.any(np.diff(t) <= 0):
        raise SettlingError("time is not strictly increasing")
    if band <= 0:
        raise SettlingError("band must be positive")
    if t0 < t[0] or t0 >= t[-1]:
        raise SettlingError("t0 lies outside the record")
    after = t >= t0
    ta, va = t[after], v[after]
    if len(ta) < 8:
        raise SettlingError("fewer than 8 samples after t0")
    if final is None:
        if final_window is None:
            raise SettlingError("give the final value or a final window")
        if final_window >= ta[-1] - ta[0]:
            raise SettlingError("final window is not shorter than the record after t0")
        final = final_value(ta, va, final_window)
    err = np.abs(va - final)
    outside = err > band
    if not np.any(outside):
        return 0.0, float(final)
    last = int(np.nonzero(outside)[0][-1])
    if last == len(ta) - 1:
        raise SettlingError("the response is still outside the band at the end of the record")
    # interpolate the crossing of |err| = band between samples last and last+1
    e0, e1 = err[last], err[last + 1]
    frac = (e0 - band) / (e0 - e1) if e0 != e1 else 0.0
    t_exit = ta[last] + frac * (ta[last + 1] - ta[last])
    return float(t_exit - t0), float(final)


def crossing_time(t, v, level, rising=True, after=None):
    """First time v crosses level in the given direction (after `after`), interpolated."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    start = 0 if after is None else int(np.searchsorted(t, after))
    for k in range(max(start, 1), len(t)):
        a, b = v[k - 1], v[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return float(t[k - 1] + (level - a) / (b - a) * (t[k] - t[k - 1]))
    raise SettlingError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")
