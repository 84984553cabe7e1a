"""Effective number of bits of a converter's codes for a coherent sine."""

import numpy as np

from .wave import MeasurementError


def sine_fit(values, cycles):
    """Least-squares sine at exactly cycles periods over the record: mean, amplitude, residual."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 8:
        raise MeasurementError("the record needs at least eight samples")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a sample is not finite")
    if not 0 < cycles < values.size / 2:
        raise MeasurementError(f"{cycles} periods in {values.size} samples is not below Nyquist")
    phase = 2 * np.pi * cycles * np.arange(values.size) / values.size
    basis = np.column_stack([np.ones(values.size), np.cos(phase), np.sin(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ coefficients
    return float(coefficients[0]), float(np.hypot(coefficients[1], coefficients[2])), residual


def enob(codes, cycles):
    """ENOB from SINAD of the codes against their own best sine at the known frequency."""
    _, amplitude, residual = sine_fit(codes, cycles)
    noise = float(np.mean(residual ** 2))
    if amplitude <= 0:
        raise MeasurementError("the codes hold no sine")
    if noise <= 1e-20 * amplitude ** 2:
        raise MeasurementError("the codes fit the sine exactly, so SINAD is not defined")
    sinad_db = 10 * np.log10(amplitude ** 2 / 2 / noise)
    return float((sinad_db - 1.76) / 6.02)


def ideal_codes(levels, low, high, bits=4):
    """Codes of an ideal quantiser with its transitions at low + k (high - low) / 2**bits."""
    levels = np.asarray(levels, dtype=float)
    lsb = (high - low) / 2 ** bits
    return np.clip(np.floor((levels - low) / lsb), 0, 2 ** bits - 1).astype(int)
