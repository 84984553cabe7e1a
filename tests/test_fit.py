"""Tests of the model's fits on waveforms with known answers."""

import numpy as np
import pytest

from habcom_meas import MeasurementError
from habcom_meas.fit import (input_capacitance, ladder_coupling, nelder_mead, preamp_fit, preamp_response,
                             resolve_fit, switch_timing)
from habcom_meas.spectrum import enob, ideal_codes, sine_fit
from habcom_meas.transfer import trip_point

FREQUENCY = 200e6 * 4 / 9
VDD = 1.8


def square(t, first, high=2.5e-9, period=5e-9, edge=20e-12):
    """A clock at vdd with linear edges, rising at first + k period."""
    phase = np.mod(t - first, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high) / edge, 0, 1)
    return VDD * (rise - fall)


def grid(stop=61e-9, step=2e-12):
    return np.arange(0, stop, step)


# Switch timing

def test_switch_timing_reads_each_delay():
    t = grid()
    pin = square(t, 1.07e-9)
    clk = square(t, 1.07e-9 + 0.56e-9)
    conn = VDD - square(t, 1.07e-9 + 0.33e-9, high=2.5e-9 + 0.87e-9)
    timing = switch_timing(t, pin, clk, conn, VDD, 15e-9, 60e-9)
    # the 50% points lie half an edge after first
    assert timing.pin == pytest.approx(0.08e-9, abs=2e-12)
    assert timing.chain == pytest.approx(0.56e-9, abs=2e-12)
    assert timing.aperture == pytest.approx(0.33e-9, abs=2e-12)
    assert timing.reconnect == pytest.approx(1.2e-9, abs=2e-12)


def test_switch_timing_refuses_a_moving_edge():
    t = grid()
    pin = square(t, 1.07e-9)
    clk = square(t, 1.07e-9 + 0.56e-9) * (t < 30e-9) + square(t, 1.07e-9 + 0.66e-9) * (t >= 30e-9)
    with pytest.raises(MeasurementError, match="chain moves"):
        switch_timing(t, pin, clk, VDD - square(t, 1.4e-9), VDD, 15e-9, 60e-9)


# Input capacitance and the ladder

def rc_node(t, source, resistance, capacitance):
    """Exact response of source through resistance into capacitance, on a uniform grid."""
    alpha = 1 - np.exp(-(t[1] - t[0]) / (resistance * capacitance))
    node = np.empty_like(source)
    value = source[0]
    for index, level in enumerate(source):
        value += (level - value) * alpha
        node[index] = value
    return node


def test_input_capacitance_of_an_rc():
    t = grid(step=1e-12)
    source = 1.2 + 0.3 * np.sin(2 * np.pi * FREQUENCY * t)
    node = rc_node(t, source, 1e3, 300e-15)
    assert input_capacitance(t, source, node, 1e3, FREQUENCY, 15e-9, 60e-9) == pytest.approx(300e-15, rel=0.01)
    # a factor of 2 in the resistance must show
    assert input_capacitance(t, source, node, 2e3, FREQUENCY, 15e-9, 60e-9) == pytest.approx(150e-15, rel=0.01)


def test_ladder_coupling_recovers_the_network():
    t = grid(step=1e-12)
    vin = 1.2 + 0.3 * np.sin(2 * np.pi * FREQUENCY * t)
    feed, low, unit, feed_ohm, tap_c, couple_c = 1.2, 1.1625, 200.0, 800.0, 5e-12, 40e-15
    parallel = unit * feed_ohm / (unit + feed_ohm)
    level = (feed * unit + low * feed_ohm) / (unit + feed_ohm)
    # C dv/dt = (level - v) / Rp + Cc d(vin - v)/dt
    tap = np.empty_like(vin)
    value, step = level, t[1] - t[0]
    for index in range(1, t.size):
        value += ((level - value) / parallel * step + couple_c * (vin[index] - vin[index - 1])) / (tap_c + couple_c)
        tap[index] = value
    tap[0] = level
    fitted = ladder_coupling(t, vin, tap, feed, low, feed_ohm, FREQUENCY, 15e-9, 60e-9)
    assert fitted.unit_ohm == pytest.approx(unit, rel=0.01)
    assert fitted.coupling_farad == pytest.approx(couple_c, rel=0.02)
    assert fitted.tap_farad == pytest.approx(tap_c, rel=0.02)


def test_ladder_coupling_refuses_a_tap_outside_its_feeds():
    t = grid()
    vin = 1.2 + 0.3 * np.sin(2 * np.pi * FREQUENCY * t)
    with pytest.raises(MeasurementError, match="outside"):
        ladder_coupling(t, vin, np.full(t.size, 1.25), 1.2, 1.1625, 800, FREQUENCY, 15e-9, 60e-9)


# Preamplifier

def test_preamp_fit_recovers_a_known_preamplifier():
    step = 10e-12
    t = np.arange(15e-9, 40e-9, step)
    drive = 0.3 * np.sin(2 * np.pi * FREQUENCY * t)
    conn = VDD - square(t, 1.33e-9, high=3.37e-9)
    closed = conn > VDD / 2
    known = (2.5, 0.28, 0.8e-9, 0.6e-9, 0.85, 2e-3)
    output = preamp_response(known, drive, closed, 0.0, step)
    fitted = preamp_fit(t, drive, output, conn, VDD, t[0], t[-1], step)
    assert fitted.gain == pytest.approx(2.5, rel=0.05)
    assert fitted.tau_track == pytest.approx(0.8e-9, rel=0.05)
    assert fitted.swing == pytest.approx(0.28, rel=0.05)
    assert fitted.offset == pytest.approx(2e-3, abs=0.5e-3)


