#!/usr/bin/env python3
"""Converter model: fitted from block runs on the extracted slice, then a long 90 MHz sine record."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

from habcom_meas.spectrum import enob, ideal_codes  # noqa: E402
from habcom_meas.wave import MeasurementError  # noqa: E402
from model_blocks import corner, fit_model, nominal_resolve, print_fit  # noqa: E402
from model_run import executable, run_record  # noqa: E402

# 1847 periods in 4096 samples at 200 MS/s: 90.19 MHz, coherent, and 1847 is prime so every
# sample falls on its own phase.
SAMPLES = 4096
CYCLES = 1847
RATE = 200e6
WARMUP = 40
# the latch's time constant under a mismatch sample lies within this factor of the nominal fit's
TAU_FACTOR = 1.5


def main():
    try:
        folder, vdd, vrefn, vrefp = corner()
        parameters, figures = fit_model(folder, vdd, vrefn, vrefp)
        nominal = nominal_resolve(folder, vdd)
        figures["nominal_resolve_t0_ps"] = nominal.t0 * 1e12
        figures["nominal_resolve_tau_ps"] = nominal.tau * 1e12
        ratio = figures["resolve_tau_ps"] / figures["nominal_resolve_tau_ps"]
        figures["resolve_tau_ratio"] = ratio
        if not 1 / TAU_FACTOR <= ratio <= TAU_FACTOR:
            print_fit(parameters, figures)
            raise MeasurementError(
                f"the latch's fitted tau, {figures['resolve_tau_ps']:.3g} ps, lies outside a factor of {TAU_FACTOR} "
                f"of the nominal fit's {figures['nominal_resolve_tau_ps']:.3g} ps at this corner")
        binary = executable()

        middle, amplitude = (vrefp + vrefn) / 2, (vrefp - vrefn) / 2
        frequency = CYCLES / SAMPLES * RATE
        parameters["vin_start"] = middle
        record = ("sine", {"samples": SAMPLES, "warmup": WARMUP, "middle": middle, "amplitude": amplitude,
                           "frequency": frequency, "phase": 0.0})
        index, codes = run_record(binary, folder, "sine", parameters, record)

        # the source at each CLK pin edge, 1 ns + n periods
        times = 1e-9 + parameters["pin_delay_ps"] * 1e-12 + index / RATE
        ideal = ideal_codes(middle + amplitude * np.sin(2 * np.pi * frequency * times), vrefn, vrefp)
        model_enob = enob(codes, CYCLES)
        ideal_enob = enob(ideal, CYCLES)
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print_fit(parameters, figures)
    print(f"sine_mhz = {frequency / 1e6:.6g}")
    print(f"ideal_enob_bits = {ideal_enob:.4f}")
    print(f"enob_bits = {model_enob:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
