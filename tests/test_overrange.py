import numpy as np
import pytest

from habcom_meas import MeasurementError
from habcom_meas.__main__ import main as cli
from habcom_meas.overrange import overrange, shortest_lead
from wrdata import write_wrdata  # noqa: E402

VDD = 1.8
TAP = 1.2
LOW, HIGH = 0.9, 1.5
NEAR = 0.01
PERIOD = 5e-9
FIRST = 1e-9
EDGE = 50e-12
STEP = 5e-12
LEAD = 3.3e-9

# Events as (direction, overrange samples, return lead in s): the first two pairs are counted
EVENTS = [(-1, 3, 3.55e-9), (1, 3, 3.55e-9), (-1, 1, 3.55e-9), (1, 1, 3.55e-9),
          (-1, 1, 2.95e-9), (1, 1, 2.95e-9), (-1, 1, 2.55e-9), (1, 1, 2.55e-9)]


# Synthetic records

def edge(k):
    return FIRST + k * PERIOD


def sequence(events, tap=TAP):
    """VIN breakpoints and the number of edges. Each event leaves 0.5 ns after an edge, holds
    its overrange over the given samples and is back 5 mV past the tap lead before the next."""
    level = tap + 0.005
    points = [(0.0, level)]
    k = 1
    for direction, samples, lead in events:
        over = 0.5 if direction < 0 else 1.8
        final = tap + 0.005 if direction < 0 else tap - 0.005
        check = k + samples + 1
        end = edge(check) - lead
        points += [(edge(k) + 0.5e-9, level), (edge(k) + 1.5e-9, over), (end - 1e-9, over), (end, final)]
        level = final
        k = check
    return points, k + 2


def record(events=EVENTS, flips=(), middle=(), tap=TAP):
    """Clock, q and VIN; q follows VIN at every edge except the flipped ones and sits at
    mid-supply after the edges in middle."""
    points, count = sequence(events, tap)
    stop = edge(count - 1) + 1e-9
    t = np.arange(0.0, stop, STEP)
    vin = np.interp(t, *zip(*points))

    clock = [(0.0, 0.0)]
    for k in range(count):
        clock += [(edge(k) - EDGE / 2, 0.0), (edge(k) + EDGE / 2, VDD),
                  (edge(k) + PERIOD / 2 - EDGE / 2, VDD), (edge(k) + PERIOD / 2 + EDGE / 2, 0.0)]
    clk = np.interp(t, *zip(*clock))

    q_points = [(0.0, 0.0)]
    previous = 0.0
    for k in range(count):
        value = VDD if np.interp(edge(k), t, vin) > tap else 0.0
        if k in flips:
            value = VDD - value
        if k in middle:
            value = VDD / 2
        q_points += [(edge(k) + 1.2e-9, previous), (edge(k) + 1.3e-9, value)]
        previous = value
    q = np.interp(t, *zip(*q_points))
    return t, clk, q, vin


def checked_edges(events=EVENTS):
    """Edge index of the recovery of every event."""
    edges, k = [], 1
    for _, samples, _ in events:
        k += samples + 1
        edges.append(k)
    return edges


def measured_lead(direction, lead):
    """Lead as the measurement sees it: from VIN entering the 10 mV band on its 1 ns ramp."""
    swing = abs((TAP + 0.005 if direction < 0 else TAP - 0.005) - (0.5 if direction < 0 else 1.8))
    return lead + 1e-9 * 0.015 / swing


def measure(*args, **kwargs):
    t, clk, q, vin = record(*args, **kwargs)
    return overrange(t, clk, q, vin, TAP, VDD, LOW, HIGH, NEAR, LEAD)


# Counts and leads

def test_clean_record():
    result = measure()
    assert (result.wrong, result.events) == (0, 4)
    assert result.leads.size == 8
    assert np.all(result.right)
    expected = max(measured_lead(-1, 2.55e-9), measured_lead(1, 2.55e-9))
    assert result.shortest_lead == pytest.approx(expected, abs=10e-12)


def test_leads_are_measured_from_the_band_beside_the_tap():
    result = measure()
    for (direction, _, lead), found in zip(EVENTS, result.leads):
        assert found == pytest.approx(measured_lead(direction, lead), abs=10e-12)


@pytest.mark.parametrize("event", [0, 1, 2, 3])
def test_wrong_counted_recovery(event):
    result = measure(flips={checked_edges()[event]})
    assert result.wrong == 1


def test_wrong_overrange_sample():
    result = measure(flips={checked_edges()[0] - 1})
    assert result.wrong == 1


def test_undecided_output_is_wrong():
    result = measure(middle={checked_edges()[2]})
    assert result.wrong == 1


