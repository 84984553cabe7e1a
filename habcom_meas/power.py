"""Supply power."""

from .wave import MeasurementError, as_signal, as_time, time_mean, window


def mean_power(t, pairs, start, stop):
    """Time-weighted mean of the summed v*i in the window, in watts.

    Each pair is (voltage, current) with the current counted positive into the circuit.
    """
    t = as_time(t)
    if not pairs:
        raise MeasurementError("no supply was given")
    total = 0.0
    for number, (voltage, current) in enumerate(pairs, start=1):
        voltage = as_signal(t, voltage, f"supply {number} voltage")
        total = total + voltage * as_signal(t, current, f"supply {number} current")
    cut_time, (cut,) = window(t, start, stop, total)
    return time_mean(cut_time, cut)
