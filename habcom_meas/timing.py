"""Clock edges and clock-to-output delay of a comparator slice."""

from dataclasses import dataclass

import numpy as np

from .wave import MeasurementError, as_signal, as_time, check_window, crossings

LOGIC_HIGH = 0.7
LOGIC_LOW = 0.3


def rising_edges(t, clk, vdd, start, stop):
    """Rising crossings of clk through vdd/2 inside the window."""
    t = as_time(t)
    check_window(t, start, stop)
    edges = crossings(t, as_signal(t, clk, "clock"), vdd / 2, rising=True)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size == 0:
        raise MeasurementError(f"no rising clock edge between {start:g} s and {stop:g} s")
    return edges


def expected_decisions(t, clk, vin, vtap, vdd, start, stop):
    """Decision each cycle should give: 1 where vin > vtap at the rising clock edge."""
    t = as_time(t)
    edges = rising_edges(t, clk, vdd, start, stop)
    overdrive = np.interp(edges, t, as_signal(t, vin, "input") - as_signal(t, vtap, "tap"))
    if np.any(overdrive == 0):
        edge = edges[np.flatnonzero(overdrive == 0)[0]]
        raise MeasurementError(f"the input equals the tap at the edge at {edge:g} s, so no decision is defined")
    return (overdrive > 0).astype(int)


@dataclass
class Delay:
    worst: float
    rise: float
    fall: float
    cycles: np.ndarray


def delay(t, clk, q, expected, vdd, start, stop):
    """Clock-to-output delay of every cycle in the window, in seconds.

    Each cycle must move q through vdd/2 towards its expected decision and leave it at
    that logic level by the next rising clock edge.
    """
    t = as_time(t)
    clk = as_signal(t, clk, "clock")
    q = as_signal(t, q, "output")
    edges = rising_edges(t, clk, vdd, start, stop)
    expected = np.asarray(expected)
    if expected.shape != edges.shape:
        raise MeasurementError(f"{expected.size} expected decisions for {edges.size} clock edges")
    if not np.all((expected == 0) | (expected == 1)):
        raise MeasurementError("an expected decision is neither 0 nor 1")

    all_edges = crossings(t, clk, vdd / 2, rising=True)
    rises = crossings(t, q, vdd / 2, rising=True)
    falls = crossings(t, q, vdd / 2, rising=False)
    cycles = []
    for edge, decision in zip(edges, expected):
        later = all_edges[all_edges > edge]
        if later.size == 0:
            raise MeasurementError(f"the cycle from {edge:g} s has no following clock edge in the record")
        end = later[0]

        # The last crossing counts, so that a glitch through mid-rail does not pass for
        # an early decision.
        moves = rises if decision else falls
        moves = moves[(moves > edge) & (moves <= end)]
        if moves.size == 0:
            raise MeasurementError(
                f"the output never {'rises' if decision else 'falls'} through vdd/2 in the cycle from {edge:g} s"
            )

        final = float(np.interp(end, t, q))
        if (decision and final <= LOGIC_HIGH * vdd) or (not decision and final >= LOGIC_LOW * vdd):
            raise MeasurementError(
                f"the output ends the cycle from {edge:g} s at {final:.3g} V where {decision} is expected"
            )
        cycles.append(moves[-1] - edge)

    cycles = np.array(cycles)
    if not np.any(expected == 1) or not np.any(expected == 0):
        raise MeasurementError("the window needs both a rising and a falling output transition")
    rise = float(cycles[expected == 1].max())
    fall = float(cycles[expected == 0].max())
    return Delay(max(rise, fall), rise, fall, cycles)
