"""Command line used by the benches after each ngspice run."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from .disturbance import peak_disturbance, swing
from .dwell import dwell_codes
from .hold import hold
from .overrange import overrange
from .power import mean_power
from .reader import read_wrdata, spice_number
from .timing import delay, expected_decisions
from .tone import tap_movement
from .transfer import CODES, agreement, codes_from_bits, ramp_analysis, sample_record, staircase, trip_point
from .wave import MeasurementError

LEVEL_LINE = re.compile(r"\s*(\S+)\s*=\s*(\S+)\s*")
LEVEL_NAME = re.compile(r".*level_(\d+)_v")


def number(text):
    try:
        return spice_number(text)
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def supplies(record, specs):
    """Pairs of (voltage, current) from VOLTAGE:CURRENT options; -CURRENT flips the sign."""
    pairs = []
    for spec in specs:
        voltage, colon, current = spec.rpartition(":")
        if not colon or not voltage or not current:
            raise MeasurementError(f"supply {spec!r} is not VOLTAGE:CURRENT")
        sign = 1.0
        if current.startswith("-"):
            sign, current = -1.0, current[1:]
        pairs.append((record.value(voltage), sign * record.column(current)))
    return pairs


def model_levels(path):
    """Transition levels from lines NAME = VALUE whose names end in level_K_v."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror or error}") from None
    levels = {}
    for line_number, line in enumerate(lines, start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = LEVEL_LINE.fullmatch(line)
        if not match:
            raise MeasurementError(f"{path}:{line_number}: not a NAME = VALUE line")
        name = LEVEL_NAME.fullmatch(match.group(1))
        if not name:
            continue
        k = int(name.group(1))
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"{path}:{line_number}: {match.group(2)!r} is not a number") from None
        if k in levels or not 1 <= k < CODES or not np.isfinite(value):
            raise MeasurementError(f"{path}:{line_number}: level {k} is repeated, out of range or not finite")
        levels[k] = value
    if len(levels) != CODES - 1:
        raise MeasurementError(f"{path}: {len(levels)} transition levels where {CODES - 1} are needed")
    return [levels[k] for k in range(1, CODES)]


# Subcommands

def run_kickback(record, args):
    pairs = [(args.input, args.input_ref, args.input_name), (args.tap, args.tap_ref, args.tap_name)]
    figures = []
    for node, ref, name in pairs:
        if (node is None) != (ref is None):
            raise MeasurementError(f"{name} needs both a node and its reference")
        if node is not None:
            peak = peak_disturbance(record.time, record.column(node), record.value(ref), args.start, args.stop)
            figures.append((name, peak * 1e3))
    if not figures:
        raise MeasurementError("give --input/--input-ref, --tap/--tap-ref or both")
    return figures


def run_delay(record, args):
    t = record.time
    clk = record.column(args.clock)
    vin, vtap = record.value(args.input), record.value(args.tap)
    expected = expected_decisions(t, clk, vin, vtap, args.vdd, args.start, args.stop)
    result = delay(t, clk, record.column(args.output), expected, args.vdd, args.start, args.stop)
    return [
        (args.name, result.worst * 1e9),
        (args.rise_name, result.rise * 1e9),
        (args.fall_name, result.fall * 1e9),
    ]


def run_trip(record, args):
    t = record.time
    difference = record.value(args.input) - record.value(args.tap)
    levels, times = sample_record(
        t, record.column(args.clock), difference, args.vdd,
        args.start, args.stop, args.period, args.latency, args.offset,
    )
    decisions = codes_from_bits(t, [record.column(args.output)], times, args.vdd)
    return [(args.name, trip_point(levels, decisions) * 1e3)]


def run_ramp(record, args):
    t = record.time
    levels, times = sample_record(
        t, record.column(args.clock), record.column(args.input), args.vdd,
        args.start, args.stop, args.period, args.latency, args.offset,
    )
    if args.cycles is not None and levels.size != args.cycles:
        raise MeasurementError(f"{levels.size} clock edges in the window where {args.cycles} are expected")
    v0, step = staircase(levels)
    codes = codes_from_bits(t, [record.column(bit) for bit in args.bits], times, args.vdd)
    ramp = ramp_analysis(v0, step, codes)

    figures = [(args.level_name.format(k=k), level) for k, level in enumerate(ramp.levels, start=1)]
    figures += [(args.lsb_name, ramp.lsb), (args.dnl_name, ramp.dnl_figure), (args.missing_name, ramp.missing_codes)]
    if args.model_levels:
        figures.append((args.agreement_name, agreement(model_levels(args.model_levels), v0, step, codes)))
    if args.supply:
        figures.append((args.power_name, mean_power(t, supplies(record, args.supply), args.start, args.stop) * 1e3))
    return figures


def run_power(record, args):
    return [(args.name, mean_power(record.time, supplies(record, args.supply), args.start, args.stop) * 1e3)]


