"""Hold of the latched output through the reset phase."""

from dataclasses import dataclass

import numpy as np

from .timing import LOGIC_HIGH, LOGIC_LOW
from .wave import MeasurementError, as_signal, as_time, crossings, window


@dataclass
class Hold:
    error: float
    flips: int
    held: np.ndarray
    phases: np.ndarray


def reset_phases(t, clk, vdd):
    """(fall, next rise) of clk through vdd/2 for every complete reset phase after a rising edge."""
    level = vdd / 2
    rises = crossings(t, clk, level, rising=True)
    falls = crossings(t, clk, level, rising=False)
    falls = falls[falls > rises[0]] if rises.size else falls[:0]
    phases = []
    for fall in falls:
        later = rises[rises > fall]
        if later.size == 0:
            break
        phases.append((fall, later[0]))
    return np.array(phases).reshape(-1, 2)


def hold(t, clk, q, vdd, skip):
    """Largest deviation of q, in volts, from the level it held at each falling clock edge.

    Each reset phase runs from a falling crossing of clk to the next rising one. The
    first skip cycles are left out, and the phases left must hold both logic levels.
    """
    t = as_time(t)
    clk = as_signal(t, clk, "clock")
    q = as_signal(t, q, "output")
    if not (np.isfinite(vdd) and vdd > 0):
        raise MeasurementError(f"the supply {vdd:g} V is not a positive voltage")
    if skip < 0:
        raise MeasurementError(f"cannot skip {skip} cycles")

    phases = reset_phases(t, clk, vdd)[skip:]
    if phases.size == 0:
        raise MeasurementError(f"no complete reset phase after the first {skip} cycles")

    errors, flips, held = [], 0, []
    for fall, rise in phases:
        level = float(np.interp(fall, t, q))
        if LOGIC_LOW * vdd < level < LOGIC_HIGH * vdd:
            raise MeasurementError(f"q is {level:.3g} V at the falling clock edge at {fall:g} s, not a logic level")
        high = level > vdd / 2
        _, (cut,) = window(t, fall, rise, q)
        errors.append(np.max(np.abs(cut - level)))
        crossed = np.any(cut < vdd / 2) if high else np.any(cut > vdd / 2)
        flips += int(crossed)
        held.append(int(high))

    held = np.array(held)
    if np.all(held == 1) or np.all(held == 0):
        raise MeasurementError(f"q holds {held[0]} in every measured reset phase, so the other level is untested")
    return Hold(float(max(errors)), flips, held, phases)
