#!/usr/bin/env python3
"""Study outside CI: the converter on transistors with a coherent full-scale sine near 89 MHz.

Prints the converter's ENOB from its 128 codes, by a sine fit at the known frequency, with an ideal
quantiser's ENOB on the source at the same sampling edges beside it; the converter's gain and delay
from the two sine fits, and its misses against a quantiser of the input so scaled and delayed; and
at taps 4, 8 and 12 the lag from VIN crossing the tap to the preamplifier's output a2 - a1 crossing
zero, rising and falling.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from habcom_meas.reader import read_wrdata  # noqa: E402
from habcom_meas.spectrum import enob, ideal_codes  # noqa: E402
from habcom_meas.transfer import codes_from_bits, sample_record  # noqa: E402
from habcom_meas.wave import MeasurementError, crossings  # noqa: E402
from model_blocks import corner, converter_deck, run_deck  # noqa: E402

DECK = ROOT / "benches" / "sine_record.sp"
SAMPLES = 128
CYCLES = 57
PERIOD = 5e-9
# the first counted sampling edge lies after 45 ns of settling
START = 45e-9
LAG_TAPS = (4, 8, 12)
# a2 - a1 must cross within this time of VIN crossing the tap for the crossing to count
LAG_WINDOW = 2.5e-9


def lags(t, vin, tap, a1, a2, rising, start, stop):
    """Each time from VIN crossing the tap to a2 - a1 crossing zero the same way, within the window."""
    drive = vin - tap
    output = a2 - a1
    inside = (t >= start) & (t <= stop)
    causes = crossings(t[inside], drive[inside], 0.0, rising)
    effects = crossings(t, output, 0.0, rising)
    found = []
    for cause in causes:
        later = effects[(effects > cause) & (effects <= cause + LAG_WINDOW)]
        if later.size:
            found.append(later[0] - cause)
    return np.array(found), causes.size


def fitted_gain_delay(codes, ideal):
    """The converter's amplitude over the ideal quantiser's, and its delay, from their sine fits."""
    phase = 2 * np.pi * CYCLES * np.arange(SAMPLES) / SAMPLES
    basis = np.column_stack([np.ones(SAMPLES), np.cos(phase), np.sin(phase)])
    angles, amplitudes = [], []
    for values in (codes, ideal):
        (_, c, s), *_ = np.linalg.lstsq(basis, np.asarray(values, dtype=float), rcond=None)
        angles.append(np.arctan2(c, s))
        amplitudes.append(np.hypot(c, s))
    frequency = CYCLES / SAMPLES / PERIOD
    lag = (angles[1] - angles[0] + np.pi) % (2 * np.pi) - np.pi
    return float(amplitudes[0] / amplitudes[1]), float(lag / (2 * np.pi * frequency))


def main():
    try:
        folder, vdd, vrefn, vrefp = corner()

        record = read_wrdata(run_deck(converter_deck(DECK), "sine_record", folder))
        t = record.column("time")
        column = record.column
        levels, times = sample_record(t, column("v(xadc.clk)"), column("v(src)"), vdd, START,
                                      START + SAMPLES * PERIOD - PERIOD / 2, PERIOD, 1, 2.5e-9)
        if levels.size != SAMPLES:
            raise MeasurementError(f"the record gives {levels.size} sampling edges, not {SAMPLES}")
        codes = codes_from_bits(t, [column(f"v(d{k})") for k in range(4)], times, vdd)
        ideal = ideal_codes(levels, vrefn, vrefp)
        figures = {"converter_enob_bits": enob(codes, CYCLES), "ideal_enob_bits": enob(ideal, CYCLES)}

        # the converter against a quantiser of the input scaled and delayed as its codes' sine fit says
        gain, delay = fitted_gain_delay(codes, ideal)
        edges = times - PERIOD - 2.5e-9
        middle = (vrefp + vrefn) / 2
        shifted = np.interp(edges - delay, t, column("v(src)")) - middle
        follower = ideal_codes(middle + gain * shifted, vrefn, vrefp)
        figures["fitted_gain"] = gain
        figures["fitted_delay_ps"] = delay * 1e12
        figures["follower_enob_bits"] = enob(follower, CYCLES)
        figures["follower_misses"] = int(np.count_nonzero(codes != follower))
        stop = START + SAMPLES * PERIOD
        for k in LAG_TAPS:
            for rising, name in ((True, "rise"), (False, "fall")):
                found, causes = lags(t, column(f"v(xadc.vin_{k})"), column(f"v(xadc.tap{k})"),
                                     column(f"v(xadc.xslice{k}.xcomp_a1)"), column(f"v(xadc.xslice{k}.xcomp_a2)"),
                                     rising, START, stop)
                if found.size == 0:
                    raise MeasurementError(f"a2 - a1 at tap {k} never follows VIN's {name} within "
                                           f"{LAG_WINDOW * 1e9:g} ns ({causes} crossings)")
                figures[f"lag_{name}_tap{k}_ps"] = float(np.mean(found)) * 1e12
                figures[f"lag_{name}_tap{k}_spread_ps"] = float(np.ptp(found)) * 1e12
                figures[f"lag_{name}_tap{k}_count"] = int(found.size)
                figures[f"lag_{name}_tap{k}_crossings"] = int(causes)
    except MeasurementError as error:
        print(f"sine_record: {error}", file=sys.stderr)
        return 1

    print("transistor codes " + " ".join(map(str, codes)))
    print("ideal codes      " + " ".join(map(str, ideal)))
    print(f"sine_mhz = {CYCLES / SAMPLES / PERIOD / 1e6:.6g}")
    print(f"samples = {SAMPLES}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