def run_hold(record, args):
    result = hold(record.time, record.column(args.clock), record.column(args.output), args.vdd, args.skip)
    return [(args.error_name, result.error), (args.flips_name, result.flips)]


def run_overrange(record, args):
    result = overrange(
        record.time, record.column(args.clock), record.column(args.output),
        record.value(args.input), record.value(args.tap), args.vdd,
        args.span[0], args.span[1], args.near, args.lead,
    )
    if result.events != args.events:
        raise MeasurementError(f"{result.events} recoveries with the full lead where {args.events} are expected")
    figures = [(args.wrong_name, result.wrong)]
    if result.shortest_lead is not None:
        figures.append((args.lead_name, result.shortest_lead * 1e9))
    return figures


def run_swing(record, args):
    return [(args.name, swing(record.time, record.column(args.signal), args.start, args.stop) * 1e3)]


def run_taps(record, args):
    taps = [record.column(args.tap.format(k=k)) for k in range(1, args.count + 1)]
    result = tap_movement(record.time, record.column(args.input), taps, args.frequency, args.start, args.stop)
    worst = result.worst
    figures = [(args.tap_name.format(k=k), amplitude * 1e3) for k, amplitude in enumerate(result.amplitudes, start=1)]
    figures += [
        (args.name, result.amplitudes[worst] * 1e3),
        (args.lsb_name, result.amplitudes[worst] / args.lsb),
        (args.worst_name, worst + 1),
        (args.lead_name, result.leads[worst]),
        (args.peak_name, result.peaks.max() * 1e3),
    ]
    return figures


def run_dwell(record, args):
    t = record.time
    levels, times = sample_record(
        t, record.column(args.clock), record.column(args.input), args.vdd,
        args.start, args.stop, args.period, args.latency, args.offset,
    )
    codes = codes_from_bits(t, [record.column(bit) for bit in args.bits], times, args.vdd)
    vrefn, vrefp = (float(np.mean(record.value(name))) for name in (args.vrefn, args.vrefp))
    result = dwell_codes(levels, codes, vrefn, vrefp, args.settle, args.cycles, args.segments)
    return [(args.name, result.wrong_codes)]


# Options

