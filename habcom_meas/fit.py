"""Fits of the converter model's parameters to block runs of the slice."""

from dataclasses import dataclass

import numpy as np

from .timing import rising_edges
from .tone import tone
from .wave import MeasurementError, as_signal, as_time, check_window, crossings

GRID_STEP = 10e-12


def first_after(edges, events, limit):
    """For each edge, the first event after it and within limit seconds."""
    events = np.sort(np.asarray(events, dtype=float))
    result = []
    for edge in edges:
        later = events[(events > edge) & (events <= edge + limit)]
        if later.size == 0:
            raise MeasurementError(f"no event within {limit:g} s after the edge at {edge:g} s")
        result.append(later[0] - edge)
    return np.array(result)


@dataclass
class SwitchTiming:
    aperture: float
    reconnect: float
    chain: float
    pin: float


def switch_timing(t, clk_pin, clk, conn, vdd, start, stop, period=5e-9, first=1e-9, spread=5e-12):
    """Delays from the CLK pin to the switches opening, to their closing and to the slice clock.

    Each is the mean over the window's edges, and its edges must agree within spread. pin is
    the CLK pin's own delay behind the bench's edges at first + k period.
    """
    t = as_time(t)
    check_window(t, start, stop)
    pin = as_signal(t, clk_pin, "CLK pin")
    rises = crossings(t, pin, vdd / 2, rising=True)
    falls = crossings(t, pin, vdd / 2, rising=False)
    rises = rises[(rises >= start) & (rises <= stop - 2.5e-9)]
    falls = falls[(falls >= start) & (falls <= stop - 2.5e-9)]
    if rises.size == 0 or falls.size == 0:
        raise MeasurementError("the window holds no whole clock cycle")
    conn = as_signal(t, conn, "conn")
    clk = as_signal(t, clk, "clk")
    late = (rises - first) % period
    delays = {
        "aperture": first_after(rises, crossings(t, conn, vdd / 2, rising=False), 2.5e-9),
        "reconnect": first_after(falls, crossings(t, conn, vdd / 2, rising=True), 2.5e-9),
        "chain": first_after(rises, crossings(t, clk, vdd / 2, rising=True), 2.5e-9),
        "pin": np.where(late > period / 2, late - period, late),
    }
    for name, values in delays.items():
        if np.ptp(values) > spread:
            raise MeasurementError(f"the {name} moves by {np.ptp(values) * 1e12:.3g} ps from edge to edge")
    return SwitchTiming(*(float(values.mean()) for values in delays.values()))


def phasor(t, v, frequency, start, stop):
    mean, amplitude, phase = tone(t, v, frequency, start, stop)
    return mean, amplitude * np.exp(1j * phase)


def input_capacitance(t, source, node, resistance, frequency, start, stop):
    """Capacitance at node, from the current through the resistance that feeds it from source."""
    t = as_time(t)
    source = as_signal(t, source, "source")
    node = as_signal(t, node, "node")
    _, voltage = phasor(t, node, frequency, start, stop)
    _, current = phasor(t, (source - node) / resistance, frequency, start, stop)
    if abs(voltage) < 1e-6:
        raise MeasurementError("the node holds no tone at the given frequency")
    capacitance = (current / voltage).imag / (2 * np.pi * frequency)
    if not capacitance > 0:
        raise MeasurementError(f"the node reads {capacitance:.3g} F, not a capacitance")
    return float(capacitance)


@dataclass
class Coupling:
    unit_ohm: float
    tap_farad: float
    coupling_farad: float


def ladder_coupling(t, vin, tap, feed_level, low_level, feed_ohm, frequency, start, stop):
    """Ladder unit, tap capacitance and VIN coupling of a tap fed through feed_ohm.

    The tap hangs from feed_level through feed_ohm and from low_level through the unit. Its
    mean gives the unit, and its tone against VIN's gives the two capacitances from
    Vtap / (Vin - Vtap) = j w Cc Rp / (1 + j w Rp Ct), with Rp the two resistances in parallel.
    """
    t = as_time(t)
    tap_mean, tap_tone = phasor(t, tap, frequency, start, stop)
    _, vin_tone = phasor(t, vin, frequency, start, stop)
    if not low_level < tap_mean < feed_level:
        raise MeasurementError(f"the tap sits at {tap_mean:.4g} V, outside {low_level:.4g} to {feed_level:.4g} V")
    unit = feed_ohm * (tap_mean - low_level) / (feed_level - tap_mean)
    parallel = unit * feed_ohm / (unit + feed_ohm)
    omega = 2 * np.pi * frequency
    inverse = (vin_tone - tap_tone) / tap_tone
    coupling = -1.0 / (omega * parallel * inverse.imag)
    capacitance = inverse.real * coupling
    if not (coupling > 0 and capacitance > 0):
        raise MeasurementError(f"the tap's tone gives Cc = {coupling:.3g} F and Ct = {capacitance:.3g} F")
    return Coupling(float(unit), float(capacitance), float(coupling))


