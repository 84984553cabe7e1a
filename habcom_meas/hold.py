"""Hold of the latched output through the reset phase."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from .reader import read_wrdata, spice_number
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


def number(text):
    try:
        return spice_number(text)
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def parser():
    main = argparse.ArgumentParser(prog="python3 -m habcom_meas.hold", description=__doc__)
    main.add_argument("file", help="wrdata file")
    main.add_argument("--clock", required=True, help="clock column")
    main.add_argument("--output", required=True, help="latched output column")
    main.add_argument("--vdd", type=number, required=True, help="supply that sets the logic thresholds")
    main.add_argument("--skip", type=int, required=True, help="cycles left out at the start")
    main.add_argument("--error-name", default="q_error_v")
    main.add_argument("--flips-name", default="flips")
    return main


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        record = read_wrdata(args.file)
        result = hold(record.time, record.column(args.clock), record.column(args.output), args.vdd, args.skip)
    except MeasurementError as error:
        print(f"habcom_meas.hold: {error}", file=sys.stderr)
        return 1
    print(f"{args.error_name} = {result.error:.6g}")
    print(f"{args.flips_name} = {result.flips}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
