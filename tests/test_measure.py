import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from habcom_meas import (
    MeasurementError,
    agreement,
    codes_from_bits,
    delay,
    expected_decisions,
    mean_power,
    peak_disturbance,
    ramp_analysis,
    read_wrdata,
    sample_record,
    spice_number,
    staircase,
    swing,
    trip_point,
)
from habcom_meas.__main__ import main
from wrdata import write_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
PERIOD = 5e-9
EDGE = 50e-12
LSB = 0.0375
TRUE_LEVELS = 0.9 + LSB * np.arange(1, 16)
RAMP_START = 0.87875
RAMP_STEP = 0.0025
RAMP_POINTS = 256


# Synthetic waveforms

def grid(*breakpoint_lists, stop, extra=500, seed=1):
    """Union of every breakpoint and some random times, so steps are not uniform."""
    rng = np.random.default_rng(seed)
    times = [np.array([0.0, stop]), rng.uniform(0, stop, extra)]
    times += [np.asarray(points)[:, 0] for points in breakpoint_lists]
    t = np.unique(np.concatenate(times))
    return t[(t >= 0) & (t <= stop)]


def evaluate(t, points):
    points = np.asarray(points)
    return np.interp(t, points[:, 0], points[:, 1])


def digital(changes, values, low=0.0, high=VDD, first=0):
    """Breakpoints of a logic signal that takes values[i] from changes[i] on."""
    level = {0: low, 1: high}
    points = [(0.0, level[first])]
    previous = first
    for time, value in zip(changes, values):
        points += [(time, level[previous]), (time + EDGE, level[value])]
        previous = value
    return points


def clock(cycles, first=1e-9):
    """Rising edges cross vdd/2 at first + k * PERIOD."""
    points = [(0.0, 0.0)]
    for k in range(cycles + 1):
        mid = first + k * PERIOD
        points += [(mid - EDGE / 2, 0.0), (mid + EDGE / 2, VDD),
                   (mid + PERIOD / 2 - EDGE / 2, VDD), (mid + PERIOD / 2 + EDGE / 2, 0.0)]
    return points


def run(argv, capsys):
    status = main([str(item) for item in argv])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def figures(out):
    lines = out.splitlines()
    assert all(re.fullmatch(r"[\w.]+ = -?[\d.]+(e[+-]\d+)?", line) for line in lines), out
    pairs = [line.split(" = ") for line in lines]
    return {name: float(value) for name, value in pairs}


# Reader

GOOD = (
    " time            v(xdut.a1)      acm\n"
    " 0.0e+00  1.0e+00  2.0e+00\n"
    " 1.0e-09  1.5e+00 -2.0e+00\n"
    " 3.0e-09  1.7e+00  0.0e+00\n"
)


