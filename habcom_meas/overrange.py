"""Decisions of a comparator slice after its input was driven beyond the span."""

from dataclasses import dataclass

import numpy as np

from .timing import LOGIC_HIGH, LOGIC_LOW
from .wave import MeasurementError, as_signal, as_time, crossings


@dataclass
class Overrange:
    wrong: int
    events: int
    shortest_lead: float | None
    leads: np.ndarray
    right: np.ndarray
    sides: np.ndarray


def decision(t, q, time, vdd):
    """1 or 0 from the level of q at time, None if q sits between the logic levels."""
    level = float(np.interp(time, t, q))
    if level >= LOGIC_HIGH * vdd:
        return 1
    if level <= LOGIC_LOW * vdd:
        return 0
    return None


def shortest_lead(leads, right, sides):
    """Shortest lead from which on every longer one decided right, the worse of both sides.

    None if the longest lead on either side already failed.
    """
    worst = None
    for side in np.unique(sides):
        mine = sides == side
        order = np.argsort(leads[mine])[::-1]
        shortest = None
        for k in order:
            if not right[mine][k]:
                break
            shortest = float(leads[mine][k])
        if shortest is None:
            return None
        worst = shortest if worst is None else max(worst, shortest)
    return worst


def overrange(t, clk, q, vin, vtap, vdd, low, high, near, lead):
    """Wrong decisions at the samples after VIN returns from beyond the span [low, high].

    Every sampling edge (clk rising through vdd/2) must find VIN beyond the span or within
    near of the tap. A sample within near that follows one beyond the span is a recovery.
    It lies on the other side of the tap, so its decision must change. Its lead is the time
    from VIN last being farther than near from the tap to the edge. Each decision is q at
    the next sampling edge, and q between the logic levels counts as wrong. The count takes
    every overrange sample and every recovery with at least the given lead. Recoveries
    with a shorter lead give only the shortest lead that still decides right, taken for
    returns from below and from above the span apart and the longer of the two kept.
    """
    t = as_time(t)
    clk = as_signal(t, clk, "clock")
    q = as_signal(t, q, "output")
    vin = as_signal(t, vin, "input")
    offset_from_tap = vin - as_signal(t, vtap, "tap")
    if not (np.isfinite(vdd) and vdd > 0):
        raise MeasurementError(f"the supply {vdd:g} V is not a positive voltage")
    if not low < high:
        raise MeasurementError(f"the span {low:g} V to {high:g} V is empty")
    if not near > 0:
        raise MeasurementError(f"the band beside the tap, {near:g} V, is not positive")
    if not lead > 0:
        raise MeasurementError(f"the lead {lead:g} s is not positive")

    edges = crossings(t, clk, vdd / 2, rising=True)
    if edges.size < 3:
        raise MeasurementError(f"{edges.size} sampling edges in the record, too few for an overrange and its recovery")

    sides = []
    for edge in edges[:-1]:
        level = float(np.interp(edge, t, vin))
        offset = float(np.interp(edge, t, offset_from_tap))
        if level < low or level > high:
            sides.append(("over", 1 if level > high else -1))
        elif abs(offset) <= near:
            if offset == 0:
                raise MeasurementError(f"the input equals the tap at the edge at {edge:g} s")
            sides.append(("near", 1 if offset > 0 else -1))
        else:
            raise MeasurementError(
                f"the input is {offset * 1e3:.3g} mV from the tap at the edge at {edge:g} s, "
                f"neither beyond the span nor within {near * 1e3:.3g} mV of the tap"
            )

    wrong, events, leads, right, returns, directions = 0, 0, [], [], [], set()
    far = np.abs(offset_from_tap) > near
    for k, (kind, side) in enumerate(sides):
        edge, following = edges[k], edges[k + 1]
        correct = decision(t, q, following, vdd) == (1 if side > 0 else 0)
        if kind == "over":
            wrong += int(not correct)
            continue
        if k == 0 or sides[k - 1][0] != "over":
            continue
        if sides[k - 1][1] == side:
            raise MeasurementError(
                f"the input returns to the overrange side of the tap at the edge at {edge:g} s, "
                "so the decision need not change"
            )
        away = np.flatnonzero(far & (t > edges[k - 1]) & (t <= edge))
        settled = t[away[-1]] if away.size else edges[k - 1]
        leads.append(edge - settled)
        right.append(correct)
        returns.append(side)
        if edge - settled >= lead:
            wrong += int(not correct)
            events += 1
            directions.add(side)

    if events == 0:
        raise MeasurementError(f"no recovery in the record has a lead of {lead:g} s or more")
    if directions != {-1, 1}:
        raise MeasurementError("the counted recoveries return from only one side of the span; both are needed")
    leads, right, returns = np.array(leads), np.array(right), np.array(returns)
    return Overrange(wrong, events, shortest_lead(leads, right, returns), leads, right, returns)
