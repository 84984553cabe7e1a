"""Kickback and common-mode swing."""

import numpy as np

from .wave import as_signal, as_time, window


def peak_disturbance(t, v, ref, start, stop):
    """Largest |v - ref| in the window, in volts."""
    t = as_time(t)
    offset = as_signal(t, v, "node") - as_signal(t, ref, "reference")
    _, (cut,) = window(t, start, stop, offset)
    return float(np.max(np.abs(cut)))


def swing(t, v, start, stop):
    """Peak-to-peak of v in the window, in volts."""
    t = as_time(t)
    _, (cut,) = window(t, start, stop, as_signal(t, v))
    return float(np.max(cut) - np.min(cut))
