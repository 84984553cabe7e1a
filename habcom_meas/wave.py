"""Checks and primitives shared by the waveform measurements."""

import numpy as np


class MeasurementError(Exception):
    """A waveform or record that cannot give a trustworthy figure."""


def as_time(t):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasurementError("the time base needs at least two samples")
    if not np.all(np.isfinite(t)):
        raise MeasurementError("the time base holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time is not strictly increasing")
    return t


def as_signal(t, v, name="signal"):
    """Return v on the time base t, holding a scalar constant."""
    v = np.asarray(v, dtype=float)
    if v.ndim == 0:
        v = np.full(t.shape, float(v))
    if v.shape != t.shape:
        raise MeasurementError(f"{name} has {v.size} samples where time has {t.size}")
    if not np.all(np.isfinite(v)):
        raise MeasurementError(f"{name} holds a value that is not finite")
    return v


def check_window(t, start, stop):
    if not start < stop:
        raise MeasurementError(f"the window starts at {start:g} s, not before its end at {stop:g} s")
    if start < t[0] or stop > t[-1]:
        raise MeasurementError(
            f"the window {start:g} s to {stop:g} s is not inside the record ({t[0]:g} s to {t[-1]:g} s)"
        )


def check_inside(t, times, what):
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasurementError(f"{what} falls outside the record ({t[0]:g} s to {t[-1]:g} s)")


def window(t, start, stop, *signals):
    """Cut signals to start <= t <= stop, with values interpolated at both ends."""
    check_window(t, start, stop)
    inside = (t > start) & (t < stop)
    cut = np.concatenate(([start], t[inside], [stop]))
    return cut, [np.interp(cut, t, signal) for signal in signals]


def crossings(t, v, level, rising):
    """Interpolated times at which v passes through level in one direction."""
    high = v >= level
    if rising:
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    before, after = v[index], v[index + 1]
    return t[index] + (level - before) * (t[index + 1] - t[index]) / (after - before)


def time_mean(t, y):
    area = np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t))
    return float(area / (t[-1] - t[0]))
