"""Tests of the converter's codes while the input dwells just above a tap."""

import numpy as np
import pytest

from habcom_meas import MeasurementError
from habcom_meas.__main__ import main
from habcom_meas.dwell import dwell_codes, dwell_segments
from wrdata import write_wrdata

VDD = 1.8
PERIOD = 5e-9
EDGE = 50e-12
VREFN = 0.9
VREFP = 1.5
LSB = (VREFP - VREFN) / 16
SETTLE = 4
CYCLES = 16
DWELLS = [(4, 0.05e-3), (4, 0.3e-3), (4, 1e-3), (8, 0.05e-3), (8, 0.3e-3), (8, 1e-3)]


def dwell_levels():
    return np.repeat([VREFN + tap * LSB + height for tap, height in DWELLS], SETTLE + CYCLES)


def good_codes(seed=2):
    """Codes k - 1 or k at random, and anything during settling."""
    rng = np.random.default_rng(seed)
    codes = []
    for tap, _ in DWELLS:
        codes += list(rng.integers(0, 16, SETTLE)) + list(tap - rng.integers(0, 2, CYCLES))
    return np.array(codes)


# Dwells

def test_segments_leave_out_settling():
    segments = dwell_segments(dwell_levels(), SETTLE, CYCLES)
    assert len(segments) == 6
    assert segments[0][0] == SETTLE and segments[0][-1] == SETTLE + CYCLES - 1
    assert segments[5][0] == 5 * (SETTLE + CYCLES) + SETTLE


def test_segments_must_have_their_length():
    levels = dwell_levels()
    with pytest.raises(MeasurementError, match="holds 19 samples where 20"):
        dwell_segments(np.delete(levels, 30), SETTLE, CYCLES)
    with pytest.raises(MeasurementError, match="no samples"):
        dwell_segments([], SETTLE, CYCLES)
    with pytest.raises(MeasurementError, match="not finite"):
        dwell_segments(np.where(np.arange(levels.size) == 7, np.nan, levels), SETTLE, CYCLES)


# Codes

def test_adjacent_codes_pass():
    result = dwell_codes(dwell_levels(), good_codes(), VREFN, VREFP, SETTLE, CYCLES, 6)
    assert result.wrong_codes == 0
    assert list(result.taps) == [4, 4, 4, 8, 8, 8]
    assert result.heights == pytest.approx([height for _, height in DWELLS], abs=1e-9)


def test_each_wrong_code_counts():
    codes = good_codes()
    codes[SETTLE + 2] = 5          # above tap 4's pair
    codes[SETTLE + 3] = 2          # below it
    codes[3 * 20 + SETTLE] = 4     # tap 8's dwell reading tap 4's code
    codes[5 * 20 + 19] = 9         # last sample
    codes[20 + 1] = 15             # settling, left out
    result = dwell_codes(dwell_levels(), codes, VREFN, VREFP, SETTLE, CYCLES, 6)
    assert result.wrong_codes == 4
    assert list(result.wrong) == [2, 0, 0, 1, 0, 1]


def test_pair_is_below_and_at_the_tap():
    shifted = good_codes() + 1
    result = dwell_codes(dwell_levels(), np.minimum(shifted, 15), VREFN, VREFP, SETTLE, CYCLES, 6)
    assert result.wrong_codes > 0


def test_dwell_must_sit_near_a_tap():
    levels = dwell_levels()
    levels[40:60] += 0.2 * LSB
    with pytest.raises(MeasurementError, match="not within 0.1 LSB of a tap"):
        dwell_codes(levels, good_codes(), VREFN, VREFP, SETTLE, CYCLES, 6)


def test_bad_inputs_fail():
    levels, codes = dwell_levels(), good_codes()
    with pytest.raises(MeasurementError, match="6 dwells where 5"):
        dwell_codes(levels, codes, VREFN, VREFP, SETTLE, CYCLES, 5)
    with pytest.raises(MeasurementError, match="codes for"):
        dwell_codes(levels, codes[:-1], VREFN, VREFP, SETTLE, CYCLES, 6)
    with pytest.raises(MeasurementError, match="whole number"):
        dwell_codes(levels, np.where(codes == 3, 16, codes), VREFN, VREFP, SETTLE, CYCLES, 6)
    with pytest.raises(MeasurementError, match="no positive LSB"):
        dwell_codes(levels, codes, VREFP, VREFN, SETTLE, CYCLES, 6)


# Command line

def converter_file(tmp_path, codes, drop=None):
    """Rising clock edges at 1.5 ns + k * 5 ns, each code on D from 0.5 ns after the next edge."""
    levels = dwell_levels()
    first = 21.5e-9
    edges = first + PERIOD * np.arange(levels.size)
    stop = edges[-1] + 2 * PERIOD
    t = np.unique(np.concatenate((np.linspace(0, stop, 8000), edges, edges + PERIOD / 2)))

    clk_phase = np.mod(t - 1.5e-9, PERIOD)
    clk = np.interp(clk_phase, [0, EDGE, PERIOD / 2, PERIOD / 2 + EDGE, PERIOD], [VDD, VDD, VDD, 0, 0])
    clk = np.where(clk_phase < EDGE / 2, VDD * (0.5 + clk_phase / EDGE), np.where(clk_phase > PERIOD - EDGE / 2,
                   VDD * (clk_phase - PERIOD) / EDGE + VDD / 2, clk))
    changes = edges - PERIOD / 2
    src = np.full(t.size, levels[0])
    for change, level in zip(changes[1:], levels[1:]):
        src[t >= change] = level
    index = np.searchsorted(edges + PERIOD + 0.5e-9, t, side="right") - 1
    code = np.where(index >= 0, codes[np.clip(index, 0, None)], 0)
    columns = {"v(src)": src, "v(vrefp)": np.full(t.size, VREFP), "v(vrefn)": np.full(t.size, VREFN),
               "v(xadc.clk)": clk}
    for bit in range(4):
        columns[f"v(d{bit})"] = VDD * ((code >> bit) & 1)
    if drop:
        del columns[drop]
    return write_wrdata(tmp_path / "slow_decisions.dat", t, columns), edges


def arguments(path, edges):
    return [str(path), "--start", "20n", "--stop", f"{edges[-1] + 1e-9}", "--clock", "v(xadc.clk)", "--vdd", "1.8",
            "--period", "5n", "--latency", "1", "--offset", "2.5n", "--input", "v(src)",
            "--bits", "v(d0)", "v(d1)", "v(d2)", "v(d3)", "--vrefn", "v(vrefn)", "--vrefp", "v(vrefp)",
            "--settle", "4", "--cycles", "16", "--segments", "6"]


def test_cli_dwell(tmp_path, capsys):
    codes = good_codes()
    path, edges = converter_file(tmp_path, codes)
    assert main(["dwell", *arguments(path, edges)]) == 0
    assert capsys.readouterr().out == "slow_decisions.wrong_codes = 0\n"

    codes[3 * 20 + 10] = 10
    codes[2 * 20 + 5] = 0
    path, edges = converter_file(tmp_path, codes)
    assert main(["dwell", *arguments(path, edges)]) == 0
    assert capsys.readouterr().out == "slow_decisions.wrong_codes = 2\n"


def test_cli_dwell_fails_on_a_missing_bit(tmp_path, capsys):
    path, edges = converter_file(tmp_path, good_codes(), drop="v(d2)")
    assert main(["dwell", *arguments(path, edges)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "no column 'v(d2)'" in captured.err
