"""Loop gain by Tian's method and its phase margin."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .reader import FOREIGN, read_lines
from .wave import MeasurementError

# A loop whose gain never reaches 1 cannot ring, so it is given the largest margin a
# single crossover can have.
NO_CROSSOVER_DEG = 180.0


@dataclass
class Margin:
    degrees: float
    crossover: float | None
    dc_gain: float


def read_ac(path):
    """Frequency and complex columns of a wrdata file written from an .ac plot.

    wrdata writes a complex vector as two columns under the same name, real part first.
    """
    path = Path(path)
    lines = read_lines(path)
    if len(lines) < 2:
        raise MeasurementError(f"{path}: needs a header and at least one row")
    names = lines[0].split()
    if not names or names[0].lower() != "frequency":
        raise MeasurementError(f"{path}: the first line is not a header starting with frequency (set wr_vecnames)")
    pairs = names[1:]
    if not pairs or len(pairs) % 2 or any(a.lower() != b.lower() for a, b in zip(pairs[::2], pairs[1::2])):
        raise MeasurementError(f"{path}: the header does not hold complex columns in pairs")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names) or FOREIGN.search(line):
            raise MeasurementError(f"{path}:{number}: not {len(names)} numbers")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is out of range")

    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequency is not positive and strictly increasing")
    columns = {}
    for k, name in enumerate(pairs[::2]):
        key = name.lower()
        if key in columns:
            raise MeasurementError(f"{path}: column {name!r} appears twice")
        columns[key] = data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k]
    return frequency, columns


def column(columns, name, path="record"):
    try:
        return columns[name.lower()]
    except KeyError:
        raise MeasurementError(f"{path}: no column {name!r} (columns: {' '.join(columns)})") from None


def tian_gain(driver_voltage, load_voltage, load_current):
    """Loop gain at a break between a driving node and the node it loads.

    driver_voltage and load_voltage come from the run with 1 V in series (load side
    positive), load_current from the run with 1 A into the driving node: it is the part
    of that current which flows on into the load side. The voltage and current loop
    gains combine as in Middlebrook's double injection, which with both injections at
    one point is Tian's loop gain. Negative feedback reads positive at low frequency.
    """
    driver_voltage, load_voltage, load_current = (
        np.asarray(x, dtype=complex) for x in (driver_voltage, load_voltage, load_current)
    )
    if not driver_voltage.shape == load_voltage.shape == load_current.shape or driver_voltage.ndim != 1:
        raise MeasurementError("the probe's three signals must be vectors of one length")
    if not (np.all(np.isfinite(driver_voltage)) and np.all(np.isfinite(load_voltage))
            and np.all(np.isfinite(load_current))):
        raise MeasurementError("a probe signal holds a value that is not finite")
    if np.any(load_voltage == 0) or np.any(load_current == 0):
        raise MeasurementError("the probe sees no signal on the load side, so the loop is open")
    voltage_gain = -driver_voltage / load_voltage
    current_gain = (1 - load_current) / load_current
    denominator = voltage_gain + current_gain + 2
    if np.any(denominator == 0):
        raise MeasurementError("the voltage and current loop gains cancel, so no loop gain is defined")
    return (voltage_gain * current_gain - 1) / denominator


def phase_margin(frequency, gain):
    """Phase margin in degrees at the worst unity-gain crossing of a negative-feedback loop."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 3 or gain.shape != frequency.shape:
        raise MeasurementError("the loop gain needs at least three points on its frequency grid")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise MeasurementError("the loop gain holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency is not positive and strictly increasing")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasurementError("the loop gain is zero at some frequency")

    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360.0 * np.round(phase[0] / 360.0)
    if magnitude[0] >= 1 and abs(phase[0]) > 90:
        raise MeasurementError(
            f"the loop gain is {magnitude[0]:.3g} at {phase[0]:.0f} degrees at the lowest frequency, not negative feedback"
        )
    if magnitude[-1] >= 1:
        raise MeasurementError(
            f"the loop gain is still {magnitude[-1]:.3g} at {frequency[-1]:g} Hz; extend the sweep"
        )

    dc_gain = float(magnitude[0])
    level = np.log(magnitude)
    above = level >= 0
    index = np.flatnonzero(above[:-1] != above[1:])
    if index.size == 0:
        return Margin(NO_CROSSOVER_DEG, None, dc_gain)

    log_f = np.log(frequency)
    share = level[index] / (level[index] - level[index + 1])
    crossing_log_f = log_f[index] + share * (log_f[index + 1] - log_f[index])
    crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
    margins = 180.0 + crossing_phase
    worst = int(np.argmin(margins))
    return Margin(float(margins[worst]), float(np.exp(crossing_log_f[worst])), dc_gain)


def worst_margin(margins):
    """The smallest of several named margins, as (name, Margin)."""
    margins = dict(margins)
    if not margins:
        raise MeasurementError("no operating point was measured")
    name = min(margins, key=lambda key: margins[key].degrees)
    return name, margins[name]


def probe_margin(voltage_file, current_file, driver, load, current):
    """Margin from the two wrdata files of a Tian probe.

    current names the column of the probe's series source current, which ngspice counts
    from the load side into the driver side, so it is negated here.
    """
    frequency, voltage_run = read_ac(voltage_file)
    frequency_again, current_run = read_ac(current_file)
    if frequency.shape != frequency_again.shape or not np.allclose(frequency, frequency_again, rtol=1e-9):
        raise MeasurementError(f"{voltage_file} and {current_file} are not on one frequency grid")
    gain = tian_gain(
        column(voltage_run, driver, voltage_file),
        column(voltage_run, load, voltage_file),
        -column(current_run, current, current_file),
    )
    return phase_margin(frequency, gain)
