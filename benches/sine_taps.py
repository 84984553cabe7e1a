#!/usr/bin/env python3
"""Converter on transistors with a full-scale 89 MHz sine: tap movement, and the model on the same samples.

The ramp bench runs this record with its own, in CI, so that one nominal fit serves both; this bench
runs it alone for the crossings (make crossings, make sine_taps)."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from habcom_meas.reader import read_wrdata  # noqa: E402
from habcom_meas.transfer import codes_from_bits, sample_record  # noqa: E402
from habcom_meas.wave import MeasurementError  # noqa: E402
from model_blocks import corner, converter_deck, fit_model, measure, print_fit, run_deck  # noqa: E402
from model_run import executable, run_record  # noqa: E402

DECK = ROOT / "benches" / "sine_taps.sp"
FREQUENCY = 200e6 * 4 / 9
PERIOD = 5e-9
FIRST_SAMPLE = 2
SAMPLES = 15

POST = [
    "taps", "sine_taps.dat", "--start", "45n", "--stop", "90n", "--input", "v(src)", "--frequency", "88.88888889meg",
    "--tap", "v(xadc.tap{k})", "--count", "15", "--lsb", "37.5m", "--tap-name", "tap_{k}_mv", "--name", "tap_move_mv",
    "--lsb-name", "tap_move_lsb", "--worst-name", "worst_tap", "--lead-name", "lead_deg", "--peak-name", "tap_peak_mv",
]


def transistor_record(folder):
    """The converter on transistors over the sine: its record."""
    return read_wrdata(run_deck(converter_deck(DECK), "sine_taps", folder))


def compare(folder, record, parameters, vdd, vrefn, vrefp):
    """The model, with the fitted parameters, over the same sine: the lines to print, taps' rows included."""
    t = record.column("time")
    bits = [record.column(f"v(d{k})") for k in range(4)]
    middle, amplitude = (vrefp + vrefn) / 2, (vrefp - vrefn) / 2
    parameters = dict(parameters, vin_start=middle)
    sine = ("sine", {"samples": SAMPLES, "warmup": FIRST_SAMPLE, "middle": middle, "amplitude": amplitude,
                     "frequency": FREQUENCY, "phase": 0.0})
    _, model_codes = run_record(executable(), folder, "sine_model", parameters, sine)

    # transistor codes of the same samples, at the slice clock's edges
    first = 1e-9 + (parameters["pin_delay_ps"] + parameters["chain_ps"]) * 1e-12
    edge_start = first + FIRST_SAMPLE * PERIOD - PERIOD / 4
    _, times = sample_record(t, record.column("v(xadc.clk)"), record.column("v(src)"), vdd,
                             edge_start, edge_start + SAMPLES * PERIOD - PERIOD / 2, PERIOD, 1, 2.5e-9)
    codes = codes_from_bits(t, bits, times, vdd)
    if codes.size != SAMPLES:
        raise MeasurementError(f"the transistor record gives {codes.size} samples, not {SAMPLES}")
    difference = np.abs(codes - model_codes)
    return "".join([
        "transistor codes " + " ".join(map(str, codes)) + "\n",
        "model codes      " + " ".join(map(str, model_codes)) + "\n",
        f"samples_compared = {SAMPLES}\n",
        f"model_code_mismatches = {int(np.count_nonzero(difference))}\n",
        f"model_code_error = {int(difference.max())}\n",
        measure(folder, POST, "tap"),
    ])


def main():
    try:
        folder, vdd, vrefn, vrefp = corner()
        record = transistor_record(folder)
        # model, fitted from nominal block runs at this corner, over the same sine
        parameters, figures = fit_model(folder, vdd, vrefn, vrefp)
        printed = compare(folder, record, parameters, vdd, vrefn, vrefp)
    except MeasurementError as error:
        print(f"sine_taps: {error}", file=sys.stderr)
        return 1

    print_fit(parameters, figures, "model_")
    print(printed, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
