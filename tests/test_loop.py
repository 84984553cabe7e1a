import math

import numpy as np
import pytest

from habcom_meas import MeasurementError
from habcom_meas.loop import (
    NO_CROSSOVER_DEG,
    Margin,
    phase_margin,
    probe_margin,
    read_ac,
    tian_gain,
    worst_margin,
)

FREQUENCY = np.logspace(3, 11, 321)

# Two-pole loop: a driving node (100 kOhm, 80 fF) whose gate load is 20 fF, and a
# transconductance of 1 mS from the gate back into the driving node with a pole at 2 GHz.
# Both sides of the break have finite impedance, so a plain voltage ratio would be wrong.
RA, CA, CB, GM, POLE_HZ = 100e3, 80e-15, 20e-15, 1e-3, 2e9


def network(frequency=FREQUENCY, gm=GM):
    s = 2j * np.pi * np.asarray(frequency)
    driver_admittance = 1 / RA + s * CA
    load_admittance = s * CB
    transfer = gm / (1 + s / (2 * np.pi * POLE_HZ))
    total = driver_admittance + load_admittance + transfer
    load_voltage = driver_admittance / total
    driver_voltage = load_voltage - 1
    load_current = load_admittance / total
    true_gain = transfer / (driver_admittance + load_admittance)
    return driver_voltage, load_voltage, load_current, true_gain


def known_margin(gm=GM):
    """Crossover and margin of gain / ((1 + s/w1)(1 + s/w2)) in closed form."""
    gain = gm * RA
    w1 = 1 / (RA * (CA + CB))
    w2 = 2 * np.pi * POLE_HZ
    a, b, c = 1 / (w1 * w2) ** 2, 1 / w1**2 + 1 / w2**2, 1 - gain**2
    wc = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(wc / w1) + math.atan(wc / w2)), wc / (2 * np.pi)


def write_ac(path, frequency, columns):
    names = ["frequency"]
    data = [np.asarray(frequency)]
    for name, values in columns.items():
        names += [name, name]
        data += [np.real(values), np.imag(values)]
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in np.column_stack(data)]
    path.write_text("\n".join(lines) + "\n")
    return path


# Loop gain

def test_tian_gain_recovers_the_true_loop_gain():
    driver, load, current, true_gain = network()
    assert np.allclose(tian_gain(driver, load, current), true_gain, rtol=1e-9)


def test_voltage_ratio_alone_is_not_the_loop_gain():
    driver, load, _, true_gain = network()
    assert not np.allclose(-driver / load, true_gain, rtol=0.1)


def test_margin_of_a_known_two_pole_loop():
    margin_deg, crossover_hz = known_margin()
    assert 50 < margin_deg < 65
    driver, load, current, _ = network()
    margin = phase_margin(FREQUENCY, tian_gain(driver, load, current))
    assert margin.degrees == pytest.approx(margin_deg, abs=0.3)
    assert margin.crossover == pytest.approx(crossover_hz, rel=0.01)
    assert margin.dc_gain == pytest.approx(GM * RA, rel=1e-3)


def test_twice_the_gain_moves_the_margin_well_past_the_tolerance():
    driver, load, current, _ = network(gm=2 * GM)
    doubled = phase_margin(FREQUENCY, tian_gain(driver, load, current))
    assert doubled.degrees == pytest.approx(known_margin(2 * GM)[0], abs=0.3)
    assert known_margin()[0] - doubled.degrees > 5


def test_single_pole_loop():
    s = 2j * np.pi * FREQUENCY
    margin = phase_margin(FREQUENCY, 100 / (1 + s / (2 * np.pi * 1e6)))
    assert margin.degrees == pytest.approx(180 - math.degrees(math.atan(math.sqrt(100**2 - 1))), abs=0.2)
    assert margin.crossover == pytest.approx(1e6 * math.sqrt(100**2 - 1), rel=0.01)


def test_gain_below_one_everywhere_has_no_crossover():
    s = 2j * np.pi * FREQUENCY
    margin = phase_margin(FREQUENCY, 0.5 / (1 + s / 1e6) ** 2)
    assert margin.degrees == NO_CROSSOVER_DEG
    assert margin.crossover is None


def test_worst_crossing_counts_where_the_gain_crosses_twice():
    # A resonant peak lifts the gain back through 1 at a much larger phase lag.
    s = 2j * np.pi * FREQUENCY
    w0 = 2 * np.pi * 1e9
    gain = 300 / (1 + s / (2 * np.pi * 1e6)) * w0**2 / (s**2 + w0 * s / 20 + w0**2)
    margin = phase_margin(FREQUENCY, gain)
    assert margin.degrees < 0
    assert margin.crossover > 5e8