def test_short_lead_failure_moves_the_lead_not_the_count():
    result = measure(flips={checked_edges()[6]})
    assert result.wrong == 0
    assert result.shortest_lead == pytest.approx(measured_lead(1, 2.95e-9), abs=10e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_shortest_lead_takes_the_worse_side_in_either_order(order):
    leads = np.array([3.5, 3.0, 2.5, 3.5, 3.0, 2.5])
    right = np.array([True, True, True, True, True, False])
    sides = np.array([-1, -1, -1, 1, 1, 1])
    assert shortest_lead(leads[::order], right[::order], sides[::order]) == 3.0
    assert shortest_lead(leads[::order], right[::order], -sides[::order]) == 3.0


def test_longest_lead_failing_gives_no_lead():
    assert shortest_lead(np.array([3.5, 3.0]), np.array([False, True]), np.array([1, 1])) is None


# Records that cannot be judged

def test_input_between_band_and_span_fails():
    events = [(-1, 1, 3.55e-9), (1, 1, 3.55e-9)]
    t, clk, q, vin = record(events)
    vin = np.where((t > edge(2) - 1e-9) & (t < edge(2) + 1e-9), TAP + 0.05, vin)
    with pytest.raises(MeasurementError, match="neither beyond the span"):
        overrange(t, clk, q, vin, TAP, VDD, LOW, HIGH, NEAR, LEAD)


def test_return_to_the_same_side_fails():
    t, clk, q, vin = record()
    vin = np.where(vin < TAP, 2 * TAP - vin, vin)
    vin = np.where(vin > HIGH, 1.8, vin)
    with pytest.raises(MeasurementError, match="need not change"):
        overrange(t, clk, q, vin, TAP, VDD, LOW, HIGH, NEAR, LEAD)


def test_one_direction_only_fails():
    with pytest.raises(MeasurementError, match="only one side"):
        measure([(-1, 1, 3.55e-9), (-1, 1, 3.55e-9)])


def test_no_counted_recovery_fails():
    with pytest.raises(MeasurementError, match="no recovery"):
        measure([(-1, 1, 2.5e-9), (1, 1, 2.5e-9)])


@pytest.mark.parametrize("low, high, near, lead", [(1.5, 0.9, NEAR, LEAD), (LOW, HIGH, 0, LEAD), (LOW, HIGH, NEAR, 0)])
def test_bad_settings_fail(low, high, near, lead):
    t, clk, q, vin = record()
    with pytest.raises(MeasurementError):
        overrange(t, clk, q, vin, TAP, VDD, low, high, near, lead)


def test_too_few_edges_fails():
    t = np.linspace(0, 4e-9, 100)
    with pytest.raises(MeasurementError, match="too few"):
        overrange(t, np.zeros_like(t), np.zeros_like(t), np.full_like(t, TAP + 0.005), TAP, VDD, LOW, HIGH, NEAR, LEAD)


def test_garbled_signal_fails():
    t, clk, q, vin = record()
    q[100] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        overrange(t, clk, q, vin, TAP, VDD, LOW, HIGH, NEAR, LEAD)


# Command line

def options(path, events=4):
    return ["overrange", str(path), "--clock", "v(clk)", "--vdd", "1.8", "--output", "v(q)",
            "--input", "v(src)", "--tap", str(TAP), "--span", "0.9", "1.5", "--near", "10m",
            "--lead", "3.3n", "--events", str(events), "--wrong-name", "wrong_decisions",
            "--lead-name", "shortest_lead_ns"]


def write(tmp_path, **kwargs):
    t, clk, q, vin = record(**kwargs)
    return write_wrdata(tmp_path / "overrange.dat", t, {"v(clk)": clk, "v(q)": q, "v(src)": vin})


def test_command_line(tmp_path, capsys):
    assert cli(options(write(tmp_path, flips={checked_edges()[4]}))) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "wrong_decisions = 0"
    name, value = lines[1].split(" = ")
    assert name == "shortest_lead_ns"
    assert float(value) == pytest.approx(measured_lead(-1, 3.55e-9) * 1e9, abs=0.01)


def test_command_line_counts_a_wrong_decision(tmp_path, capsys):
    assert cli(options(write(tmp_path, flips={checked_edges()[1]}))) == 0
    assert capsys.readouterr().out.splitlines()[0] == "wrong_decisions = 1"


def test_command_line_event_count_must_match(tmp_path):
    assert cli(options(write(tmp_path), events=6)) == 1


def test_command_line_missing_column_fails(tmp_path):
    path = write(tmp_path)
    arguments = options(path)
    arguments[arguments.index("v(q)")] = "v(out)"
    assert cli(arguments) == 1
