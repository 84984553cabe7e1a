#!/usr/bin/env python3
"""Converter ramp on transistors, and the model fitted from nominal block runs over the same ramp.

The same bench runs the converter's 89 MHz record (sine_taps.py): the taps' movement, and the model,
from the same nominal fit, against the transistors on the same 15 samples."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from habcom_meas.transfer import ramp_analysis  # noqa: E402
from habcom_meas.wave import MeasurementError  # noqa: E402
from model_blocks import corner, converter_deck, fit_model, measure, print_fit, run_deck  # noqa: E402
from model_run import executable, run_record  # noqa: E402
import sine_taps  # noqa: E402

DECK = ROOT / "benches" / "ramp.sp"

# the transistor ramp's own settings (ramp.sp): 2.5 mV a cycle, 0.87875 V at 21.5 ns
RAMP_START = 0.87875
RAMP_STEP = 2.5e-3
RAMP_EDGE = 21.5e-9
CYCLES = 256
FIRST_EDGE = 4
PERIOD = 5e-9

POST = [
    "ramp", "ramp.dat", "--start", "20n", "--stop", "1298n", "--clock", "v(xadc.clk)", "--period", "5n",
    "--latency", "1", "--offset", "2.5n", "--input", "v(src)", "--bits", "v(d0)", "v(d1)", "v(d2)", "v(d3)",
    "--cycles", str(CYCLES), "--supply", "v(vdda):-i(vdda)", "--supply", "v(vddd):-i(vddd)",
    "--supply", "1.8:-i(vrefp)", "--level-name", "level_{k}_v", "--lsb-name", "lsb_v", "--dnl-name", "dnl_lsb",
    "--missing-name", "missing_codes", "--power-name", "power_mw", "--model-levels", "model_levels.txt",
    "--agreement-name", "model_error_lsb",
]

SUPPLIES = [("v(vdda):-i(vdda)", "vdda_mw"), ("v(vddd):-i(vddd)", "vddd_mw"), ("1.8:-i(vrefp)", "ladder_mw")]


def main():
    try:
        folder, vdd, vrefn, vrefp = corner()

        # transistors, over the ramp and over the 89 MHz sine
        run_deck(converter_deck(DECK), "ramp", folder)
        sine_record = sine_taps.transistor_record(folder)

        # model, fitted from nominal block runs at this corner
        parameters, figures = fit_model(folder, vdd, vrefn, vrefp)
        binary = executable()
        parameters["vin_start"] = RAMP_START - RAMP_STEP * RAMP_EDGE / PERIOD
        record = ("ramp", {"samples": CYCLES, "warmup": FIRST_EDGE, "ramp_start": RAMP_START,
                           "ramp_step": RAMP_STEP, "ramp_edge": RAMP_EDGE * 1e12})
        _, codes = run_record(binary, folder, "ramp_model", parameters, record)
        first_sample = 1e-9 + FIRST_EDGE * PERIOD + (parameters["pin_delay_ps"] + parameters["chain_ps"]) * 1e-12
        model = ramp_analysis(RAMP_START + RAMP_STEP * (first_sample - RAMP_EDGE) / PERIOD, RAMP_STEP, codes)
        (folder / "model_levels.txt").write_text(
            "".join(f"model_level_{k}_v = {level:.9g}\n" for k, level in enumerate(model.levels, start=1)))
        by_supply = "".join(
            measure(folder, ["power", "ramp.dat", "--start", "20n", "--stop", "1298n", "--supply", supply,
                             "--name", name], "supply power")
            for supply, name in SUPPLIES)
        printed = measure(folder, [*POST, "--vdd", str(vdd)], "ramp") + by_supply
        printed += sine_taps.compare(folder, sine_record, parameters, vdd, vrefn, vrefp)
    except MeasurementError as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1

    print_fit(parameters, figures, "model_")
    for k, level in enumerate(model.levels, start=1):
        print(f"model_level_{k}_v = {level:.6g}")
    print(f"model_dnl_lsb = {model.dnl_figure:.6g}")
    print(printed, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