def test_gain_still_above_one_at_the_top_of_the_sweep_fails():
    s = 2j * np.pi * FREQUENCY
    with pytest.raises(MeasurementError, match="extend the sweep"):
        phase_margin(FREQUENCY, 1e12 / (1 + s / 1e3))


def test_positive_feedback_fails():
    s = 2j * np.pi * FREQUENCY
    with pytest.raises(MeasurementError, match="not negative feedback"):
        phase_margin(FREQUENCY, -100 / (1 + s / 1e6) ** 2)


@pytest.mark.parametrize("frequency, gain", [
    (FREQUENCY[:2], np.ones(2)),
    (FREQUENCY, np.ones(FREQUENCY.size - 1)),
    (FREQUENCY[::-1], np.ones(FREQUENCY.size)),
    (FREQUENCY, np.where(FREQUENCY > 1e6, np.nan, 1.0)),
])
def test_bad_loop_gain_input_fails(frequency, gain):
    with pytest.raises(MeasurementError):
        phase_margin(frequency, gain)


def test_open_probe_fails():
    driver, load, current, _ = network()
    with pytest.raises(MeasurementError, match="open"):
        tian_gain(driver, load, np.zeros_like(current))


# Worst of the operating points

@pytest.mark.parametrize("order", [1, -1])
def test_worst_margin_in_both_orders(order):
    margins = [("tracking", Margin(55.0, 2e8, 40.0)), ("regeneration", Margin(49.0, 3e8, 40.0))][::order]
    name, margin = worst_margin(margins)
    assert (name, margin.degrees) == ("regeneration", 49.0)


def test_worst_margin_of_nothing_fails():
    with pytest.raises(MeasurementError):
        worst_margin([])


# Files as the stability bench writes them

def probe_files(tmp_path, frequency=FREQUENCY):
    driver, load, current, _ = network(frequency)
    voltage = write_ac(tmp_path / "voltage.dat", frequency, {"x.cm": driver, "x.cm_loop": load})
    # ngspice counts the series source's current from its positive (load) side through to the driver
    current_file = write_ac(tmp_path / "current.dat", frequency, {"i(v.x.vloop_probe)": -current})
    return voltage, current_file


def test_probe_margin_from_files(tmp_path):
    voltage, current = probe_files(tmp_path)
    margin = probe_margin(voltage, current, "x.cm", "x.cm_loop", "i(v.x.vloop_probe)")
    assert margin.degrees == pytest.approx(known_margin()[0], abs=0.3)


def test_read_ac_columns(tmp_path):
    path = write_ac(tmp_path / "ac.dat", [1e3, 1e4], {"v(a)": np.array([1 + 2j, 3 - 4j])})
    frequency, columns = read_ac(path)
    assert frequency.tolist() == [1e3, 1e4]
    assert columns["v(a)"].tolist() == [1 + 2j, 3 - 4j]


def test_probe_files_on_different_grids_fail(tmp_path):
    voltage, _ = probe_files(tmp_path)
    driver, _, current, _ = network(FREQUENCY * 1.01)
    current_file = write_ac(tmp_path / "other.dat", FREQUENCY * 1.01, {"i(v.x.vloop_probe)": -current})
    with pytest.raises(MeasurementError, match="frequency grid"):
        probe_margin(voltage, current_file, "x.cm", "x.cm_loop", "i(v.x.vloop_probe)")


def test_missing_column_fails(tmp_path):
    voltage, current = probe_files(tmp_path)
    with pytest.raises(MeasurementError, match="no column"):
        probe_margin(voltage, current, "x.cm", "x.gate", "i(v.x.vloop_probe)")


@pytest.mark.parametrize("text", [
    "",
    " time v(a) v(a)\n 1e3 1 0\n",
    " frequency v(a)\n 1e3 1\n",
    " frequency v(a) v(b)\n 1e3 1 0\n",
    " frequency v(a) v(a)\n 1e3 1 0\n 1e4 1\n",
    " frequency v(a) v(a)\n 1e3 1 0\n 1e4 nan 0\n",
    " frequency v(a) v(a)\n 1e3 1 0\n 1e4 1 x\n",
    " frequency v(a) v(a)\n 1e4 1 0\n 1e3 1 0\n",
    " frequency v(a) v(a)\n",
])
def test_garbled_ac_file_fails(tmp_path, text):
    path = tmp_path / "ac.dat"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_ac(path)


def test_missing_ac_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_ac(tmp_path / "absent.dat")