def test_preamp_fit_needs_the_switches_to_move():
    t = np.arange(15e-9, 20e-9, 10e-12)
    with pytest.raises(MeasurementError, match="never change"):
        preamp_fit(t, 0 * t, 0 * t, np.full(t.size, VDD), VDD, t[0], t[-1])


def test_nelder_mead_finds_a_quadratic_minimum():
    best, value = nelder_mead(lambda x: (x[0] - 3) ** 2 + 4 * (x[1] + 1) ** 2, [0.0, 0.0], [1.0, 1.0])
    assert best == pytest.approx([3, -1], abs=1e-3)
    assert value < 1e-6


# Latch delay

def decisions(overdrives, t0, tau, first=1.6e-9):
    """Slice clock and q for a sequence of overdrives, one each period."""
    t = grid(stop=5e-9 * (len(overdrives) + 2), step=2e-12)
    clk = square(t, first)
    q = np.zeros(t.size)
    level = 0.0
    for cycle, overdrive in enumerate(overdrives):
        edge = first + 5e-9 * cycle
        when = edge + t0 + tau * np.log(1e-3 / abs(overdrive))
        target = VDD if overdrive > 0 else 0.0
        q = np.where(t >= when, target, q) if cycle == 0 else np.where(t >= when, target, q)
        level = target
    drive = np.zeros(t.size)
    for cycle, overdrive in enumerate(overdrives):
        drive[t >= first + 5e-9 * cycle - 1e-9] = overdrive
    return t, clk, q, drive, level


def test_resolve_fit_recovers_t0_and_tau():
    overdrives = [40e-3, -40e-3, 12e-3, -12e-3, 4e-3, -4e-3, 1.2e-3, -1.2e-3]
    t, clk, q, drive, _ = decisions(overdrives, 0.75e-9, 20e-12)
    fitted = resolve_fit(t, clk, q, drive, VDD, 1e-9, t[-1])
    # from the clock's 50% point, half an edge after first
    assert fitted.t0 == pytest.approx(0.74e-9, abs=3e-12)
    assert fitted.tau == pytest.approx(20e-12, rel=0.05)
    assert fitted.points == len(overdrives)


def test_resolve_fit_needs_enough_moving_cycles():
    overdrives = [40e-3, 40e-3, 40e-3, -40e-3, -40e-3, -40e-3]
    t, clk, q, drive, _ = decisions(overdrives, 0.75e-9, 20e-12)
    with pytest.raises(MeasurementError, match="only 2"):
        resolve_fit(t, clk, q, drive, VDD, 1e-9, t[-1])


# ENOB

def test_enob_of_an_ideal_quantiser():
    samples, cycles = 4096, 1847
    levels = 1.2 + 0.3 * np.sin(2 * np.pi * cycles * np.arange(samples) / samples)
    assert enob(ideal_codes(levels, 0.9, 1.5), cycles) == pytest.approx(3.958, abs=0.005)
    # 3 bits of the same input read near one bit less
    assert enob(ideal_codes(levels, 0.9, 1.5, bits=3), cycles) == pytest.approx(2.96, abs=0.05)


def test_sine_fit_reads_amplitude_and_refuses_bad_records():
    samples, cycles = 256, 31
    values = 7.5 + 4.0 * np.cos(2 * np.pi * cycles * np.arange(samples) / samples + 0.3)
    mean, amplitude, residual = sine_fit(values, cycles)
    assert mean == pytest.approx(7.5) and amplitude == pytest.approx(4.0)
    assert np.abs(residual).max() < 1e-9
    with pytest.raises(MeasurementError):
        sine_fit(values[:4], cycles)
    with pytest.raises(MeasurementError):
        sine_fit(np.where(np.arange(samples) == 3, np.nan, values), cycles)
    with pytest.raises(MeasurementError, match="exactly"):
        enob(values, cycles)


# Trip point for the model, which may toggle

def test_trip_point_without_polarity_takes_a_toggling_comparator():
    levels = np.arange(-7, 2) * 1e-3
    # a slow comparator flips every cycle about its trip point
    assert trip_point(levels, [1, 0, 1, 0, 1, 0, 1, 0, 1], polarity=False) == pytest.approx(-3.5e-3)
    assert trip_point(levels, [0, 0, 0, 0, 0, 1, 1, 1, 1], polarity=False) == pytest.approx(-2.5e-3)
    with pytest.raises(MeasurementError, match="polarity"):
        trip_point(levels, [1, 0, 1, 0, 1, 0, 1, 0, 0])


def test_trip_point_without_polarity_needs_both_decisions():
    levels = np.arange(-7, 2) * 1e-3
    with pytest.raises(MeasurementError, match="never switch"):
        trip_point(levels, [1] * 9, polarity=False)
    with pytest.raises(MeasurementError, match="neither"):
        trip_point(levels, [0, 0, 0, 2, 1, 1, 1, 1, 1], polarity=False)
