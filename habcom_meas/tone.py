"""Movement of the ladder taps at the frequency of a sine input."""

from dataclasses import dataclass

import numpy as np

from .wave import MeasurementError, as_signal, as_time, check_window, window

POINTS = 8192


def tone(t, v, frequency, start, stop, points=POINTS):
    """Mean, amplitude and phase (rad, of a cosine) of v at frequency over the window.

    The window must hold a whole number of periods. The record is resampled on a uniform
    grid and read from one DFT bin, so that any other tone with whole periods in the window
    (the clock and its kickback) drops out exactly.
    """
    t = as_time(t)
    v = as_signal(t, v)
    check_window(t, start, stop)
    if not frequency > 0:
        raise MeasurementError(f"the frequency {frequency:g} Hz is not positive")
    periods = frequency * (stop - start)
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-3:
        raise MeasurementError(f"the window holds {periods:.4g} periods of {frequency:g} Hz, not a whole number")

    grid = start + (stop - start) * np.arange(points) / points
    samples = np.interp(grid, t, v)
    phasor = 2.0 * np.mean(samples * np.exp(-2j * np.pi * frequency * (grid - start)))
    return float(samples.mean()), float(abs(phasor)), float(np.angle(phasor))


@dataclass
class TapMovement:
    amplitudes: np.ndarray
    leads: np.ndarray
    peaks: np.ndarray
    worst: int
    input_amplitude: float


def tap_movement(t, vin, taps, frequency, start, stop, fit_error=0.02):
    """Amplitude of each tap at the input's frequency, its phase lead over the input (deg)
    and its largest deviation from its own mean (V); worst is the index of the largest amplitude.

    The input must be a clean sine, with no more than fit_error of its amplitude left
    over once its tone is taken out.
    """
    t = as_time(t)
    vin = as_signal(t, vin, "input")
    if len(taps) == 0:
        raise MeasurementError("no tap to measure")
    mean, amplitude, phase = tone(t, vin, frequency, start, stop)
    if not amplitude > 1e-6:
        raise MeasurementError("the input holds no tone at the given frequency")
    grid = np.linspace(start, stop, POINTS)
    residual = np.interp(grid, t, vin) - mean - amplitude * np.cos(2 * np.pi * frequency * (grid - start) + phase)
    if np.abs(residual).max() > fit_error * amplitude:
        raise MeasurementError(
            f"the input departs from a sine by {np.abs(residual).max():.3g} V at {amplitude:.3g} V of amplitude"
        )

    amplitudes, leads, peaks = [], [], []
    for index, tap in enumerate(taps):
        tap = as_signal(t, tap, f"tap {index + 1}")
        tap_mean, tap_amplitude, tap_phase = tone(t, tap, frequency, start, stop)
        amplitudes.append(tap_amplitude)
        leads.append((np.degrees(tap_phase - phase) + 180.0) % 360.0 - 180.0)
        _, (cut,) = window(t, start, stop, tap)
        peaks.append(np.abs(cut - tap_mean).max())
    amplitudes = np.array(amplitudes)
    return TapMovement(amplitudes, np.array(leads), np.array(peaks), int(amplitudes.argmax()), amplitude)
