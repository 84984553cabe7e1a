"""Tests of the ladder tap movement under a sine input."""

import numpy as np
import pytest

from habcom_meas import MeasurementError
from habcom_meas.__main__ import main
from habcom_meas.tone import tap_movement, tone
from wrdata import write_wrdata

FREQUENCY = 200e6 * 4 / 9
START = 45e-9
STOP = 90e-9


def time_base(stop=95e-9, seed=5):
    """Uneven steps, as the simulator takes them."""
    rng = np.random.default_rng(seed)
    return np.unique(np.round(np.concatenate(([0.0, stop], rng.uniform(0, stop, 20000))), 14))


def sine(t, amplitude, phase_deg=0.0, mean=1.2, frequency=FREQUENCY):
    return mean + amplitude * np.cos(2 * np.pi * frequency * t + np.radians(phase_deg))


def kicks(t, height=3e-3):
    """A short pulse after every 200 MHz clock edge, like the comparators' kickback."""
    phase = np.mod(t - 1.5e-9, 5e-9)
    return np.where(phase < 0.3e-9, height * (1 - phase / 0.3e-9), 0.0)


# Single tone

def test_tone_reads_amplitude_and_phase():
    t = time_base()
    mean, amplitude, phase = tone(t, sine(t, 0.024, 38.0, mean=1.2) + kicks(t), FREQUENCY, START, STOP)
    expected_phase = np.radians(38.0) + 2 * np.pi * FREQUENCY * START
    assert amplitude == pytest.approx(0.024, rel=2e-3)
    assert np.angle(np.exp(1j * (phase - expected_phase))) == pytest.approx(0.0, abs=2e-3)
    assert mean == pytest.approx(1.2 + 3e-3 * 0.3 / 5 / 2, abs=2e-5)


def test_tone_needs_whole_periods():
    t = time_base()
    with pytest.raises(MeasurementError, match="not a whole number"):
        tone(t, sine(t, 0.01), FREQUENCY, START, STOP - 2e-9)


def test_tone_needs_a_positive_frequency_and_a_window_inside():
    t = time_base()
    with pytest.raises(MeasurementError, match="not positive"):
        tone(t, sine(t, 0.01), 0.0, START, STOP)
    with pytest.raises(MeasurementError, match="not inside"):
        tone(t, sine(t, 0.01), FREQUENCY, START, 180e-9)


# Tap movement

def test_taps_lead_lag_and_worst():
    t = time_base()
    vin = sine(t, 0.3)
    taps = [sine(t, 0.016, 38.0, 1.35) + kicks(t), sine(t, 0.024, -20.0, 1.2) + kicks(t), sine(t, 0.004, 0.0, 1.05)]
    result = tap_movement(t, vin, taps, FREQUENCY, START, STOP)
    assert result.amplitudes == pytest.approx([0.016, 0.024, 0.004], rel=3e-3)
    assert result.leads == pytest.approx([38.0, -20.0, 0.0], abs=0.2)
    assert result.worst == 1
    assert result.input_amplitude == pytest.approx(0.3, rel=1e-3)
    assert result.peaks[0] == pytest.approx(0.016 + 3e-3, abs=1e-3)

    reversed_result = tap_movement(t, vin, taps[::-1], FREQUENCY, START, STOP)
    assert reversed_result.worst == 1
    assert reversed_result.amplitudes[::-1] == pytest.approx(result.amplitudes)

    first_result = tap_movement(t, vin, [taps[1], taps[2], taps[0]], FREQUENCY, START, STOP)
    assert first_result.worst == 0


def test_taps_need_a_clean_input_sine():
    t = time_base()
    square = 1.2 + 0.3 * np.sign(np.cos(2 * np.pi * FREQUENCY * t))
    with pytest.raises(MeasurementError, match="departs from a sine"):
        tap_movement(t, square, [sine(t, 0.01)], FREQUENCY, START, STOP)
    with pytest.raises(MeasurementError, match="no tone"):
        tap_movement(t, np.full(t.size, 1.2), [sine(t, 0.01)], FREQUENCY, START, STOP)
    with pytest.raises(MeasurementError, match="no tap"):
        tap_movement(t, sine(t, 0.3), [], FREQUENCY, START, STOP)
    with pytest.raises(MeasurementError, match="tap 2 has"):
        tap_movement(t, sine(t, 0.3), [sine(t, 0.01), np.zeros(5)], FREQUENCY, START, STOP)


# Command line

def taps_file(tmp_path, drop=None):
    t = time_base()
    columns = {"v(vin)": sine(t, 0.3)}
    amplitudes = {4: 0.020, 8: 0.024, 12: 0.016}
    for k in range(1, 16):
        columns[f"v(xadc.tap{k})"] = sine(t, amplitudes.get(k, 0.002), 38.0, 0.9 + 0.0375 * k) + kicks(t)
    if drop:
        del columns[drop]
    return write_wrdata(tmp_path / "sine_taps.dat", t, columns)


def arguments(path):
    return [str(path), "--start", "45n", "--stop", "90n", "--input", "v(vin)", "--frequency", "88.88888889meg",
            "--tap", "v(xadc.tap{k})", "--count", "15", "--lsb", "37.5m"]


def test_cli_taps(tmp_path, capsys):
    assert main(["taps", *arguments(taps_file(tmp_path))]) == 0
    values = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    assert values["sine_taps.tap_move_mv"] == pytest.approx(24.0, rel=3e-3)
    assert values["sine_taps.tap_move_lsb"] == pytest.approx(0.64, rel=3e-3)
    assert values["sine_taps.worst_tap"] == 8
    assert values["sine_taps.lead_deg"] == pytest.approx(38.0, abs=0.2)
    assert values["sine_taps.tap_4_mv"] == pytest.approx(20.0, rel=3e-3)
    assert values["sine_taps.tap_12_mv"] == pytest.approx(16.0, rel=3e-3)


def test_cli_taps_fails_on_a_missing_tap(tmp_path, capsys):
    assert main(["taps", *arguments(taps_file(tmp_path, drop="v(xadc.tap9)"))]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "no column 'v(xadc.tap9)'" in captured.err