def parser():
    main = argparse.ArgumentParser(prog="python3 -m habcom_meas", description=__doc__)
    commands = main.add_subparsers(dest="command", required=True)

    def command(name, handler, help):
        sub = commands.add_parser(name, help=help)
        sub.add_argument("file", help="wrdata file")
        sub.add_argument("--start", type=number, required=True, help="window start (s, SPICE suffixes allowed)")
        sub.add_argument("--stop", type=number, required=True, help="window end")
        sub.set_defaults(handler=handler)
        return sub

    def clocked(sub):
        sub.add_argument("--clock", required=True, help="clock column")
        sub.add_argument("--vdd", type=number, required=True, help="supply that sets the logic thresholds")

    def aligned(sub):
        sub.add_argument("--period", type=number, required=True, help="clock period")
        sub.add_argument("--latency", type=int, required=True, help="whole cycles from sampling edge to read")
        sub.add_argument("--offset", type=number, required=True,
                         help="read time after the latency cycles (write --offset=-1n for a negative value)")

    def coded(sub):
        sub.add_argument("--input", required=True, help="column of the input source")
        sub.add_argument("--bits", nargs=4, required=True, metavar="BIT",
                         help="output bit columns, least significant first")

    sub = command("kickback", run_kickback, "peak disturbance at the input gate and the ladder tap (mV)")
    sub.add_argument("--input", help="input gate column")
    sub.add_argument("--input-ref", help="column or value of the source driving the input")
    sub.add_argument("--tap", help="ladder tap column")
    sub.add_argument("--tap-ref", help="column or value of the source driving the tap")
    sub.add_argument("--input-name", default="kickback.input_mv")
    sub.add_argument("--tap-name", default="kickback.tap_mv")

    sub = command("delay", run_delay, "worst clock-to-output delay (ns)")
    clocked(sub)
    sub.add_argument("--output", required=True, help="comparator output column")
    sub.add_argument("--input", required=True, help="column or value of the positive input")
    sub.add_argument("--tap", required=True, help="column or value of the negative input")
    sub.add_argument("--name", default="delay.valid_ns")
    sub.add_argument("--rise-name", default="delay.rise_ns")
    sub.add_argument("--fall-name", default="delay.fall_ns")

    sub = command("trip", run_trip, "trip point of one comparator relative to its tap (mV)")
    clocked(sub)
    aligned(sub)
    sub.add_argument("--output", required=True, help="comparator output column")
    sub.add_argument("--input", required=True, help="column of the swept input")
    sub.add_argument("--tap", required=True, help="column or value of the tap")
    sub.add_argument("--name", default="offset.offset_mv")

    sub = command("ramp", run_ramp, "transition levels, DNL, missing codes and power of the converter")
    clocked(sub)
    aligned(sub)
    coded(sub)
    sub.add_argument("--cycles", type=int, help="number of clock edges the window must hold")
    sub.add_argument("--supply", action="append", metavar="VOLTAGE:CURRENT",
                     help="supply pair, repeatable; prefix the current with - to flip its sign")
    sub.add_argument("--model-levels", metavar="FILE", help="model transition levels as NAME = VALUE lines")
    sub.add_argument("--level-name", default="ramp.level_{k}_v")
    sub.add_argument("--lsb-name", default="ramp.lsb_v")
    sub.add_argument("--dnl-name", default="ramp.dnl_lsb")
    sub.add_argument("--missing-name", default="ramp.missing_codes")
    sub.add_argument("--agreement-name", default="model.transition_error_lsb")
    sub.add_argument("--power-name", default="ramp.power_mw")

    sub = command("taps", run_taps, "movement of the ladder taps at the frequency of a sine input (mV)")
    sub.add_argument("--input", required=True, help="column of the sine input")
    sub.add_argument("--frequency", type=number, required=True,
                     help="sine frequency; the window must hold whole periods")
    sub.add_argument("--tap", required=True, help="tap column with {k} for the tap number, as 'v(xadc.tap{k})'")
    sub.add_argument("--count", type=int, required=True, help="number of taps, from 1")
    sub.add_argument("--lsb", type=number, required=True, help="LSB for the figure in LSB (V)")
    sub.add_argument("--tap-name", default="sine_taps.tap_{k}_mv")
    sub.add_argument("--name", default="sine_taps.tap_move_mv")
    sub.add_argument("--lsb-name", default="sine_taps.tap_move_lsb")
    sub.add_argument("--worst-name", default="sine_taps.worst_tap")
    sub.add_argument("--lead-name", default="sine_taps.lead_deg")
    sub.add_argument("--peak-name", default="sine_taps.tap_peak_mv")

    sub = command("dwell", run_dwell, "codes outside the two on either side of a tap while the input dwells near it")
    clocked(sub)
    aligned(sub)
    coded(sub)
    sub.add_argument("--vrefn", required=True, help="column or value of the ladder's low end")
    sub.add_argument("--vrefp", required=True, help="column or value of the ladder's high end")
    sub.add_argument("--settle", type=int, required=True, help="cycles left out after each change of level")
    sub.add_argument("--cycles", type=int, required=True, help="counted cycles in each dwell")
    sub.add_argument("--segments", type=int, required=True, help="number of dwells the window must hold")
    sub.add_argument("--name", default="slow_decisions.wrong_codes")

    sub = command("power", run_power, "mean supply power (mW)")
    sub.add_argument("--supply", action="append", required=True, metavar="VOLTAGE:CURRENT",
                     help="supply pair, repeatable; prefix the current with - to flip its sign")
    sub.add_argument("--name", default="ramp.power_mw")

    sub = commands.add_parser("hold", help="deviation of the latched output through reset (V) and its flips")
    sub.add_argument("file", help="wrdata file")
    sub.set_defaults(handler=run_hold)
    clocked(sub)
    sub.add_argument("--output", required=True, help="latched output column")
    sub.add_argument("--skip", type=int, required=True, help="cycles left out at the start")
    sub.add_argument("--error-name", default="hold.q_error_v")
    sub.add_argument("--flips-name", default="hold.flips")

    sub = commands.add_parser("overrange", help="wrong decisions after the input returns from beyond the span")
    sub.add_argument("file", help="wrdata file")
    sub.set_defaults(handler=run_overrange)
    clocked(sub)
    sub.add_argument("--output", required=True, help="latched output column")
    sub.add_argument("--input", required=True, help="column of the input source")
    sub.add_argument("--tap", required=True, help="column or value of the tap")
    sub.add_argument("--span", type=number, nargs=2, required=True, metavar=("LOW", "HIGH"),
                     help="input span; samples outside it are overrange")
    sub.add_argument("--near", type=number, required=True, help="largest distance from the tap of a recovery sample")
    sub.add_argument("--lead", type=number, required=True,
                     help="least time from the input settling to the edge for a recovery to be counted")
    sub.add_argument("--events", type=int, required=True, help="number of counted recoveries the record must hold")
    sub.add_argument("--wrong-name", default="overrange.wrong_decisions")
    sub.add_argument("--lead-name", default="overrange.shortest_lead_ns")

    sub = command("swing", run_swing, "peak-to-peak of a signal (mV)")
    sub.add_argument("--signal", required=True, help="signal column")
    sub.add_argument("--name", default="swing.cm_mv")
    return main


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        record = read_wrdata(args.file)
        figures = args.handler(record, args)
    except MeasurementError as error:
        print(f"habcom_meas {args.command}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
