"""Converter codes while the input dwells just above a ladder tap."""

from dataclasses import dataclass

import numpy as np

from .transfer import CODES
from .wave import MeasurementError


@dataclass
class Dwell:
    taps: np.ndarray
    heights: np.ndarray
    wrong: np.ndarray
    wrong_codes: int


def dwell_segments(levels, settle, cycles, tolerance=1e-6):
    """Index ranges of the counted samples of each dwell, the first settle samples left out.

    A dwell is a run of samples whose input levels agree within tolerance (V), and each
    must hold exactly settle + cycles samples.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size == 0:
        raise MeasurementError("the record holds no samples")
    if not np.all(np.isfinite(levels)):
        raise MeasurementError("a level is not finite")
    if settle < 0 or cycles < 1:
        raise MeasurementError("settle must not be negative and cycles must be at least 1")
    breaks = np.flatnonzero(np.abs(np.diff(levels)) > tolerance) + 1
    bounds = np.concatenate(([0], breaks, [levels.size]))
    segments = []
    for first, end in zip(bounds[:-1], bounds[1:]):
        if end - first != settle + cycles:
            raise MeasurementError(
                f"the dwell at {levels[first]:.6g} V from sample {first} holds {end - first} samples "
                f"where {settle + cycles} are expected"
            )
        segments.append(np.arange(first + settle, end))
    return segments


def dwell_codes(levels, codes, vrefn, vrefp, settle, cycles, segments, near=0.1, count=CODES):
    """Count the counted samples whose code is neither k - 1 nor k, k being the tap that the
    dwell sits nearest to (code k means the input is above tap k).

    Each dwell must sit within near * LSB of a tap, and there must be exactly segments dwells.
    """
    levels = np.asarray(levels, dtype=float)
    codes = np.asarray(codes)
    if codes.shape != levels.shape:
        raise MeasurementError(f"{codes.size} codes for {levels.size} levels")
    if not np.all((codes == np.round(codes)) & (codes >= 0) & (codes < count)):
        raise MeasurementError(f"a code is not a whole number from 0 to {count - 1}")
    lsb = (vrefp - vrefn) / count
    if not lsb > 0:
        raise MeasurementError(f"the ladder from {vrefn:g} V to {vrefp:g} V has no positive LSB")

    found = dwell_segments(levels, settle, cycles)
    if len(found) != segments:
        raise MeasurementError(f"{len(found)} dwells where {segments} are expected")
    taps, heights, wrong = [], [], []
    for counted in found:
        level = levels[counted[0]]
        tap = int(round((level - vrefn) / lsb))
        height = level - (vrefn + tap * lsb)
        if not 1 <= tap < count or abs(height) > near * lsb:
            raise MeasurementError(f"the dwell at {level:.6g} V is not within {near:g} LSB of a tap")
        taps.append(tap)
        heights.append(height)
        wrong.append(int(np.count_nonzero((codes[counted] != tap - 1) & (codes[counted] != tap))))
    wrong = np.array(wrong)
    return Dwell(np.array(taps), np.array(heights), wrong, int(wrong.sum()))