def test_reader_takes_ngspice_layout(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(GOOD)
    record = read_wrdata(path)
    assert record.time.tolist() == [0.0, 1e-9, 3e-9]
    assert record.column("V(XDUT.A1)").tolist() == [1.0, 1.5, 1.7]
    assert record.column("acm").tolist() == [2.0, -2.0, 0.0]
    assert record.value("40n") == pytest.approx(40e-9)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("   \n\n", "empty"),
    (" 0.0e+00  1.0e+00\n 1.0e-09  2.0e+00\n", "header"),
    (" time  v(a)\n", "no rows"),
    (" time  v(a)\n 0.0  1.0\n 1.0e-9  2.0  3.0\n", "3 fields"),
    (" time  v(a)\n 0.0  1.0\n 1.0e-9\n", "1 fields"),
    (" time  v(a)\n 0.0  1.0\n 1.0e-9  abc\n", "not a number"),
    (" time  v(a)\n 0.0  1.0\n 1.0e-9  1.0.0\n", "not a number"),
    (" time  v(a)\n 0.0  1.0\n 1.0e-9  1_0\n", "not a number"),
    (" time  v(a)\n 0.0  1.0\n 1.0e-9  nan\n", "not a number"),
    (" time  v(a)\n 0.0  1.0\n 1.0e-9  NaN\n", "not a number"),
    (" time  v(a)\n 0.0  1.0\n 1.0e-9  inf\n", "not a number"),
    (" time  v(a)\n 0.0  1.0\n 1.0e-9  1e999\n", "out of range"),
    (" time  v(a)\n 0.0  1.0\n 1.0e-9  2.0\n 1.0e-9  3.0\n", "strictly increasing"),
    (" time  v(a)\n 0.0  1.0\n 2.0e-9  2.0\n 1.0e-9  3.0\n", "strictly increasing"),
    (" time  v(a)\n 0.0  1.0\n\n 1.0e-9  2.0\n", "0 fields"),
])
def test_reader_rejects(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(path)


def test_reader_rejects_missing_file_and_column(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt")
    binary = tmp_path / "binary.raw"
    binary.write_bytes(b"Title: x\n\xff\xfe\x00\x01")
    with pytest.raises(MeasurementError, match="not a text file"):
        read_wrdata(binary)
    path = tmp_path / "good.txt"
    path.write_text(GOOD)
    with pytest.raises(MeasurementError, match="no column 'v\\(xdut.a2\\)'"):
        read_wrdata(path).column("v(xdut.a2)")


def test_spice_numbers():
    assert spice_number("40n") == pytest.approx(40e-9)
    assert spice_number("2.5P") == pytest.approx(2.5e-12)
    assert spice_number("1.5meg") == pytest.approx(1.5e6)
    assert spice_number("3m") == pytest.approx(3e-3)
    assert spice_number("-1e-9") == pytest.approx(-1e-9)
    assert spice_number("30n") == float("3.00000000e-08")
    for text in ["abc", "4x", "40ns", "1.0.0", ""]:
        with pytest.raises(ValueError):
            spice_number(text)


# Kickback and swing

def test_kickback_reads_8_mv_for_1_ua_into_8_kohm():
    t = np.sort(np.random.default_rng(2).uniform(0, 50e-9, 400))
    source = 1.4625 + 0.01 * np.sin(t / 7e-9)
    tap = source + 1e-6 * 8e3
    assert peak_disturbance(t, tap, source, 10e-9, 40e-9) * 1e3 == pytest.approx(8.0, abs=0.01)
    assert peak_disturbance(t, np.full(t.size, 1.4705), 1.4625, 10e-9, 40e-9) * 1e3 == pytest.approx(8.0, abs=0.01)


@pytest.mark.parametrize("first, second, peak", [(2e-3, -3e-3, 3e-3), (-3e-3, 2e-3, 3e-3),
                                                 (3e-3, -2e-3, 3e-3), (-2e-3, 3e-3, 3e-3)])
def test_kickback_takes_larger_of_either_sign(first, second, peak):
    points = [(0, 0), (9e-9, 0), (10e-9, first), (11e-9, 0), (19e-9, 0), (20e-9, second), (21e-9, 0), (30e-9, 0)]
    t = grid(points, stop=30e-9)
    v = 0.9375 + evaluate(t, points)
    assert peak_disturbance(t, v, 0.9375, 5e-9, 25e-9) == pytest.approx(peak, rel=1e-9)


def test_kickback_window_excludes_and_interpolates():
    points = [(0, 0), (10e-9, 4e-3), (20e-9, 0), (30e-9, 9e-3)]
    t = np.array([0, 10e-9, 20e-9, 30e-9])
    v = evaluate(t, points)
    assert peak_disturbance(t, v, 0.0, 12e-9, 25e-9) == pytest.approx(4.5e-3)
    assert peak_disturbance(t, v, 0.0, 2e-9, 5e-9) == pytest.approx(2e-3)
    with pytest.raises(MeasurementError, match="not inside the record"):
        peak_disturbance(t, v, 0.0, 12e-9, 31e-9)
    with pytest.raises(MeasurementError, match="not before"):
        peak_disturbance(t, v, 0.0, 12e-9, 12e-9)
    with pytest.raises(MeasurementError, match="samples"):
        peak_disturbance(t, v, np.zeros(3), 12e-9, 20e-9)


def test_window_may_end_on_last_sample(tmp_path, capsys):
    t = np.linspace(0, 30e-9, 301)
    path = write_wrdata(tmp_path / "tap.txt", t, {"v(tap)": np.full(t.size, 1.4705)})
    status, out, _ = run(["kickback", path, "--start", "5n", "--stop", "30n",
                          "--tap", "v(tap)", "--tap-ref", "1.4625"], capsys)
    assert status == 0 and figures(out)["kickback.tap_mv"] == pytest.approx(8.0, abs=0.01)


def test_swing_is_peak_to_peak_in_window():
    points = [(0, 0.9), (5e-9, 0.93), (6e-9, 0.88), (10e-9, 0.9), (20e-9, 1.2)]
    t = grid(points, stop=20e-9)
    v = evaluate(t, points)
    assert swing(t, v, 2e-9, 10e-9) == pytest.approx(0.05, rel=1e-9)
    assert swing(t, v, 5.5e-9, 10e-9) == pytest.approx(0.025, rel=1e-9)


# Power

def test_power_is_time_weighted_and_summed():
    t = np.concatenate([np.linspace(0, 10e-9, 3), np.linspace(10.01e-9, 20e-9, 300)])
    current = np.where(t <= 10e-9, 1e-3, 3e-3)
    mean = mean_power(t, [(1.8, current)], 0, 20e-9)
    assert mean == pytest.approx(1.8 * 2e-3, rel=2e-3)
    both = mean_power(t, [(1.8, current), (np.full(t.size, 1.2), np.full(t.size, 0.5e-3))], 0, 20e-9)
    assert both == pytest.approx(1.8 * 2e-3 + 0.6e-3, rel=2e-3)
    with pytest.raises(MeasurementError, match="no supply"):
        mean_power(t, [], 0, 20e-9)


# Delay

def slice_waveforms(delays, start_level=0, extra=()):
    """Clock, an input alternating +-5 mV about the tap, and an output that follows it.

    The output crosses mid-rail delays[k] after edge k; extra adds (time, level) changes.
    """
    first = 1e-9
    cycles = len(delays)
    edges = first + PERIOD * np.arange(cycles)
    decisions = (np.arange(cycles) + 1 - start_level) % 2
    vin = [(0.0, 0.9375 + (5e-3 if decisions[0] else -5e-3))]
    for edge, decision in zip(edges, decisions):
        level = 0.9375 + (5e-3 if decision else -5e-3)
        vin += [(edge - PERIOD / 2, vin[-1][1]), (edge - PERIOD / 2 + EDGE, level)]
    events = [(edge + lag - EDGE / 2, decision) for edge, lag, decision in zip(edges, delays, decisions)]
    events = sorted(events + list(extra))
    q = digital([time for time, _ in events], [level for _, level in events], first=start_level)
    clk = clock(cycles)
    t = grid(clk, vin, q, stop=first + PERIOD * cycles + 0.2e-9)
    return t, evaluate(t, clk), evaluate(t, vin), evaluate(t, q), decisions


def alternating(rise, fall, cycles=6):
    return [rise if k % 2 == 0 else fall for k in range(cycles)]


@pytest.mark.parametrize("rise, fall", [(0.6e-9, 0.9e-9), (0.9e-9, 0.6e-9)])
def test_delay_reports_worse_edge_in_both_orders(rise, fall):
    t, clk, vin, q, decisions = slice_waveforms(alternating(rise, fall))
    expected = expected_decisions(t, clk, vin, 0.9375, VDD, 0, 26e-9)
    assert expected.tolist() == decisions.tolist()
    result = delay(t, clk, q, expected, VDD, 0, 26e-9)
    assert result.rise == pytest.approx(rise, abs=1e-13)
    assert result.fall == pytest.approx(fall, abs=1e-13)
    assert result.worst == pytest.approx(max(rise, fall), abs=1e-13)


def test_delay_takes_worst_cycle():
    lags = [0.5e-9, 0.8e-9, 0.7e-9, 0.65e-9, 0.6e-9, 0.75e-9]
    t, clk, vin, q, _ = slice_waveforms(lags)
    expected = expected_decisions(t, clk, vin, 0.9375, VDD, 0, 26e-9)
    result = delay(t, clk, q, expected, VDD, 0, 26e-9)
    assert result.cycles == pytest.approx(lags, abs=1e-13)
    assert (result.rise, result.fall) == pytest.approx((0.7e-9, 0.8e-9), abs=1e-13)


def test_delay_counts_last_crossing_after_glitch():
    edge = 1e-9 + 2 * PERIOD
    glitch = [(edge + 0.8e-9 - EDGE / 2, 0), (edge + 1.25e-9 - EDGE / 2, 1)]
    t, clk, vin, q, decisions = slice_waveforms(alternating(0.4e-9, 0.6e-9), extra=glitch)
    assert decisions[2] == 1
    expected = expected_decisions(t, clk, vin, 0.9375, VDD, 0, 26e-9)
    result = delay(t, clk, q, expected, VDD, 0, 26e-9)
    assert result.rise == pytest.approx(1.25e-9, abs=1e-13)
    assert result.fall == pytest.approx(0.6e-9, abs=1e-13)


def test_delay_fails_on_swapped_sign():
    t, clk, vin, q, _ = slice_waveforms(alternating(0.6e-9, 0.9e-9))
    expected = expected_decisions(t, clk, 2 * 0.9375 - vin, 0.9375, VDD, 0, 26e-9)
    with pytest.raises(MeasurementError, match="never"):
        delay(t, clk, q, expected, VDD, 0, 26e-9)
    with pytest.raises(MeasurementError, match="never"):
        delay(t, clk, VDD - q, 1 - expected, VDD, 0, 26e-9)


def test_delay_fails_on_stuck_output():
    t, clk, vin, q, _ = slice_waveforms(alternating(0.6e-9, 0.9e-9))
    expected = expected_decisions(t, clk, vin, 0.9375, VDD, 0, 26e-9)
    with pytest.raises(MeasurementError, match="never"):
        delay(t, clk, np.zeros(t.size), expected, VDD, 0, 26e-9)


def test_delay_fails_when_output_falls_back():
    edge = 1e-9 + 2 * PERIOD
    t, clk, vin, q, _ = slice_waveforms(alternating(0.6e-9, 0.9e-9), extra=[(edge + 3e-9, 0)])
    expected = expected_decisions(t, clk, vin, 0.9375, VDD, 0, 26e-9)
    with pytest.raises(MeasurementError, match="ends the cycle"):
        delay(t, clk, q, expected, VDD, 0, 26e-9)


def test_delay_fails_when_output_stalls_mid_rail():
    t, clk, vin, q, _ = slice_waveforms(alternating(0.6e-9, 0.9e-9))
    expected = expected_decisions(t, clk, vin, 0.9375, VDD, 0, 26e-9)
    with pytest.raises(MeasurementError, match="ends the cycle"):
        delay(t, clk, np.minimum(q, 0.6 * VDD), expected, VDD, 0, 26e-9)


def test_delay_needs_a_following_edge_and_both_directions():
    t, clk, vin, q, _ = slice_waveforms(alternating(0.6e-9, 0.9e-9, cycles=4))
    expected = expected_decisions(t, clk, vin, 0.9375, VDD, 0, t[-1])
    with pytest.raises(MeasurementError, match="no following clock edge"):
        delay(t, clk, q, expected, VDD, 0, t[-1])
    expected = expected_decisions(t, clk, vin, 0.9375, VDD, 0, 3e-9)
    with pytest.raises(MeasurementError, match="both a rising and a falling"):
        delay(t, clk, q, expected, VDD, 0, 3e-9)
    with pytest.raises(MeasurementError, match="no rising clock edge"):
        expected_decisions(t, clk, vin, 0.9375, VDD, 2e-9, 5e-9)
    with pytest.raises(MeasurementError, match="expected decisions"):
        delay(t, clk, q, expected[:0], VDD, 0, 3e-9)


# Trip point

def test_trip_point_is_midpoint_either_direction():
    levels = 0.9375 + 1e-4 * np.arange(-50, 51)
    decisions = (levels > 0.9375 - 2.34e-3).astype(int)
    trip = trip_point(levels, decisions)
    assert (trip - 0.9375) * 1e3 == pytest.approx(-2.35, abs=1e-6)
    assert trip_point(levels[::-1], decisions[::-1]) == pytest.approx(trip, abs=1e-12)


def test_trip_point_uses_code_density_on_noisy_record():
    levels = 1e-4 * np.arange(20)
    decisions = (levels > 1.05e-3).astype(int)
    decisions[9], decisions[12] = 1, 0
    assert trip_point(levels, decisions) == pytest.approx(1.05e-3, abs=1e-12)


def test_trip_point_fails_without_switch_or_with_reversed_polarity():
    levels = 1e-4 * np.arange(20)
    with pytest.raises(MeasurementError, match="never switch"):
        trip_point(levels, np.ones(20, dtype=int))
    with pytest.raises(MeasurementError, match="never switch"):
        trip_point(levels, np.zeros(20, dtype=int))
    with pytest.raises(MeasurementError, match="polarity"):
        trip_point(levels, (levels < 1e-3).astype(int))
    with pytest.raises(MeasurementError, match="neither 0 nor 1"):
        trip_point(levels, np.full(20, 2))


# Ramp

def ideal_codes(levels, points=RAMP_POINTS):
    inputs = RAMP_START + RAMP_STEP * np.arange(points)
    return np.searchsorted(np.asarray(levels), inputs, side="right")


def test_ramp_recovers_ideal_levels():
    ramp = ramp_analysis(RAMP_START, RAMP_STEP, ideal_codes(TRUE_LEVELS))
    assert ramp.levels == pytest.approx(TRUE_LEVELS, abs=1e-12)
    assert ramp.lsb == pytest.approx(LSB, rel=1e-9)
    assert np.abs(ramp.dnl).max() == pytest.approx(0, abs=1e-9)
    assert ramp.dnl_figure == pytest.approx(1 / 15, rel=1e-9)
    assert ramp.missing_codes == 0


def test_ramp_flags_wide_code():
    levels = TRUE_LEVELS.copy()
    levels[7] += 0.53 * LSB
    ramp = ramp_analysis(RAMP_START, RAMP_STEP, ideal_codes(levels))
    assert ramp.dnl_figure > 0.5
    assert ramp.dnl[6] == pytest.approx(0.53, abs=1 / 15)
    assert ramp.dnl[7] == pytest.approx(-0.53, abs=1 / 15)
    assert np.abs(np.delete(ramp.dnl, [6, 7])).max() < 1e-9


@pytest.mark.parametrize("shift, middle", [(0.3, -0.6), (-0.3, 0.6)])
def test_ramp_dnl_figure_takes_largest_magnitude(shift, middle):
    levels = TRUE_LEVELS.copy()
    levels[7] += shift * LSB
    levels[8] -= shift * LSB
    ramp = ramp_analysis(RAMP_START, RAMP_STEP, ideal_codes(levels))
    assert ramp.dnl[7] == pytest.approx(middle, abs=1 / 15)
    assert ramp.dnl_figure == pytest.approx(abs(ramp.dnl[7]) + 1 / 15, abs=1e-9)
    assert ramp.dnl_figure > 0.6


def test_ramp_counts_missing_codes():
    levels = TRUE_LEVELS.copy()
    levels[4] = levels[5]
    ramp = ramp_analysis(RAMP_START, RAMP_STEP, ideal_codes(levels))
    assert ramp.missing_codes == 1
    assert ramp.dnl[4] == pytest.approx(-1, abs=1e-9)


def test_ramp_fails_on_transition_outside_or_bad_code():
    codes = ideal_codes(TRUE_LEVELS)
    with pytest.raises(MeasurementError, match="transition 1 "):
        ramp_analysis(RAMP_START, RAMP_STEP, np.maximum(codes, 1))
    with pytest.raises(MeasurementError, match="transition 15 "):
        ramp_analysis(RAMP_START, RAMP_STEP, np.minimum(codes, 14))
    with pytest.raises(MeasurementError, match="whole number"):
        ramp_analysis(RAMP_START, RAMP_STEP, np.append(codes, 16))
    with pytest.raises(MeasurementError, match="whole number"):
        ramp_analysis(RAMP_START, RAMP_STEP, np.append(codes, -1))


def test_staircase_fit_and_rejections():
    levels = RAMP_START + RAMP_STEP * np.arange(RAMP_POINTS)
    assert staircase(levels) == pytest.approx((RAMP_START, RAMP_STEP), rel=1e-9)
    with pytest.raises(MeasurementError, match="do not ascend"):
        staircase(levels[::-1])
    bent = levels.copy()
    bent[100] += 0.2 * RAMP_STEP
    with pytest.raises(MeasurementError, match="cycle 100"):
        staircase(bent)


@pytest.mark.parametrize("offset", [0.139, -0.139])
def test_agreement_of_model_off_by_0_139_lsb(offset):
    codes = ideal_codes(TRUE_LEVELS)
    gap = agreement(TRUE_LEVELS + offset * LSB, RAMP_START, RAMP_STEP, codes)
    assert 0.139 <= gap <= 0.139 + 1 / 15


def test_agreement_fails_model_off_by_0_195_lsb():
    codes = ideal_codes(TRUE_LEVELS)
    assert agreement(TRUE_LEVELS + 0.195 * LSB, RAMP_START, RAMP_STEP, codes) > 0.15
    assert agreement(TRUE_LEVELS - 0.195 * LSB, RAMP_START, RAMP_STEP, codes) > 0.15


@pytest.mark.parametrize("first, second", [(0.1, -0.2), (-0.2, 0.1), (0.2, -0.1), (-0.1, 0.2)])
def test_agreement_takes_largest_gap(first, second):
    model = TRUE_LEVELS.copy()
    model[2] += first * LSB
    model[9] += second * LSB
    gap = agreement(model, RAMP_START, RAMP_STEP, ideal_codes(TRUE_LEVELS))
    assert gap == pytest.approx(0.2 + 1 / 30, abs=1e-9)


def test_agreement_needs_fifteen_levels():
    with pytest.raises(MeasurementError, match="15 finite"):
        agreement(TRUE_LEVELS[:14], RAMP_START, RAMP_STEP, ideal_codes(TRUE_LEVELS))


# Converter record

def converter_waveforms(levels=TRUE_LEVELS, latency=2, points=RAMP_POINTS, mid_bit=None):
    """Clock, staircase input and four output bits delayed by latency cycles."""
    first = 1e-9
    edges = first + PERIOD * np.arange(points)
    inputs = RAMP_START + RAMP_STEP * np.arange(points)
    source = [(0.0, inputs[0])]
    for edge, value in zip(edges[1:], inputs[1:]):
        source += [(edge - PERIOD / 2, source[-1][1]), (edge - PERIOD / 2 + EDGE, value)]
    codes = np.searchsorted(np.asarray(levels), inputs, side="right")
    changes = edges + latency * PERIOD + 0.4e-9
    bits = [digital(changes, (codes >> weight) & 1) for weight in range(4)]
    stop = edges[-1] + (latency + 1) * PERIOD
    clk = clock(points + latency + 1)
    t = grid(clk, source, *bits, stop=stop)
    columns = {"v(clk)": evaluate(t, clk), "v(vin)": evaluate(t, source)}
    for weight, bit in enumerate(bits):
        columns[f"v(d{weight})"] = evaluate(t, bit)
    if mid_bit is not None:
        columns["v(d1)"][np.abs(t - mid_bit) < 0.3e-9] = 0.5 * VDD
    columns["i(vdd)"] = np.full(t.size, -1.5e-3)
    return t, columns, edges, codes


def test_record_alignment_and_bits():
    t, columns, edges, codes = converter_waveforms()
    levels, times = sample_record(t, columns["v(clk)"], columns["v(vin)"], VDD,
                                  0, edges[-1] + 1e-10, PERIOD, 2, 2.5e-9)
    assert levels == pytest.approx(RAMP_START + RAMP_STEP * np.arange(RAMP_POINTS), abs=1e-12)
    assert times == pytest.approx(edges + 2 * PERIOD + 2.5e-9, abs=1e-15)
    bits = [columns[f"v(d{weight})"] for weight in range(4)]
    assert codes_from_bits(t, bits, times, VDD).tolist() == codes.tolist()
    assert codes_from_bits(t, bits[::-1], times, VDD).tolist() != codes.tolist()
    early = codes_from_bits(t, bits, times - PERIOD, VDD)
    assert early.tolist() != codes.tolist()


def test_record_rejections():
    t, columns, edges, _ = converter_waveforms(mid_bit=1e-9 + 100 * PERIOD + 2 * PERIOD + 2.5e-9)
    clk, vin = columns["v(clk)"], columns["v(vin)"]
    levels, times = sample_record(t, clk, vin, VDD, 0, edges[-1] + 1e-10, PERIOD, 2, 2.5e-9)
    bits = [columns[f"v(d{weight})"] for weight in range(4)]
    with pytest.raises(MeasurementError, match="bit 1 reads 0.9 V"):
        codes_from_bits(t, bits, times, VDD)
    with pytest.raises(MeasurementError, match="not 2.5e-09 s apart"):
        sample_record(t, clk, vin, VDD, 0, edges[-1] + 1e-10, PERIOD / 2, 2, 2.5e-9)
    with pytest.raises(MeasurementError, match="outside the record"):
        sample_record(t, clk, vin, VDD, 0, edges[-1] + 1e-10, PERIOD, 3, 2.5e-9)


# Command line

def kickback_file(tmp_path):
    t = np.sort(np.random.default_rng(3).uniform(0, 60e-9, 600))
    bump = np.where(np.abs(t - 30e-9) < 0.2e-9, -0.412e-3, 0.0)
    columns = {"v(xdut.inp)": 1.2 + bump, "v(src)": np.full(t.size, 1.2), "v(xdut.inn)": np.full(t.size, 1.4625 + 8e-3)}
    return write_wrdata(tmp_path / "kick.txt", t, columns)


def test_cli_kickback(tmp_path, capsys):
    path = kickback_file(tmp_path)
    status, out, err = run(["kickback", path, "--start", "20n", "--stop", "50n",
                            "--input", "v(xdut.inp)", "--input-ref", "v(src)",
                            "--tap", "v(xdut.inn)", "--tap-ref", "1.4625"], capsys)
    assert status == 0 and err == ""
    assert out.splitlines()[0] == "kickback.input_mv = 0.412"
    assert figures(out)["kickback.tap_mv"] == pytest.approx(8.0, abs=0.01)

    status, out, _ = run(["kickback", path, "--start", "20n", "--stop", "50n", "--tap", "v(xdut.inn)",
                          "--tap-ref", "1.4625", "--tap-name", "kickback.other_mv"], capsys)
    assert status == 0 and list(figures(out)) == ["kickback.other_mv"]


def test_cli_delay(tmp_path, capsys):
    t, clk, vin, q, _ = slice_waveforms(alternating(0.7e-9, 1.1e-9))
    path = write_wrdata(tmp_path / "delay.txt", t, {"v(clk)": clk, "v(inp)": vin, "v(q)": q})
    status, out, _ = run(["delay", path, "--start", "0", "--stop", "26n", "--clock", "v(clk)", "--vdd", "1.8",
                          "--output", "v(q)", "--input", "v(inp)", "--tap", "0.9375"], capsys)
    assert status == 0
    values = figures(out)
    assert values["delay.valid_ns"] == pytest.approx(1.1, abs=1e-4)
    assert values["delay.rise_ns"] == pytest.approx(0.7, abs=1e-4)
    assert values["delay.fall_ns"] == pytest.approx(1.1, abs=1e-4)


def test_cli_trip(tmp_path, capsys):
    cycles = 40
    first = 1e-9
    edges = first + PERIOD * np.arange(cycles)
    differences = 1e-4 * (np.arange(cycles) - 20)
    source = [(0.0, 1.4625 + differences[0])]
    for edge, value in zip(edges[1:], differences[1:]):
        source += [(edge - PERIOD / 2, source[-1][1]), (edge - PERIOD / 2 + EDGE, 1.4625 + value)]
    decisions = (differences > 0.83e-3).astype(int)
    q = digital(edges + 0.8e-9, decisions)
    clk = clock(cycles)
    t = grid(clk, source, q, stop=edges[-1] + PERIOD)
    path = write_wrdata(tmp_path / "trip.txt", t, {"v(clk)": evaluate(t, clk), "v(inp)": evaluate(t, source),
                                                   "v(q)": evaluate(t, q)})
    status, out, _ = run(["trip", path, "--start", "0", "--stop", f"{edges[-1] + 1e-10}", "--clock", "v(clk)",
                          "--vdd", "1.8", "--period", "5n", "--latency", "0", "--offset", "4n",
                          "--output", "v(q)", "--input", "v(inp)", "--tap", "1.4625"], capsys)
    assert status == 0
    assert figures(out) == {"offset.offset_mv": pytest.approx(0.85, abs=1e-6)}


def test_cli_ramp(tmp_path, capsys):
    levels = TRUE_LEVELS.copy()
    levels[7] += 0.53 * LSB
    t, columns, edges, _ = converter_waveforms(levels)
    path = write_wrdata(tmp_path / "ramp.txt", t, columns)
    model = tmp_path / "model.txt"
    model.write_text("model.enob_bits = 3.9\n" + "".join(
        f"model.level_{k}_v = {value + 0.139 * LSB:.9f}\n" for k, value in enumerate(TRUE_LEVELS, start=1)))
    status, out, err = run(["ramp", path, "--start", "0", "--stop", f"{edges[-1] + 1e-10}", "--clock", "v(clk)",
                            "--vdd", "1.8", "--period", "5n", "--latency", "2", "--offset", "2.5n",
                            "--input", "v(vin)", "--bits", "v(d0)", "v(d1)", "v(d2)", "v(d3)", "--cycles", "256",
                            "--supply", "1.8:-i(vdd)", "--model-levels", model], capsys)
    assert status == 0, err
    values = figures(out)
    assert values["ramp.level_1_v"] == pytest.approx(0.9375, abs=1e-6)
    assert values["ramp.level_8_v"] == pytest.approx(1.22, abs=1e-6)
    assert values["ramp.level_15_v"] == pytest.approx(1.4625, abs=1e-6)
    assert values["ramp.lsb_v"] == pytest.approx(LSB, rel=1e-5)
    assert values["ramp.dnl_lsb"] == pytest.approx(0.6, abs=1e-4)
    assert values["ramp.missing_codes"] == 0
    assert values["ramp.power_mw"] == pytest.approx(2.7, rel=1e-6)
    far_edge = 1.22 + RAMP_STEP / 2
    assert values["model.transition_error_lsb"] == pytest.approx((far_edge - TRUE_LEVELS[7]) / LSB - 0.139, abs=1e-4)
    assert len(values) == 15 + 5


def test_cli_power_and_swing(tmp_path, capsys):
    t = np.concatenate([np.linspace(0, 10e-9, 3), np.linspace(10.01e-9, 20e-9, 300)])
    columns = {"v(vdd)": np.full(t.size, 1.8), "i(vdd)": np.where(t <= 10e-9, -1e-3, -3e-3),
               "acm": 0.9 + 0.02 * np.sin(t / 1e-9)}
    path = write_wrdata(tmp_path / "supply.txt", t, columns)
    status, out, _ = run(["power", path, "--start", "0", "--stop", "20n", "--supply", "v(vdd):-i(vdd)"], capsys)
    assert status == 0
    assert figures(out)["ramp.power_mw"] == pytest.approx(3.6, rel=2e-3)
    status, out, _ = run(["swing", path, "--start", "0", "--stop", "20n", "--signal", "acm"], capsys)
    assert status == 0
    assert figures(out)["swing.cm_mv"] == pytest.approx(40, abs=0.1)


@pytest.mark.parametrize("change", [
    ["--input", "v(xdut.absent)"],
    ["--stop", "70n"],
    ["--tap-ref", "v(nowhere)"],
])
def test_cli_fails_without_figures(tmp_path, capsys, change):
    path = kickback_file(tmp_path)
    options = {"--start": "20n", "--stop": "50n", "--input": "v(xdut.inp)", "--input-ref": "v(src)",
               "--tap": "v(xdut.inn)", "--tap-ref": "1.4625"}
    options[change[0]] = change[1]
    status, out, err = run(["kickback", path, *[item for pair in options.items() for item in pair]], capsys)
    assert status != 0 and out == "" and "habcom_meas kickback:" in err


def test_cli_fails_on_garbled_bit_and_bad_model(tmp_path, capsys):
    t, columns, edges, _ = converter_waveforms(mid_bit=1e-9 + 100 * PERIOD + 2 * PERIOD + 2.5e-9)
    path = write_wrdata(tmp_path / "ramp.txt", t, columns)
    options = ["ramp", path, "--start", "0", "--stop", f"{edges[-1] + 1e-10}", "--clock", "v(clk)", "--vdd", "1.8",
               "--period", "5n", "--latency", "2", "--offset", "2.5n", "--input", "v(vin)",
               "--bits", "v(d0)", "v(d1)", "v(d2)", "v(d3)"]
    status, out, err = run(options, capsys)
    assert status != 0 and out == "" and "between the logic levels" in err

    t, columns, edges, _ = converter_waveforms()
    path = write_wrdata(tmp_path / "ramp.txt", t, columns)
    model = tmp_path / "model.txt"
    model.write_text("".join(f"model.level_{k}_v = 1.0\n" for k in range(1, 15)))
    status, out, err = run([*options, "--model-levels", model], capsys)
    assert status != 0 and out == "" and "14 transition levels" in err
    status, out, err = run([*options, "--cycles", "255"], capsys)
    assert status != 0 and out == "" and "256 clock edges" in err


def test_module_entry_point(tmp_path):
    command = [sys.executable, "-m", "habcom_meas", "swing", str(tmp_path / "absent.txt"),
               "--start", "0", "--stop", "1n", "--signal", "acm"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)
    assert result.returncode != 0 and result.stdout == "" and "cannot read" in result.stderr
