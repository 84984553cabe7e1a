"""Transfer measurements: trip point of one comparator, ramp of the whole converter."""

from dataclasses import dataclass

import numpy as np

from .timing import LOGIC_HIGH, LOGIC_LOW, rising_edges
from .wave import MeasurementError, as_signal, as_time, check_inside

CODES = 16


def sample_record(t, clk, source, vdd, start, stop, period, latency, offset):
    """Per-cycle input levels and the times at which their outputs are read.

    The level is the source at each rising clock edge in the window, and its output is
    read at edge + latency * period + offset.
    """
    t = as_time(t)
    if latency < 0:
        raise MeasurementError("the latency is negative")
    edges = rising_edges(t, clk, vdd, start, stop)
    spacing = np.diff(edges)
    if np.any(np.abs(spacing - period) > 0.01 * period):
        raise MeasurementError(f"clock edges are not {period:g} s apart inside the window")
    levels = np.interp(edges, t, as_signal(t, source, "input"))
    times = edges + latency * period + offset
    check_inside(t, times, "a read time")
    return levels, times


def codes_from_bits(t, bits, sample_times, vdd):
    """Output codes at the sample times, with bits[i] of weight 2**i."""
    t = as_time(t)
    check_inside(t, sample_times, "a read time")
    sample_times = np.asarray(sample_times, dtype=float)
    codes = np.zeros(sample_times.shape, dtype=int)
    for weight, bit in enumerate(bits):
        level = np.interp(sample_times, t, as_signal(t, bit, f"bit {weight}"))
        high = level > LOGIC_HIGH * vdd
        low = level < LOGIC_LOW * vdd
        if not np.all(high | low):
            first = np.flatnonzero(~(high | low))[0]
            raise MeasurementError(
                f"bit {weight} reads {level[first]:.3g} V at {sample_times[first]:g} s, between the logic levels"
            )
        codes += high.astype(int) << weight
    return codes


def trip_point(levels, decisions, polarity=True):
    """Input level at which a comparator's decisions switch, by code density.

    The level lies halfway between the two sorted input levels that split the record
    into as many levels as there are 0 decisions and the rest, which for a monotonic
    record is the midpoint of the bracketing pair. With polarity False the record may
    toggle from cycle to cycle, as a slow comparator does about its trip point, and its
    polarity must be checked elsewhere.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.ndim != 1 or levels.shape != decisions.shape:
        raise MeasurementError(f"{levels.size} levels for {decisions.size} decisions")
    if not np.all(np.isfinite(levels)):
        raise MeasurementError("a level is not finite")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise MeasurementError("a decision is neither 0 nor 1")
    low = int(np.count_nonzero(decisions == 0))
    if low in (0, levels.size):
        raise MeasurementError(f"the decisions never switch (all {decisions.flat[0]} over {levels.size} cycles)")
    if polarity and levels[decisions == 1].mean() <= levels[decisions == 0].mean():
        raise MeasurementError("the decisions fall as the input rises, so the output polarity is reversed")
    ordered = np.sort(levels)
    return float(0.5 * (ordered[low - 1] + ordered[low]))


def staircase(levels, tolerance=0.01):
    """Start and step of an ascending staircase, each level within tolerance * step."""
    levels = np.asarray(levels, dtype=float)
    if levels.size < 2:
        raise MeasurementError("the ramp needs at least two cycles")
    index = np.arange(levels.size)
    step, start = np.polyfit(index, levels, 1)
    if step <= 0:
        raise MeasurementError("the input levels do not ascend")
    error = np.abs(levels - (start + index * step))
    if error.max() > tolerance * step:
        worst = int(error.argmax())
        raise MeasurementError(
            f"cycle {worst} is {error[worst] / step:.2f} steps off a uniform staircase of {step:g} V"
        )
    return float(start), float(step)


@dataclass
class Ramp:
    levels: np.ndarray
    below: np.ndarray
    lsb: float
    dnl: np.ndarray
    dnl_figure: float
    missing_codes: int


def ramp_analysis(v0, step, codes, count=CODES):
    """Transition levels, LSB, DNL and missing codes from a staircase of codes.

    Transition k sits at v0 + (n_k - 0.5) * step, where n_k samples read below k. The
    DNL figure adds the bracket width step / LSB, so it bounds the true DNL.
    """
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise MeasurementError("the code record is empty")
    if not np.all((codes == np.round(codes)) & (codes >= 0) & (codes < count)):
        raise MeasurementError(f"a code is not a whole number from 0 to {count - 1}")
    if step <= 0:
        raise MeasurementError("the staircase step is not positive")
    below = np.array([np.count_nonzero(codes < k) for k in range(1, count)])
    outside = np.flatnonzero((below == 0) | (below == codes.size))
    if outside.size:
        raise MeasurementError(f"transition {outside[0] + 1} lies outside the ramp")

    levels = v0 + (below - 0.5) * step
    lsb = (levels[-1] - levels[0]) / (count - 2)
    if lsb <= 0:
        raise MeasurementError("the first and last transitions coincide")
    dnl = np.diff(levels) / lsb - 1
    missing = count - np.unique(codes).size
    return Ramp(levels, below, float(lsb), dnl, float(np.abs(dnl).max() + step / lsb), int(missing))


def agreement(model_levels, v0, step, codes, count=CODES):
    """Largest gap from a model transition level to the far edge of the record's bracket, in LSB."""
    model = np.asarray(model_levels, dtype=float)
    if model.shape != (count - 1,) or not np.all(np.isfinite(model)):
        raise MeasurementError(f"the model needs {count - 1} finite transition levels")
    ramp = ramp_analysis(v0, step, codes, count)
    lower = v0 + (ramp.below - 1) * step
    upper = v0 + ramp.below * step
    gap = np.maximum(np.abs(model - lower), np.abs(model - upper))
    return float(gap.max() / ramp.lsb)
