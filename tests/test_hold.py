import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from habcom_meas import MeasurementError
from habcom_meas.__main__ import main as cli
from habcom_meas.hold import hold, reset_phases
from wrdata import write_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
PERIOD = 5e-9
EDGE = 50e-12
FIRST = 1e-9
HIGH = 1.78
LOW = 0.02
CYCLES = 8
PATTERN = [1, 1, 0, 0, 1, 1, 0, 0]


# Synthetic waveforms

def rise(k):
    return FIRST + k * PERIOD


def fall(k):
    return rise(k) + PERIOD / 2


def clock_points():
    """Rising crossings at rise(k) and falling ones at fall(k), then one more rising edge."""
    points = [(0.0, 0.0)]
    for k in range(CYCLES):
        points += [(rise(k) - EDGE / 2, 0.0), (rise(k) + EDGE / 2, VDD),
                   (fall(k) - EDGE / 2, VDD), (fall(k) + EDGE / 2, 0.0)]
    points += [(rise(CYCLES) - EDGE / 2, 0.0), (rise(CYCLES) + EDGE / 2, VDD), (rise(CYCLES) + 1e-9, VDD)]
    return points


def output_points(pattern=PATTERN, bumps=()):
    """q settles to each cycle's level 0.6 ns after its rising edge; bumps are (time, change)."""
    level = {0: LOW, 1: HIGH}
    changes = [(rise(k) + 0.6e-9, level[value]) for k, value in enumerate(pattern)]
    stop = rise(CYCLES) + 1e-9

    def base(time):
        value = level[pattern[0]]
        for start, new in changes:
            if time >= start + 0.1e-9:
                value = new
        return value

    points = [(0.0, level[pattern[0]])]
    previous = level[pattern[0]]
    for start, new in changes:
        points += [(start, previous), (start + 0.1e-9, new)]
        previous = new
    for time, change in bumps:
        points += [(time - 0.1e-9, base(time)), (time, base(time) + change), (time + 0.1e-9, base(time))]
    points.append((stop, previous))
    return sorted(points)


def waveforms(pattern=PATTERN, bumps=(), extra=800, seed=3):
    clk, q = np.array(clock_points()), np.array(output_points(pattern, bumps))
    rng = np.random.default_rng(seed)
    stop = clk[-1, 0]
    t = np.unique(np.concatenate([clk[:, 0], q[:, 0], rng.uniform(0, stop, extra)]))
    t = t[t <= stop]
    return t, np.interp(t, clk[:, 0], clk[:, 1]), np.interp(t, q[:, 0], q[:, 1])


def in_reset(k, at=0.4):
    """A time inside the reset phase of cycle k, a fraction at of the way through."""
    return fall(k) + at * (rise(k + 1) - fall(k))


# Phases

def test_reset_phases_pair_each_fall_with_next_rise():
    t, clk, _ = waveforms()
    phases = reset_phases(t, clk, VDD)
    assert phases.shape == (CYCLES, 2)
    assert phases[:, 0] == pytest.approx([fall(k) for k in range(CYCLES)], abs=1e-15)
    assert phases[:, 1] == pytest.approx([rise(k + 1) for k in range(CYCLES)], abs=1e-15)


# Hold error

@pytest.mark.parametrize("down, up", [(0.15, 0.06), (0.06, 0.15)])
def test_hold_takes_largest_deviation_either_way(down, up):
    # q is held at 1 in cycle 4 and at 0 in cycle 6
    t, clk, q = waveforms(bumps=[(in_reset(4), -down), (in_reset(6), up)])
    result = hold(t, clk, q, VDD, skip=2)
    assert result.error == pytest.approx(0.15, abs=1e-9)
    assert result.flips == 0
    assert result.held.tolist() == PATTERN[2:]


def test_hold_measures_from_held_level_not_rail():
    t, clk, q = waveforms(bumps=[(in_reset(5), 0.01)])
    assert hold(t, clk, q, VDD, skip=2).error == pytest.approx(0.01, abs=1e-9)


def test_hold_ignores_clock_high_and_skipped_cycles():
    # a decision glitch while clk is high in cycle 4, and a large dip in cycle 1's reset phase
    bumps = [(rise(4) + 1.5e-9, -0.5), (in_reset(1), -0.4), (in_reset(3, at=0.7), 0.05)]
    t, clk, q = waveforms(bumps=bumps)
    assert hold(t, clk, q, VDD, skip=2).error == pytest.approx(0.05, abs=1e-9)
    assert hold(t, clk, q, VDD, skip=1).error == pytest.approx(0.4, abs=1e-9)


