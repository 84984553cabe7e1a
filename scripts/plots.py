#!/usr/bin/env python3
"""Datasheet plots from the data of a sign-off run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from habcom_meas.reader import read_wrdata  # noqa: E402
from habcom_meas.spectrum import enob  # noqa: E402
from habcom_meas.transfer import codes_from_bits, ramp_analysis, sample_record, staircase  # noqa: E402


def kickback_plot(path, output, label):
    record = read_wrdata(path)
    t = record.time * 1e9
    window = (t >= 45) & (t <= 60)
    vin = (record.column("v(vin)") - record.column("v(src)")) * 1e3
    tap = (record.column("v(tap)") - record.column("v(tapsrc)")) * 1e3
    clk = record.column("v(clk)")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(t[window], vin[window], label="input gate")
    top.plot(t[window], tap[window], label="ladder tap")
    top.axhline(3, color="grey", linestyle=":", linewidth=0.8)
    top.axhline(-3, color="grey", linestyle=":", linewidth=0.8)
    top.set_ylabel("disturbance (mV)")
    top.set_title(f"Kickback at tt, highest tap, 8 kOhm sources\n{label}", fontsize=10)
    top.legend(loc="upper right", fontsize=8)
    bottom.plot(t[window], clk[window], color="black", linewidth=0.8)
    bottom.set_ylabel("clk (V)")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def ramp_plot(path, output, label, vdd, corner):
    record = read_wrdata(path)
    t = record.time
    levels, times = sample_record(t, record.column("v(xadc.clk)"), record.column("v(src)"), vdd,
                                  20e-9, 1298e-9, 5e-9, 1, 2.5e-9)
    bits = [record.column(f"v(d{k})") for k in range(4)]
    codes = codes_from_bits(t, bits, times, vdd)
    v0, step = staircase(levels)
    ramp = ramp_analysis(v0, step, codes)
    inl = (ramp.levels - ramp.levels[0]) / ramp.lsb - np.arange(15)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.0), gridspec_kw={"height_ratios": [2, 1]})
    top.step(levels, codes, where="post", linewidth=1.0, label="D[3:0]")
    taps = 0.9 + 0.0375 * np.arange(1, 16)
    top.plot(taps, np.arange(1, 16), "o", markersize=3, color="grey", label="ideal transitions (taps)")
    top.set_xlabel("VIN (V)")
    top.set_ylabel("output code")
    top.set_title(f"Whole converter at {corner}, ramp over 256 cycles\n{label}", fontsize=10)
    top.legend(loc="upper left", fontsize=8)
    bottom.plot(np.arange(1, 15), ramp.dnl, "o-", markersize=3, label="DNL")
    bottom.plot(np.arange(1, 16), inl, "s-", markersize=3, label="INL (end points)")
    bottom.axhline(step / ramp.lsb, color="grey", linestyle=":", linewidth=0.8)
    bottom.axhline(-step / ramp.lsb, color="grey", linestyle=":", linewidth=0.8)
    bottom.set_xlabel("code")
    bottom.set_ylabel("LSB")
    bottom.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def spectrum_plot(path, output, label, corner, cycles=1847):
    codes = np.loadtxt(path, dtype=int, ndmin=2)[:, 1].astype(float)
    samples = codes.size
    spectrum = np.abs(np.fft.rfft((codes - codes.mean()) * np.hanning(samples))) ** 2
    spectrum_db = 10 * np.log10(spectrum / spectrum.max() + 1e-20)
    frequency = np.arange(spectrum.size) / samples * 200.0
    bits = enob(codes, cycles)

    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    axis.plot(frequency, spectrum_db, linewidth=0.6)
    axis.set_xlim(0, 100)
    axis.set_ylim(-90, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dB below the tone")
    axis.set_title(f"Model at {corner}, 90.19 MHz sine, {samples} samples, ENOB {bits:.2f} bits\n{label}",
                   fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/habcom/spec", help="spec folder of a sign-off run")
    parser.add_argument("--label", required=True, help="run named in the titles, as 'CI run of DATE on commit X'")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--worst", default="ss_m40", help="corner of the model's spectrum")
    parser.add_argument("--sample", default="1", help="mismatch sample of the model's spectrum")
    args = parser.parse_args()
    run = Path(args.run)
    out = Path(args.out)
    kickback_plot(run / "kickback" / "tt_vtap_1.4625" / "kickback.dat", out / "kickback_tt.png",
                  f"extracted, {args.label}")
    ramp_plot(run / "ramp" / "tt" / "ramp.dat", out / "ramp_tt.png", f"extracted, {args.label}", 1.8, "tt")
    spectrum_plot(run / "model" / f"{args.worst}_sample_{args.sample}" / "sine.codes",
                  out / f"model_spectrum_{args.worst}.png", f"model fitted to the extracted slice, {args.label}",
                  args.worst)
    return 0


if __name__ == "__main__":
    sys.exit(main())