@dataclass
class Preamp:
    gain: float
    swing: float
    tau_track: float
    tau_open: float
    share: float
    offset: float
    rms_error: float


PREAMP_START = np.array([3.0, 0.3, 0.6e-9, 0.4e-9, 0.85, 0.0])
PREAMP_SCALE = np.array([1.0, 0.1, 0.2e-9, 0.2e-9, 0.1, 2e-3])


def first_order(gains, inputs, first, chunk=256):
    """y[i] = gains[i] y[i-1] + inputs[i] from y[-1] = first, in closed form a chunk at a time."""
    output = np.empty_like(inputs)
    value = first
    for begin in range(0, inputs.size, chunk):
        gain = np.cumprod(gains[begin:begin + chunk])
        output[begin:begin + chunk] = gain * (value + np.cumsum(inputs[begin:begin + chunk] / gain))
        value = output[begin + gain.size - 1]
    return output


def preamp_response(parameters, drive, closed, first, step=GRID_STEP):
    """Output of tau dy/dt = A tanh(g (drive - offset) / A) - y on a uniform grid.

    tau is tau_track while the switches are closed and tau_open while they are open, and the
    output drops to share of itself at each closing, when the equalised latch joins it.
    """
    gain, swing, tau_track, tau_open, share, offset = parameters
    target = swing * np.tanh(gain * (drive - offset) / swing)
    alpha = np.where(closed, 1.0 - np.exp(-step / tau_track), 1.0 - np.exp(-step / tau_open))
    closing = np.zeros(drive.size, dtype=bool)
    closing[1:] = closed[1:] & ~closed[:-1]
    return first_order((1.0 - alpha) * np.where(closing, share, 1.0), alpha * target, first)