def test_hold_counts_phases_that_cross_mid_rail():
    bumps = [(in_reset(4), -1.1), (in_reset(4, at=0.8), -1.0), (in_reset(7), 0.95), (in_reset(6), 0.85)]
    t, clk, q = waveforms(bumps=bumps)
    result = hold(t, clk, q, VDD, skip=2)
    assert result.flips == 2
    assert result.error == pytest.approx(1.1, abs=1e-9)


def test_hold_rejects_untestable_records():
    t, clk, q = waveforms()
    with pytest.raises(MeasurementError, match="no complete reset phase"):
        hold(t, clk, q, VDD, skip=CYCLES)
    with pytest.raises(MeasurementError, match="cannot skip"):
        hold(t, clk, q, VDD, skip=-1)
    with pytest.raises(MeasurementError, match="not a positive voltage"):
        hold(t, clk, q, -VDD, skip=2)
    with pytest.raises(MeasurementError, match="no complete reset phase"):
        hold(t, np.zeros_like(t), q, VDD, skip=0)
    with pytest.raises(MeasurementError, match="samples where time has"):
        hold(t, clk, q[:-1], VDD, skip=2)
    with pytest.raises(MeasurementError, match="not finite"):
        hold(t, clk, np.where(t > 20e-9, np.nan, q), VDD, skip=2)


def test_hold_needs_both_levels():
    t, clk, q = waveforms(pattern=[1, 1, 0, 1, 1, 1, 1, 1])
    with pytest.raises(MeasurementError, match="holds 1 in every"):
        hold(t, clk, q, VDD, skip=3)
    assert hold(t, clk, q, VDD, skip=2).held.tolist() == [0, 1, 1, 1, 1, 1]


def test_hold_rejects_mid_rail_output_at_falling_edge():
    t, clk, q = waveforms()
    q = np.where((t > fall(5) - 0.2e-9) & (t < fall(5) + 0.2e-9), VDD / 2, q)
    with pytest.raises(MeasurementError, match="not a logic level"):
        hold(t, clk, q, VDD, skip=2)


# Command line

def main(argv):
    return cli(["hold", *argv, "--error-name", "q_error_v", "--flips-name", "flips"])


def test_cli_prints_both_figures(tmp_path, capsys):
    t, clk, q = waveforms(bumps=[(in_reset(4), -0.15), (in_reset(6), 0.9)])
    path = write_wrdata(tmp_path / "hold.dat", t, {"v(clk)": clk, "v(q)": q})
    status = main([str(path), "--clock", "v(clk)", "--output", "v(q)", "--vdd", "1.8", "--skip", "2"])
    out = capsys.readouterr().out
    assert status == 0
    assert out.splitlines() == ["q_error_v = 0.9", "flips = 1"]


def test_cli_fails_on_missing_or_garbled_input(tmp_path, capsys):
    t, clk, q = waveforms()
    path = write_wrdata(tmp_path / "hold.dat", t, {"v(clk)": clk, "v(q)": q})
    options = ["--clock", "v(clk)", "--output", "v(q)", "--vdd", "1.8", "--skip", "2"]

    assert main([str(tmp_path / "absent.dat"), *options]) == 1
    assert "cannot read" in capsys.readouterr().err

    wrong = ["--clock", "v(clk)", "--output", "v(qb)", "--vdd", "1.8", "--skip", "2"]
    assert main([str(path), *wrong]) == 1
    assert "no column 'v(qb)'" in capsys.readouterr().err

    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("\n".join(lines) + "\n")
    assert main([str(garbled), *options]) == 1
    assert "not a number" in capsys.readouterr().err
    assert capsys.readouterr().out == ""

    with pytest.raises(SystemExit) as exit_info:
        main([str(path), "--clock", "v(clk)", "--output", "v(q)", "--vdd", "1.8"])
    assert exit_info.value.code != 0
    with pytest.raises(SystemExit) as exit_info:
        main([str(path), "--clock", "v(clk)", "--output", "v(q)", "--vdd", "high", "--skip", "2"])
    assert exit_info.value.code != 0


def test_module_entry_point(tmp_path):
    t, clk, q = waveforms(pattern=[0] * CYCLES)
    path = write_wrdata(tmp_path / "hold.dat", t, {"v(clk)": clk, "v(q)": q})
    command = [sys.executable, "-m", "habcom_meas", "hold", str(path),
               "--clock", "v(clk)", "--output", "v(q)", "--vdd", "1.8", "--skip", "2"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)
    assert result.returncode == 1
    assert "holds 0 in every" in result.stderr
    assert result.stdout == ""