def nelder_mead(cost, start, scale, iterations=600, tolerance=1e-10):
    """Plain Nelder-Mead simplex with a fixed iteration count."""
    points = [np.array(start, dtype=float)]
    for index in range(len(start)):
        point = np.array(start, dtype=float)
        point[index] += scale[index]
        points.append(point)
    values = [cost(point) for point in points]
    for _ in range(iterations):
        order = np.argsort(values)
        points = [points[i] for i in order]
        values = [values[i] for i in order]
        if values[-1] - values[0] <= tolerance * max(abs(values[0]), 1e-30):
            break
        centre = np.mean(points[:-1], axis=0)
        reflected = centre + (centre - points[-1])
        value = cost(reflected)
        if value < values[0]:
            expanded = centre + 2.0 * (centre - points[-1])
            expanded_value = cost(expanded)
            if expanded_value < value:
                points[-1], values[-1] = expanded, expanded_value
            else:
                points[-1], values[-1] = reflected, value
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            contracted_value = cost(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                for index in range(1, len(points)):
                    points[index] = points[0] + 0.5 * (points[index] - points[0])
                    values[index] = cost(points[index])
    best = int(np.argmin(values))
    return points[best], values[best]


def preamp_fit(t, drive, output, conn, vdd, start, stop, step=GRID_STEP):
    """Fit the preamplifier's gain, limit, poles, sharing and offset to its output over the window.

    drive is VIN minus the tap at the slice and output is a2 - a1. The window is resampled on
    a uniform grid, and the response starts from the output's first value. The error is weighted
    towards the output's zero crossings, where the latch takes its decisions, by
    1 / (1 + (output / 40 mV)^2); rms_error is that weighted figure.
    """
    t = as_time(t)
    check_window(t, start, stop)
    grid = np.arange(start, stop, step)
    drive = np.interp(grid, t, as_signal(t, drive, "drive"))
    output = np.interp(grid, t, as_signal(t, output, "output"))
    closed = np.interp(grid, t, as_signal(t, conn, "conn")) > vdd / 2
    if closed.all() or not closed.any():
        raise MeasurementError("the switches never change state in the window")
    weight = 1.0 / (1.0 + (output / 40e-3) ** 2)
    weight /= weight.sum()

    def cost(parameters):
        gain, swing, tau_track, tau_open, share, _ = parameters
        if gain <= 0 or swing <= 0 or tau_track < 2 * step or tau_open < 2 * step or not 0 < share <= 1:
            return 1e6
        error = preamp_response(parameters, drive, closed, output[0], step) - output
        return float(np.sum(weight * error ** 2))

    best, value = nelder_mead(cost, PREAMP_START, PREAMP_SCALE)
    best, value = nelder_mead(cost, best, PREAMP_SCALE / 4)
    if value >= 1e6:
        raise MeasurementError("the preamplifier fit found no valid parameters")
    return Preamp(*(float(x) for x in best), float(np.sqrt(value)))


@dataclass
class LatchTrack:
    tau: float
    rms_error: float


def latch_track_fit(t, preamp, latch, conn, vdd, start, stop, step=GRID_STEP):
    """Time constant with which the latch nodes follow the preamplifier while the switches are closed.

    The latch is equalised when they close, so its difference starts from zero each time; the
    time constant is the best of a 10 ps grid from 10 to 1000 ps.
    """
    t = as_time(t)
    check_window(t, start, stop)
    grid = np.arange(start, stop, step)
    preamp = np.interp(grid, t, as_signal(t, preamp, "preamplifier"))
    latch = np.interp(grid, t, as_signal(t, latch, "latch"))
    closed = np.interp(grid, t, as_signal(t, conn, "conn")) > vdd / 2
    closing = np.flatnonzero(closed[1:] & ~closed[:-1]) + 1
    if closing.size == 0:
        raise MeasurementError("the switches never close in the window")

    taus = np.arange(10e-12, 1000.5e-12, 10e-12)
    alphas = 1.0 - np.exp(-step / taus)
    squares = np.zeros(taus.size)
    count = 0
    ends = np.flatnonzero(closed[:-1] & ~closed[1:]) + 1
    for begin in closing:
        later = ends[ends > begin]
        end = int(later[0]) if later.size else grid.size
        # from zero at the closing: z[n] = sum of alpha (1 - alpha)^(n - j) y[j]
        powers = (1.0 - alphas)[:, None] ** np.arange(1, end - begin + 1)[None, :]
        model = powers * np.cumsum(alphas[:, None] * preamp[None, begin:end] / powers, axis=1)
        squares += np.sum((model - latch[None, begin:end]) ** 2, axis=1)
        count += end - begin
    best = int(np.argmin(squares))
    return LatchTrack(float(taus[best]), float(np.sqrt(squares[best] / count)))


@dataclass
class Resolve:
    t0: float
    tau: float
    points: int


def resolve_fit(t, clk, q, drive, vdd, start, stop, sample_offset=0.0, least=4):
    """Latch delay t0 + tau ln(1 mV / |overdrive|) from the slice clock to q, over the window.

    Each cycle's overdrive is the input-referred drive at its edge plus sample_offset. A cycle
    whose decision repeats the one before leaves q still and gives no delay, so it is skipped,
    and at least least cycles must remain.
    """
    t = as_time(t)
    clk = as_signal(t, clk, "clock")
    q = as_signal(t, q, "output")
    edges = rising_edges(t, clk, vdd, start, stop - 5e-9)
    overdrive = np.interp(edges + sample_offset, t, as_signal(t, drive, "drive"))
    rises = crossings(t, q, vdd / 2, rising=True)
    falls = crossings(t, q, vdd / 2, rising=False)
    sizes, delays = [], []
    for edge, level in zip(edges, overdrive):
        moves = rises if level > 0 else falls
        moves = moves[(moves > edge) & (moves <= edge + 5e-9)]
        if moves.size:
            sizes.append(np.log(1e-3 / abs(level)))
            delays.append(moves[-1] - edge)
    if len(delays) < least:
        raise MeasurementError(f"only {len(delays)} of {edges.size} cycles moved q, against {least} needed")
    sizes = np.array(sizes)
    if np.ptp(sizes) < 1.0:
        raise MeasurementError("the overdrives span too little to fit the latch's time constant")
    tau, t0 = np.polyfit(sizes, np.array(delays), 1)
    if not tau > 0:
        raise MeasurementError(f"the delay falls as the overdrive shrinks (tau {tau:.3g} s)")
    return Resolve(float(t0), float(tau), len(delays))


def agreeing_decisions(t, output, q, pin, vdd, aperture, start, stop):
    """Cycles whose q matches the sign of output at the CLK pin's edge plus the aperture."""
    t = as_time(t)
    edges = rising_edges(t, as_signal(t, pin, "CLK pin"), vdd, start, stop - 5e-9)
    held = np.interp(edges + aperture, t, as_signal(t, output, "output"))
    later = np.interp(edges + 4.5e-9, t, as_signal(t, q, "output")) > vdd / 2
    return int(np.count_nonzero((held > 0) == later)), int(edges.size)
